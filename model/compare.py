#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# compare.py               loop model against a transistor run, edge by edge
# ---------------------------------------------------------------------------
"""Prepare a hand run of the macro that saves the loop's decisions, then
compare the loop model with it capture by capture.

    python3 model/compare.py prepare CASE --run RUN --out DIR
    python3 model/compare.py compare CASE --raw RAW --characterisation FILE
                                     [--start-ns NS] [--table]
    python3 model/compare.py sweep CASE --characterisation FILE

Figures are printed as "name = value".
"""

import argparse
import math
import re
import shutil
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import characterised  # noqa: E402
import loop  # noqa: E402
import records  # noqa: E402
import scenarios  # noqa: E402

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
DECISIONS = ("hi", "lo", "lo1", "lo2")
TAPS      = ("t_hi", "t_0", "t_1", "t_2", "r_hi", "r_0", "r_1", "r_2")
SAVED     = (("vout", "vin")
             + tuple(f"xdut.{name}" for name in ("clk_g",) + DECISIONS)
             + tuple(f"xdut.on{k}" for k in range(loop.CODES))
             + tuple(f"xdut.xsense.{name}" for name in TAPS))
SETUP_NS  = 0.05          # levels are read this long before a clk_g edge
SWEEP_SHIFTS_NS = tuple(float(k) for k in range(25))
START_HISTORY_NS = 20.0   # vout history that sets the model's taps at a start


@dataclass(frozen=True)
class Case:
    en_ns:     float
    start_v:   float
    load_ma:   tuple              # PWL points (ns, mA)
    stop_ns:   float
    window_ns: tuple
    event_ns:  float = 0.0        # the step that sets the orbit off
    supply_at: float = 0.0        # ns, start of a 1 ns supply step
    supply_dv: float = 0.0        # V, size of that step

    def load(self):
        return loop.Load([(t, ma * 1e-3) for t, ma in self.load_ma])

    def supply(self, vdd):
        if not self.supply_dv:
            return None
        return loop.Supply.steps(vdd, [(self.supply_at, vdd + self.supply_dv)])

    def delayed(self, shift):
        """The same case with its event, what follows and the window `shift` ns later."""
        moved = tuple((t + shift if t >= self.event_ns else t, ma) for t, ma in self.load_ma)
        return replace(self, load_ma=moved, stop_ns=self.stop_ns + shift,
                       window_ns=tuple(t + shift for t in self.window_ns),
                       event_ns=self.event_ns + shift,
                       supply_at=self.supply_at + shift if self.supply_dv else 0.0)


SUPPLY_AT_NS = 350.625            # 0.625 ns after a clock edge

CASES = {
    # the model bench's step deck, run on to 600 ns
    "step": Case(en_ns=scenarios.BENCH_EN_NS, start_v=loop.TARGET_V,
                 load_ma=((0, 1), (bench.STEP_AT_NS, 1), (bench.STEP_AT_NS + 1, 16)),
                 stop_ns=600.0, window_ns=(200.0, 600.0), event_ns=bench.STEP_AT_NS),
    # benches/regulation.sp and its 16 mA window
    "regulation": Case(en_ns=records.REGULATION_EN_NS, start_v=records.REGULATION_START_V,
                       load_ma=records.REGULATION_LOAD_MA, stop_ns=records.REGULATION_STOP_NS,
                       window_ns=(770.0, 870.0), event_ns=670.0),
    # 16 mA reached by a 100 ns ramp, then the supply up by 100 mV in 1 ns
    "supply": Case(en_ns=scenarios.BENCH_EN_NS, start_v=loop.TARGET_V,
                   load_ma=((0, 1), (50, 1), (150, 16)), stop_ns=650.0,
                   window_ns=(SUPPLY_AT_NS + 100, SUPPLY_AT_NS + 250),
                   event_ns=SUPPLY_AT_NS, supply_at=SUPPLY_AT_NS, supply_dv=0.1),
}


class CompareError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Hand-run folders
# ---------------------------------------------------------------------------
def widen(text, stop_ns=None):
    """A deck with .save widened to the decisions, the code and the taps, and
    any write in its control block sent to out.raw in binary."""
    vectors = " ".join(f"v({node})" for node in SAVED)
    text, count = re.subn(r"^\.save .*$", f".save {vectors}", text, flags=re.MULTILINE)
    if count != 1:
        raise CompareError(f"deck holds {count} .save lines, expected 1")
    text = re.sub(r"^set filetype=ascii$", "set filetype=binary", text, flags=re.MULTILINE)
    text = re.sub(r"^write \S+ .*$", f"write out.raw {vectors}", text, flags=re.MULTILINE)
    if stop_ns is not None:
        text, count = re.subn(r"^\.tran (\S+) \S+$", rf".tran \g<1> {stop_ns:g}n", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise CompareError(f"deck holds {count} .tran lines, expected 1")
        text = re.sub(r"(^meas tran .* to=)\S+$", rf"\g<1>{stop_ns:g}n", text,
                      flags=re.MULTILINE)
    return text


def supply_profile(case, vdd):
    high = vdd + case.supply_dv
    return f"0 {vdd} {case.supply_at:g}n {vdd} {case.supply_at + 1:g}n {high:g}"


def prepare(name, run, out):
    """Write a deck and its .spiceinit into out. run is the model bench's run
    folder (step, supply) or a regulation run folder of signoff sim."""
    case, run, out = CASES[name], Path(run), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if name == "step":
        source = run / "step" / "step.cir"
        text = widen(source.read_text(), case.stop_ns)
        shutil.copy(run / "step" / ".spiceinit", out / ".spiceinit")
    elif name == "regulation":
        source = run / "run.sp"
        text = widen(source.read_text())
        shutil.copy(run / "cells.spice", out / "cells.spice")
        shutil.copy(run.parents[2] / "spice" / ".spiceinit", out / ".spiceinit")
    else:
        data = characterised.read(run / "characterisation.json")
        env = {"SIGNOFF_HEADER": str((run / "header.spice").resolve()),
               "SIGNOFF_NETLIST": str((run / "cells.spice").resolve())}
        for key in env.values():
            if not Path(key).is_file():
                raise CompareError(f"no {key}")
        points = " ".join(f"{t:g}n {ma:g}" for t, ma in case.load_ma)
        text = widen(bench.macro_deck(
            env, data["vdd_v"], f"compare: supply step at {data['corner']}", case.en_ns,
            points, case.start_v, case.stop_ns, "", supply=supply_profile(case, data["vdd_v"])))
        (out / ".spiceinit").write_text(bench.spiceinit())
    (out / "deck.cir").write_text(text)
    # a deck with a control block writes out.raw itself, and -r would be ignored
    written = "" if re.search(r"^\.control$", text, re.MULTILINE) else "-r out.raw "
    return f"cd {out} && SPICE_USERINIT_DIR=. ngspice -b {written}deck.cir > deck.log"


# ---------------------------------------------------------------------------
# ngspice raw files
# ---------------------------------------------------------------------------
def vector_name(name):
    name = name.lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


def read_raw(path):
    """Real vectors of an ngspice raw file, ASCII or binary, by node name."""
    data = Path(path).read_bytes()
    binary = b"Binary:\n" in data
    marker = b"Binary:\n" if binary else b"Values:\n"
    if marker not in data:
        raise CompareError(f"{path} is not an ngspice raw file")
    head, body = data.split(marker, 1)
    lines = head.decode("latin1").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [vector_name(lines[start + k].split()[1]) for k in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise CompareError(f"{path} has no readable header") from None
    if any("complex" in line.lower() for line in lines if line.startswith("Flags")):
        raise CompareError(f"{path} holds complex values")
    if binary:
        if len(body) < 8 * count * points:
            raise CompareError(f"{path} is cut short")
        values = np.frombuffer(body[:8 * count * points], dtype="<f8")
    else:
        words = body.split()
        if len(words) < (count + 1) * points:
            raise CompareError(f"{path} is cut short")
        table = np.array(words[:(count + 1) * points]).reshape(points, count + 1)
        values = np.char.strip(table[:, 1:].astype(str), ",").astype(float)
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise CompareError(f"{path} holds a value that is not finite")
    return {name: values[:, k] for k, name in enumerate(names)}


# ---------------------------------------------------------------------------
# Captures
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Capture:
    index: int            # clock edge, t = index x 2.5 ns
    time:  float          # ns
    vout:  float          # V at the edge
    hi:    int            # decisions of this edge's sample
    lo:    int
    lo1:   int
    lo2:   int
    code:  int            # code after this edge's capture

    @property
    def decisions(self):
        return "".join(mark if value else "." for mark, value in
                       zip("hL12", (self.hi, self.lo, self.lo1, self.lo2)))


def rising_edges(times, volts, threshold):
    above = volts > threshold
    found = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = times[found], times[found + 1], volts[found], volts[found + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def transistor_captures(vectors, vdd):
    """One capture a clk_g rising edge. The decisions of a sample are the SR
    latch levels just before the next edge, and the code is the count of on[]
    bits high then."""
    missing = [node for node in ("vout", "xdut.clk_g") + tuple(f"xdut.{name}" for name in
               DECISIONS) + tuple(f"xdut.on{k}" for k in range(loop.CODES))
               if node not in vectors]
    if missing:
        raise CompareError(f"the run saved no {', '.join(missing)}")
    times = vectors["time"] * 1e9
    if np.any(np.diff(times) < 0):
        raise CompareError("times are not in order")
    half = vdd / 2
    edges = rising_edges(times, vectors["xdut.clk_g"], half)
    if len(edges) < 2:
        raise CompareError("clk_g has fewer than two rising edges")

    def level(node, at):
        return (np.interp(at, times, vectors[node]) > half).astype(int)

    before = edges[1:] - SETUP_NS
    vout = np.interp(edges[:-1], times, vectors["vout"])
    bits = {name: level(f"xdut.{name}", before) for name in DECISIONS}
    code = sum(level(f"xdut.on{k}", before) for k in range(loop.CODES))
    return [Capture(index=int(round(edges[k] / loop.PERIOD_NS)), time=float(edges[k]),
                    vout=float(vout[k]), hi=int(bits["hi"][k]), lo=int(bits["lo"][k]),
                    lo1=int(bits["lo1"][k]), lo2=int(bits["lo2"][k]), code=int(code[k]))
            for k in range(len(edges) - 1)]


@dataclass(frozen=True)
class Start:
    """The transistors' state at a source clock edge, for the model to go on from."""
    time:  float
    vout:  float
    taps:  tuple
    lo:    int
    state: loop.State


def controller_replay(captures, params):
    """Controller state after each captured edge, from reset, with the
    decisions that the transistors latched. Every code must match on[]."""
    state, states, previous = loop.RESET, [], None
    for capture in captures:
        inputs = loop.Inputs() if previous is None else loop.Inputs(
            hi=previous.hi, lo=previous.lo, lo1=previous.lo1, lo2=previous.lo2)
        state = loop.next_state(state, inputs, params)
        if state.code != capture.code:
            raise CompareError(f"the controller's rules give code {state.code} at "
                               f"{capture.time:.2f} ns, the transistors {capture.code}")
        states.append(state)
        previous = capture
    return states


def transistor_start(vectors, captures, design, at_ns):
    """State at the last source clock edge before at_ns. The taps are vout's
    history through the model's own lags, so that the trip errors are not
    counted twice."""
    states = controller_replay(captures, design.controller)
    k = max((k for k, c in enumerate(captures) if c.time <= at_ns), default=None)
    if k is None or k == 0:
        raise CompareError(f"no clk_g edge before {at_ns:g} ns")
    edge = captures[k]
    t0 = edge.index * loop.PERIOD_NS
    times = vectors["time"] * 1e9
    history = np.arange(max(times[0], t0 - START_HISTORY_NS), t0, 0.01)
    vout = np.interp(history, times, vectors["vout"])
    taps = []
    for lag in design.lags:
        tap = vout[0]
        for a, b in zip(vout, vout[1:]):
            tap = b if lag == 0 else tap + (b - tap) * (1 - math.exp(-0.01 / lag))
        taps.append(float(tap))
    return Start(time=t0, vout=float(np.interp(t0, times, vectors["vout"])), taps=tuple(taps),
                 lo=captures[k - 1].lo, state=replace(states[k], rule=""))


def model_run(case, plant, design, start=None):
    """The model on the case's sequence from the bench start, or from a
    transistor state, with times on the bench's axis."""
    if start is None:
        trace = loop.simulate(plant, design, case.load(), case.stop_ns, v_start=case.start_v,
                              en_start=0, en_edges=(case.en_ns,), supply=case.supply(plant.vdd),
                              latch_lo=scenarios.BENCH_LATCH_LO)
        shift = 0.0
    else:
        shift = start.time
        load = loop.Load([(t - shift, value) for t, value in case.load().points])
        supply = case.supply(plant.vdd)
        if supply is not None:
            supply = loop.Supply([(t - shift, value) for t, value in supply.points])
        trace = loop.simulate(plant, design, load, case.stop_ns - shift, v_start=start.vout,
                              state=start.state, supply=supply, latch_lo=start.lo,
                              taps=start.taps)
        trace = loop.Trace(times=[t + shift for t in trace.times], volts=trace.volts,
                           cycles=[(t + shift, *rest) for t, *rest in trace.cycles],
                           edges=[(t + shift, *rest) for t, *rest in trace.edges],
                           units=[(t + shift, n) for t, n in trace.units])
    codes = {}
    for t, code, _ in trace.edges:
        codes[round(t / loop.PERIOD_NS)] = code
    captures = []
    code = start.state.code if start is not None else 0
    for t, vout, hi, lo, lo1, lo2 in trace.cycles:
        index = round(t / loop.PERIOD_NS)
        code = codes.get(index, code)
        captures.append(Capture(index=index, time=t, vout=vout, hi=hi, lo=lo, lo1=lo1, lo2=lo2,
                                code=code))
    return trace, captures


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def window_figures(times, volts, start, stop):
    """Peak to peak and time mean of vout over [start, stop], in V."""
    times, volts = np.asarray(times, float), np.asarray(volts, float)
    if len(times) != len(volts) or len(times) < 2:
        raise CompareError("waveform has fewer than two points")
    if not (times[0] <= start < stop <= times[-1]):
        raise CompareError(f"window {start:g} to {stop:g} ns is outside the waveform")
    inside = (times > start) & (times < stop)
    t = np.concatenate(([start], times[inside], [stop]))
    v = np.concatenate(([np.interp(start, times, volts)], volts[inside],
                        [np.interp(stop, times, volts)]))
    mean = float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))
    return {"pp": float(v.max() - v.min()), "mean": mean,
            "high": float(v.max()), "low": float(v.min())}


def agreement(transistor, model, start, stop):
    """Captures of both runs paired by clock edge inside [start, stop]."""
    by_index = {capture.index: capture for capture in model}
    pairs = [(a, by_index[a.index]) for a in transistor
             if start <= a.time <= stop and a.index in by_index]
    if not pairs:
        raise CompareError("no clock edge of the window is in both runs")
    squares = sum((a.vout - b.vout) ** 2 for a, b in pairs)
    return {"edges": len(pairs),
            "same_decisions": sum(a.decisions == b.decisions for a, b in pairs),
            "same_code": sum(a.code == b.code for a, b in pairs),
            "vout_rms": math.sqrt(squares / len(pairs))}, pairs


def compare(name, raw, data, table=False, out=sys.stdout, start_ns=None):
    case = CASES[name]
    plant = characterised.plant(data)
    design = replace(characterised.design(data), noise_v=0.0)
    vectors = read_raw(raw)
    if "time" not in vectors:
        raise CompareError(f"{raw} holds no time vector")
    times = vectors["time"] * 1e9
    if times[-1] < case.window_ns[1]:
        raise CompareError(f"{raw} stops at {times[-1]:.1f} ns, before the window ends")
    transistor = transistor_captures(vectors, data["vdd_v"])
    origin = None
    if start_ns is not None:
        if not case.en_ns < start_ns < case.window_ns[0]:
            raise CompareError(f"a start at {start_ns:g} ns is not between en and the window")
        origin = transistor_start(vectors, transistor, design, start_ns)
    trace, model = model_run(case, plant, design, origin)
    start, stop = case.window_ns
    figures = {"transistor": window_figures(times, vectors["vout"], start, stop),
               "model": window_figures(trace.times, trace.volts, start, stop)}
    counts, pairs = agreement(transistor, model, start, stop)

    print(f"case = {name}", file=out)
    print(f"corner = {data['corner']}", file=out)
    print(f"model_start_ns = {'bench start' if start_ns is None else f'{start_ns:g}'}",
          file=out)
    print(f"window_ns = {start:g} to {stop:g}", file=out)
    for source, values in figures.items():
        print(f"{source}_pp_mv = {values['pp'] * 1e3:.1f}", file=out)
        print(f"{source}_dc_error_mv = {(values['mean'] - loop.TARGET_V) * 1e3:.1f}", file=out)
        print(f"{source}_high_v = {values['high']:.4f}", file=out)
        print(f"{source}_low_v = {values['low']:.4f}", file=out)
    print(f"pp_difference_mv = {(figures['model']['pp'] - figures['transistor']['pp']) * 1e3:.1f}",
          file=out)
    print(f"edges = {counts['edges']}", file=out)
    print(f"same_decisions = {counts['same_decisions']}", file=out)
    print(f"same_code = {counts['same_code']}", file=out)
    print(f"sample_rms_mv = {counts['vout_rms'] * 1e3:.1f}", file=out)
    if table:
        print(f"{'t (ns)':>8}  {'vout tr':>8}  {'vout mod':>8}  {'dec tr':>6}  {'dec mod':>7}  "
              f"{'code tr':>7}  {'code mod':>8}", file=out)
        for a, b in pairs:
            print(f"{a.time:8.2f}  {a.vout:8.4f}  {b.vout:8.4f}  {a.decisions:>6}  "
                  f"{b.decisions:>7}  {a.code:7d}  {b.code:8d}", file=out)
    return figures, counts


def sweep(name, data, shifts=SWEEP_SHIFTS_NS, out=sys.stdout):
    """The model alone with the case's event moved through a range of times,
    so that the orbit it leads to is seen from every phase of the orbit before it."""
    plant = characterised.plant(data)
    design = replace(characterised.design(data), noise_v=0.0)
    results = []
    for shift in shifts:
        case = CASES[name].delayed(shift)
        trace, _ = model_run(case, plant, design)
        figures = window_figures(trace.times, trace.volts, *case.window_ns)
        moves = trace.fast_moves(*case.window_ns)
        results.append((shift, figures["pp"], moves))
        print(f"shift_{shift:g}ns_pp_mv = {figures['pp'] * 1e3:.1f}", file=out)
    values = sorted(pp for _, pp, _ in results)
    print(f"runs = {len(results)}", file=out)
    print(f"runs_with_fast_moves = {sum(1 for *_, moves in results if moves)}", file=out)
    print(f"median_pp_mv = {values[len(values) // 2] * 1e3:.1f}", file=out)
    print(f"largest_pp_mv = {values[-1] * 1e3:.1f}", file=out)
    return results


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model against a transistor run")
    commands = parser.add_subparsers(dest="command", required=True)
    preparing = commands.add_parser("prepare", help="write a hand-run deck that saves decisions")
    preparing.add_argument("case", choices=tuple(CASES))
    preparing.add_argument("--run", required=True,
                           help="model bench run folder, or a regulation run folder")
    preparing.add_argument("--out", required=True)
    comparing = commands.add_parser("compare", help="compare the model with a hand run")
    comparing.add_argument("case", choices=tuple(CASES))
    comparing.add_argument("--raw", required=True)
    comparing.add_argument("--characterisation", required=True)
    comparing.add_argument("--table", action="store_true", help="print every capture")
    comparing.add_argument("--start-ns", type=float,
                           help="start the model from the transistors' state at this time")
    sweeping = commands.add_parser("sweep", help="the model alone with the event moved")
    sweeping.add_argument("case", choices=tuple(CASES))
    sweeping.add_argument("--characterisation", required=True)
    args = parser.parse_args(argv)

    if args.command == "sweep":
        sweep(args.case, characterised.read(args.characterisation))
        return 0
    if args.command == "prepare":
        print(prepare(args.case, args.run, args.out))
        return 0
    compare(args.case, args.raw, characterised.read(args.characterisation), args.table,
            start_ns=args.start_ns)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CompareError, ValueError, KeyError, OSError) as error:
        print(f"compare failed: {error}", file=sys.stderr)
        sys.exit(1)
