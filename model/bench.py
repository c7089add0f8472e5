#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench.py                 loop model characterised and checked at one corner
# ---------------------------------------------------------------------------
"""Characterise the loop model's blocks on the transistors at the corner that
signoff runs, then run one load step on the model and on the transistors.

    python3 model/bench.py full     switch table, trip points, decision time,
                                    noise, transistor load step (bench model)
    python3 model/bench.py quick    switch table and the model's load step
                                    only (bench model_step)

Figures are printed as "name = value". Nothing else printed holds "=".
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterised  # noqa: E402
import loop  # noqa: E402
import scenarios  # noqa: E402
import switch_table  # noqa: E402

# ---------------------------------------------------------------------------
# Corners and bench constants
# ---------------------------------------------------------------------------
# cap_carea of cornerCAP.lib, as the loop model scales C_out
CAP_FACTORS = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

SWITCH_CODES = (1, 6, 12, 24)
VIN_FACTORS  = switch_table.VIN_FACTORS
VOUT_STEP    = switch_table.VOUT_STEP
VOUT_TOP     = switch_table.VOUT_TOP

STEP_AT_NS   = 100.0          # 1 to 16 mA, settled at 1 mA from the bench start
STEP_STOP_NS = 230.0

TRIP_WINDOW_V = 0.005         # ramp half-width around each design trip point
TRIP_RATE     = 0.2e6         # V/s, 0.2 mV/ns as the trip bench
DECISION_CHANGE_NS = 0.1     # vout moves this long after clk_g rises
DECISION_SETTLE = 4           # cycles of each size before the decisions that count
DECISION_CYCLES = 8

NOISE_F_START = 1e6
NOISE_F_STOP  = 1e10

# Offset of the comparators from mismatch, one sigma at the tap. The model
# bench has no mismatch run of its own; these are the drawn comparator's
# 32-sample runs at each corner (make offset-sigma).
OFFSET_SIGMA_TAP_V = {"typ": 2.93e-3, "slow_cold": 2.76e-3, "slow_hot": 3.21e-3,
                      "fast_cold": 2.83e-3, "fast_hot": 3.55e-3}
OFFSET_SIGMA_V = {corner: sigma * loop.LADDER_UNITS / loop.TAP_0
                  for corner, sigma in OFFSET_SIGMA_TAP_V.items()}


class BenchError(RuntimeError):
    pass


def offset_sigma(corner):
    if corner not in OFFSET_SIGMA_V:
        raise BenchError(f"no offset sigma measured at {corner}")
    return OFFSET_SIGMA_V[corner]


# ---------------------------------------------------------------------------
# Run folder and ngspice
# ---------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CAP",
             "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    if env["SIGNOFF_CORNER"] not in switch_table.CORNERS:
        raise BenchError(f"unknown corner {env['SIGNOFF_CORNER']}")
    if env["SIGNOFF_CAP"] not in CAP_FACTORS:
        raise BenchError(f"unknown cap corner {env['SIGNOFF_CAP']}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names no file: {env[name]}")
    return env


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        if not (osdi / f"{name}.osdi").is_file():
            raise BenchError(f"no {name}.osdi under {osdi}")
        lines.append(f"osdi {osdi / (name + '.osdi')}")
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.cir").write_text(text)
    for stale in list(folder.glob("*.dat")) + list(folder.glob("*.raw")):
        stale.unlink()
    log = folder / f"{name}.log"
    run = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder,
                         capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {run.returncode}, see {log}")
    for line in (run.stdout + run.stderr).splitlines():
        if re.search(r"\b(error|aborted|timestep too small)\b", line, re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    return run.stdout


def measures(text, names):
    """Values of .meas results printed by ngspice in batch mode."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice gave no value for {' '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"ngspice gave no finite value for {' '.join(bad)}")
    return found


def deck_head(env, title):
    return (f"{title}\n"
            f".include {env['SIGNOFF_HEADER']}\n"
            f".include {env['SIGNOFF_NETLIST']}\n")


def netlist_cells(path):
    return {line.split()[1].lower() for line in Path(path).read_text().splitlines()
            if line.lower().startswith(".subckt")}


def inline(path, skip, seen=None):
    """A project netlist with its .include lines expanded and the subcircuits
    that the sign-off netlist already holds left out."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    out, skipping = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".include":
            out.append(inline(path.parent / words[1].strip("'\""), skip, seen))
            continue
        if head == ".subckt" and words[1].lower() in skip:
            skipping = True
        if not skipping:
            out.append(line.replace("$ROOT", str(ROOT)))
        if head == ".ends" and skipping:
            skipping = False
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------
# Switch current against code, vin and vout
# ---------------------------------------------------------------------------
def switch_deck(env, vdd):
    vins = [round(vdd * factor, 4) for factor in VIN_FACTORS]
    stage = inline(ROOT / "spice" / "power_stage.spice", netlist_cells(env["SIGNOFF_NETLIST"]))
    instances = []
    for code in SWITCH_CODES:
        pins = " ".join("vin" if k < code else "0" for k in range(24))
        instances.append(f"vstatic{code} vout{code} vsweep 0\n"
                         f"XSTAGE{code} {pins} 0 vin vin vout{code} 0 power_stage\n")
    currents = " ".join(f"i(vstatic{code})" for code in SWITCH_CODES)
    sweeps = "".join(f"alter vvin dc={vin}\n"
                     f"dc vsource 0 {VOUT_TOP} {VOUT_STEP}\n"
                     f"wrdata dc_{index}.dat {currents}\n" for index, vin in enumerate(vins))
    t_on, t_off, t_edge = switch_table.T_ON_NS, switch_table.T_OFF_NS, switch_table.T_EDGE_NS
    return deck_head(env, "model bench: power stage current, switch delays") + stage + f"""
* power stage at each measured code, every vout on one swept source
vvin vin 0 {vdd}
vsource vsweep 0 0.9
{''.join(instances)}
* one cell for the delays and the capacitances
vcap vout_cap 0 0.9 ac 1
XCAP vin vin vin vout_cap 0 switch_cell
von on 0 pwl(0 0 {t_on}n 0 {t_on + t_edge}n {vdd} {t_off}n {vdd} {t_off + t_edge}n 0)
vswitched vout_switched 0 {switch_table.V_DELAY} ac 1
XSWITCHED on vin vin vout_switched 0 switch_cell

.control
set wr_singlescale
set wr_vecnames
{sweeps}alter vvin dc={vdd}
ac lin 1 {switch_table.F_CAP} {switch_table.F_CAP}
wrdata ac.dat imag(i(vcap)) imag(i(vswitched))
tran 2p {switch_table.T_STOP_NS}n 0 2p
wrdata tran.dat v(on) i(vswitched)
.endc
.end
"""


def characterise_switches(env, folder):
    corner, vdd = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"])
    run_deck(folder, "switch", switch_deck(env, vdd))
    rows = []
    expected = int(round(VOUT_TOP / VOUT_STEP)) + 1
    for index, factor in enumerate(VIN_FACTORS):
        vin = round(vdd * factor, 4)
        sweep = switch_table.read_columns(folder / f"dc_{index}.dat")
        vouts = sweep["v-sweep"]
        if len(vouts) != expected:
            raise BenchError(f"switch sweep has {len(vouts)} points, expected {expected}")
        for code in SWITCH_CODES:
            for vout, current in zip(vouts, sweep[f"i(vstatic{code})"]):
                rows.append({"corner": corner, "quantity": "current_ma", "code": code,
                             "vin_v": vin, "vout_v": round(vout, 4), "value": current * 1e3})

    ac = switch_table.read_columns(folder / "ac.dat")
    omega = 2 * math.pi * switch_table.F_CAP
    t_on, t_off = switch_table.delays(switch_table.read_columns(folder / "tran.dat"), vdd)
    scalars = {"cap_on_ff": abs(ac["imag(i(vcap))"][0]) / omega * 1e15,
               "cap_off_ff": abs(ac["imag(i(vswitched))"][0]) / omega * 1e15,
               "delay_on_ns": t_on, "delay_off_ns": t_off}
    for quantity, value in scalars.items():
        rows.append({"corner": corner, "quantity": quantity, "code": 1, "vin_v": vdd,
                     "vout_v": switch_table.V_DELAY, "value": value})
    return rows


# ---------------------------------------------------------------------------
# Sense core: trip points, decision time and noise
# ---------------------------------------------------------------------------
def design_trips():
    design = loop.Design()
    return {"hi": loop.trip(design.tap_hi), "lo": loop.trip(loop.TAP_0),
            "lo1": loop.trip(design.tap_1), "lo2": loop.trip(design.tap_2)}


def sources(en_ns, supply=None):
    """Supply, clock, reference and en of the macro's benches, en rising at en_ns.
    supply is a PWL of the source ahead of the 0.1 ohm, or the corner's vdd."""
    source = "{vdd}" if supply is None else f"PWL({supply})"
    return f"""
Vsup   sup    0   {source}
Rsup   sup    vin 0.1
XCIN   vin    0   cap_cmim w=816.5u l=816.5u
Vclk   clksrc 0   PULSE(0 {{vdd}} 0 50p 50p 1.2n 2.5n)
Rclk   clksrc clk 200
Vref   refsrc 0   0.72
Rref   refsrc vref 1k
Ven    ensrc  0   PWL(0 0 {en_ns:g}n 0 {en_ns + 0.05:g}n {{vdd}})
Ren    ensrc  en  200
"""


EN_NS = 5.0                   # en rises in every sense core deck
CORE_SURROUNDINGS = sources(EN_NS) + """XGATE  clk en clk_g vin 0 clock_gate
XCORE  vout vref clk_g en vin 0 hi lo lo1 lo2 sense_core
XLHI   hi  0  cparasitic c=10f
XLLO   lo  0  cparasitic c=15f
XLL1   lo1 0  cparasitic c=10f
XLL2   lo2 0  cparasitic c=10f
"""


def trip_deck(env, vdd):
    """vout ramps at 0.2 mV/ns through each trip point, up and then down, so
    that the decision latency cancels in the mean of the two crossings."""
    trips = design_trips()
    order = ("lo2", "lo1", "lo", "hi")
    span = 2 * TRIP_WINDOW_V / TRIP_RATE * 1e9
    jump, points, windows, t = 10.0, [], {}, 20.0
    points.append((0.0, trips["lo2"] - TRIP_WINDOW_V))
    for name in order:
        low, high = trips[name] - TRIP_WINDOW_V, trips[name] + TRIP_WINDOW_V
        points += [(t, low), (t + span, high)]
        windows[name] = [(t, t + span)]
        t += span + jump
    t -= jump
    for name in reversed(order):
        low, high = trips[name] - TRIP_WINDOW_V, trips[name] + TRIP_WINDOW_V
        if name != "hi":
            t += jump
            points.append((t, high))
        points.append((t + span, low))
        windows[name].append((t, t + span))
        t += span
    pwl = " ".join(f"{time:g}n {volts:.6f}" for time, volts in points)
    senses = {"hi": ("rise", "fall"), "lo": ("fall", "rise"),
              "lo1": ("fall", "rise"), "lo2": ("fall", "rise")}
    lines = []
    for name in order:
        for (start, stop), sense, way in zip(windows[name], senses[name], ("up", "down")):
            lines.append(f".meas tran {name}_{way} find v(vout) when v({name})='vdd/2' "
                         f"{sense}=1 from={start:g}n to={stop:g}n")
    return (deck_head(env, "model bench: trip points of the sense core")
            + f".param vdd={vdd}\n" + CORE_SURROUNDINGS
            + f"Vramp rampsrc 0 PWL({pwl})\nRramp rampsrc vout 0.1\n"
            + ".option reltol=5e-4\n.save v(vout) v(hi) v(lo) v(lo1) v(lo2)\n"
            + f".tran 250p {t:g}n\n" + "\n".join(lines) + "\n.end\n")


def trip_errors(env, folder):
    out = run_deck(folder, "trip", trip_deck(env, float(env["SIGNOFF_VDD"])))
    names = [f"{name}_{way}" for name in ("hi", "lo", "lo1", "lo2") for way in ("up", "down")]
    values = measures(out, names)
    trips = design_trips()
    return {name: (values[f"{name}_up"] + values[f"{name}_down"]) / 2 - trips[name]
            for name in trips}


def decision_amplitude(overdrive, lag_ns, change_ns=DECISION_CHANGE_NS):
    """Step either side of the trip point that leaves `overdrive` at the tap
    when it is sampled, vout changing change_ns after every sample.

    The tap follows a square wave of half period T through its lag tau, and
    reads A - (A + A tanh(T / 2 tau)) exp(-(T - change) / tau) at the sample."""
    if not (math.isfinite(lag_ns) and lag_ns >= 0):
        raise BenchError(f"tap lag {lag_ns!r} ns")
    if lag_ns == 0:
        return overdrive
    period = loop.PERIOD_NS
    settled = 1 - (1 + math.tanh(period / (2 * lag_ns))) * math.exp(-(period - change_ns) / lag_ns)
    return overdrive / settled


def decision_deck(env, vdd, centre, lag_ns, t_clock_ns):
    """vout alternates either side of the measured lo trip point so that the
    lo tap is 1 mV and then 10 mV from it at each sample, changing just after
    the sample, so that every edge decides a fresh sign. The first cycles of
    each size are left for the tap to reach its periodic state. The decision
    is clk_g rising to lo crossing vdd/2."""
    first, period = 60.0, loop.PERIOD_NS
    points, lines, names = [(0.0, centre)], [], {}
    cycle = 0
    for size, overdrive in (("small", loop.DECIDE_SMALL), ("large", loop.DECIDE_LARGE)):
        step = decision_amplitude(overdrive, lag_ns)
        level = centre + step
        names[size] = []
        for k in range(DECISION_SETTLE + DECISION_CYCLES):
            t = first + cycle * period + t_clock_ns + DECISION_CHANGE_NS
            points += [(t, points[-1][1]), (t + 0.05, level)]
            edge = first + (cycle + 1) * period - 0.2
            if k >= DECISION_SETTLE:
                name = f"decide_{size}{k - DECISION_SETTLE}"
                sense = "FALL" if level > centre else "RISE"
                names[size].append(name)
                lines.append(f".meas tran {name} TRIG v(clk_g) VAL='vdd/2' RISE=1 TD={edge:g}n "
                             f"TARG v(lo) VAL='vdd/2' {sense}=1 TD={edge:g}n")
            level = 2 * centre - level
            cycle += 1
    pwl = " ".join(f"{time:g}n {volts:.6f}" for time, volts in points)
    deck = (deck_head(env, "model bench: decision time of the lo comparator")
            + f".param vdd={vdd}\n" + CORE_SURROUNDINGS
            + f"Vstep stepsrc 0 PWL({pwl})\nRstep stepsrc vout 0.1\n"
            + ".option reltol=5e-4\n.save v(vout) v(clk_g) v(lo)\n"
            + f".tran 5p {first + (cycle + 1) * period:g}n\n"
            + "\n".join(lines) + "\n.end\n")
    return deck, names


def decision_time(env, folder, lo_error, lag_ns, t_clock_ns):
    """Slowest decision (ns) with 1 mV and with 10 mV at the lo tap."""
    deck, names = decision_deck(env, float(env["SIGNOFF_VDD"]), design_trips()["lo"] + lo_error,
                                lag_ns, t_clock_ns)
    out = run_deck(folder, "decision", deck)
    values = measures(out, names["small"] + names["large"])
    return tuple(max(values[name] for name in names[size]) * 1e9 for size in ("small", "large"))


# ---------------------------------------------------------------------------
# Sense core: tap lag, load on vout and clock delay
# ---------------------------------------------------------------------------
LAG_SLOPE_V_NS = 0.004        # triangle on vout, 4 mV/ns either way
LAG_LOW_V      = 0.82
LAG_HIGH_V     = 0.98
LAG_START_NS   = 75.0         # vout held at 0.9 V before the triangle
LAG_SETTLE_NS  = 12.0         # left out after each corner of the triangle
LAG_RANGE_V    = (0.87, 0.93) # vout range read on both ramps
START_WINDOW_NS = (7.5, 67.5) # start-up error read after en
START_DECAYS_NS = (1.0, 40.0) # decays searched, both ends refused
START_DECAY_STEP_NS = 0.05
LOAD_WINDOW_NS = (62.5, 72.5) # whole clock periods at the end of the hold
CLOCK_SPREAD_NS = 0.25        # clk_g edges about their median phase
TAP_NODES      = {"hi": ("t_hi", "r_hi", 77), "lo": ("t_0", "r_0", 80),
                  "lo1": ("t_1", "r_1", 83), "lo2": ("t_2", "r_2", 85)}


def lag_profile():
    """(ns, V) corners of the vout triangle and the two ramps that are read."""
    down = (loop.TARGET_V - LAG_LOW_V) / LAG_SLOPE_V_NS
    span = (LAG_HIGH_V - LAG_LOW_V) / LAG_SLOPE_V_NS
    t_low = LAG_START_NS + down
    t_high = t_low + span
    points = [(0.0, loop.TARGET_V), (LAG_START_NS, loop.TARGET_V), (t_low, LAG_LOW_V),
              (t_high, LAG_HIGH_V), (t_high + span, LAG_LOW_V)]
    return points, (t_low, t_high), (t_high, t_high + span)


def lag_deck(env, vdd):
    """The sense core with its clock from en rising, while vout is held at
    0.9 V and then swept down, up and down at 4 mV/ns. Every tap and its
    reference are written out."""
    points, _, (_, stop) = lag_profile()
    pwl = " ".join(f"{t:g}n {v:.6f}" for t, v in points)
    nodes = " ".join(f"v(xcore.{tap}) v(xcore.{ref})" for tap, ref, _ in TAP_NODES.values())
    return (deck_head(env, "model bench: tap lag and load of the sense core")
            + f".param vdd={vdd}\n" + CORE_SURROUNDINGS
            + f"Vramp rampsrc 0 PWL({pwl})\nRramp rampsrc vout 0.1\n"
            + f""".option reltol=5e-4
.control
set wr_singlescale
set wr_vecnames
tran 10p {stop:g}n 0 10p
wrdata lag.dat v(vout) v(clk_g) i(vramp) {nodes}
.endc
.end
""")


def clock_edges(times_ns, clock, vdd):
    """Rising crossings of vdd / 2, in ns."""
    edges = []
    for k in range(1, len(times_ns)):
        a, b = clock[k - 1], clock[k]
        if a < vdd / 2 <= b:
            share = (vdd / 2 - a) / (b - a)
            edges.append(times_ns[k - 1] + share * (times_ns[k] - times_ns[k - 1]))
    if len(edges) < 2:
        raise BenchError("clk_g has fewer than two rising edges")
    return edges


def clock_delay(edges_ns):
    """clk source edge (a multiple of the period) to clk_g rising, median over the edges."""
    delays = sorted((edge % loop.PERIOD_NS) for edge in edges_ns)
    if not delays:
        raise BenchError("no clk_g edge to time")
    median = delays[len(delays) // 2]
    if delays[-1] - median > CLOCK_SPREAD_NS or median - delays[0] > CLOCK_SPREAD_NS:
        raise BenchError("clk_g edges do not keep one phase of the clock")
    return median


def interpolate(times, values, t):
    k = next((i for i in range(1, len(times)) if times[i] >= t), None)
    if k is None or t < times[0]:
        raise BenchError(f"{t:g} ns is outside the run")
    t0, t1 = times[k - 1], times[k]
    return values[k - 1] + (values[k] - values[k - 1]) * ((t - t0) / (t1 - t0) if t1 > t0 else 0.0)


def solve(rows, values):
    """Least squares of values on the columns of rows, by the normal equations."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]
    for i in range(size):
        pivot = max(range(i, size), key=lambda r: abs(matrix[r][i]))
        if abs(matrix[pivot][i]) < 1e-30:
            raise BenchError("the tap samples do not determine the lag")
        matrix[i], matrix[pivot] = matrix[pivot], matrix[i]
        vector[i], vector[pivot] = vector[pivot], vector[i]
        for r in range(size):
            if r != i:
                factor = matrix[r][i] / matrix[i][i]
                matrix[r] = [a - factor * b for a, b in zip(matrix[r], matrix[i])]
                vector[r] -= factor * vector[i]
    return [vector[i] / matrix[i][i] for i in range(size)]


def tap_lag(samples, rising, falling, span=LAG_RANGE_V):
    """Lag in ns of a tap behind vout from (ns, vout, tap at vout scale)
    samples on a rising and a falling ramp.

    After a first-order lag a ramp of slope S is read as a + g (v - S tau).
    The comparators' inputs pump charge with the level, so g is a few percent
    above 1. It scales the tap's swing about its trip point but does not
    move the crossing, so it is fitted and left out of tau."""
    rows, values = [], []
    slopes = []
    for start, stop in (rising, falling):
        chosen = [(t, v, seen) for t, v, seen in samples
                  if start + LAG_SETTLE_NS <= t <= stop and span[0] <= v <= span[1]]
        if len(chosen) < 3:
            raise BenchError(f"fewer than three samples on the ramp from {start:g} ns")
        if not all(math.isfinite(x) for sample in chosen for x in sample):
            raise BenchError("a tap sample is not a number")
        times = [t for t, _, _ in chosen]
        volts = [v for _, v, _ in chosen]
        mean_t, mean_v = sum(times) / len(times), sum(volts) / len(volts)
        slope = (sum((t - mean_t) * (v - mean_v) for t, v in zip(times, volts))
                 / sum((t - mean_t) ** 2 for t in times))
        slopes.append(slope)
        rows += [(1.0, v, slope) for v in volts]
        values += [seen for _, _, seen in chosen]
    if not slopes[0] > 0 > slopes[1]:
        raise BenchError("the ramps do not rise and then fall")
    _, gain, delay = solve(rows, values)
    if not 0.5 < gain < 2:
        raise BenchError(f"the tap follows vout with a gain of {gain:.3f}")
    lag = -delay / gain
    if lag < 0:
        raise BenchError(f"tap leads vout by {-lag:.3f} ns")
    return lag


def sense_resistance(times, volts, current, window_ns=LOAD_WINDOW_NS):
    """vout over the current that the sense core draws from it, averaged over the window."""
    start, stop = window_ns
    chosen = [(t1 - t0, (v0 + v1) / 2, (i0 + i1) / 2)
              for t0, t1, v0, v1, i0, i1 in zip(times, times[1:], volts, volts[1:],
                                                  current, current[1:])
              if start <= t0 and t1 <= stop]
    span = sum(step for step, _, _ in chosen)
    if span < 0.9 * (stop - start):
        raise BenchError("the run does not cover the load window")
    volts_mean = sum(step * v for step, v, _ in chosen) / span
    amps_mean = sum(step * i for step, _, i in chosen) / span
    if not (math.isfinite(amps_mean) and amps_mean > 0):
        raise BenchError(f"the sense core draws {amps_mean!r} A from vout")
    return volts_mean / amps_mean


def sense_core_timing(env, folder):
    """Tap lags and start-up errors, sense load and clock delay at the corner."""
    vdd = float(env["SIGNOFF_VDD"])
    run_deck(folder, "lag", lag_deck(env, vdd))
    return read_sense_core(folder / "lag.dat", vdd)


def start_error(samples, lag_ns, units, window=START_WINDOW_NS):
    """Error of a tap after en rises, as (V at vout, decay in ns), from
    (ns, vout, tap at vout scale) samples with vout held.

    The taps sit at vout while the ladder switch is open, and fall to their
    share with the tap's lag. What remains decays as the comparators'
    kickback charges the reference branches. It is fitted as a settled error
    plus one exponential, the decay by search and the two sizes by least
    squares."""
    points = []
    for t, v, seen in samples:
        if EN_NS + window[0] <= t <= EN_NS + window[1]:
            floating = (100 / units - 1) * v * math.exp(-(t - EN_NS) / lag_ns) if lag_ns else 0
            points.append((t - EN_NS, seen - v - floating))
    if len(points) < 8:
        raise BenchError("fewer than eight samples of the tap after en")
    if not all(math.isfinite(x) for point in points for x in point):
        raise BenchError("a start-up sample is not a number")
    best = None
    for step in range(1, int(START_DECAYS_NS[1] / START_DECAY_STEP_NS) + 1):
        decay = step * START_DECAY_STEP_NS
        if decay < START_DECAYS_NS[0]:
            continue
        settled, start = solve([(1.0, math.exp(-t / decay)) for t, _ in points],
                               [error for _, error in points])
        residual = sum((error - settled - start * math.exp(-t / decay)) ** 2
                       for t, error in points)
        if best is None or residual < best[0]:
            best = (residual, start, decay)
    _, start, decay = best
    if not START_DECAYS_NS[0] < decay < START_DECAYS_NS[1] or start <= 0:
        raise BenchError("the tap error after en does not decay within the hold")
    return start, decay


def read_sense_core(path, vdd):
    """Tap lags and start-up errors, sense load (ohm) and clock delay (ns)
    from the lag deck's output."""
    data = switch_table.read_columns(path)
    times = [t * 1e9 for t in data["time"]]
    vout = data["v(vout)"]
    edges = clock_edges(times, data["v(clk_g)"], vdd)
    _, rising, falling = lag_profile()
    lags, starts, decays = {}, {}, []
    for name, (tap, ref, units) in TAP_NODES.items():
        taps, refs = data[f"v(xcore.{tap})"], data[f"v(xcore.{ref})"]
        samples = []
        for edge in edges:
            at = edge - 0.02
            seen = (interpolate(times, taps, at) - interpolate(times, refs, at)) * 100 / units
            samples.append((edge, interpolate(times, vout, at), seen + loop.trip(units)))
        lags[name] = tap_lag(samples, rising, falling)
        starts[name], decay = start_error(samples, lags[name], units)
        decays.append(decay)
    # ngspice's source current flows into its positive node
    load = sense_resistance(times, vout, [-i for i in data["i(vramp)"]])
    return {"lags": lags, "load_ohm": load, "t_clock": clock_delay(edges),
            "starts": starts, "t_start": sorted(decays)[len(decays) // 2]}


def noise_deck(env, vdd, centre):
    """The lo comparator in evaluation with the drains of its input pair held
    at vdd / 2 by sources on the flattened internal nodes, as midway through
    integration. The output is the difference of the two drain currents,
    through 1 kohm transresistances."""
    return (deck_head(env, "model bench: noise of the lo comparator's input pair")
            + f""".param vdd={vdd}
Vsup  vin    0 {vdd}
Vout  vout   0 {centre:.6f} ac 1
Vref  refsrc 0 0.72
Rref  refsrc vref 1k
Vclk  clk_g  0 {vdd}
Ven   en     0 {vdd}
XCORE vout vref clk_g en vin 0 hi lo lo1 lo2 sense_core
Vsp   xcore.xclo_sp 0 {vdd / 2}
Vsn   xcore.xclo_sn 0 {vdd / 2}
Hsp   out_p 0 Vsp 1k
Hsn   out_n 0 Vsn 1k
.options klu=0
.control
op
print i(vsp) i(vsn)
noise v(out_p, out_n) Vout dec 10 {NOISE_F_START:g} {NOISE_F_STOP:g}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata spectrum.dat inoise_spectrum
.endc
.end
""")


def comparator_noise(env, folder, lo_error, t_decide_ns):
    """Input-referred noise at vout of the lo comparator, as an
    integrate-and-dump estimate.

    ngspice has no periodic noise analysis. The white floor of the
    input-referred density of the linearised input pair, with the ladder and
    the reference branch that feed it, is integrated over the noise bandwidth
    1 / (2 T) of an integration window T, taken as half the decision time."""
    vdd = float(env["SIGNOFF_VDD"])
    out = run_deck(folder, "noise", noise_deck(env, vdd, design_trips()["lo"] + lo_error))
    currents = {}
    for line in out.splitlines():
        match = re.match(r"^\s*i\((vsp|vsn)\)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            currents[match.group(1)] = float(match.group(2))
    if set(currents) != {"vsp", "vsn"}:
        raise BenchError("noise deck printed no operating point of the input pair")
    if not all(-5e-3 < value < -1e-6 for value in currents.values()):
        raise BenchError(f"input pair is not conducting at the noise operating point: {currents}")
    spectrum = switch_table.read_columns(folder / "spectrum.dat")
    densities = [d for f, d in zip(spectrum["frequency"], spectrum["inoise_spectrum"])
                 if 1e7 <= f <= 1e9]
    if not densities or not all(math.isfinite(d) and d > 0 for d in densities):
        raise BenchError("noise spectrum holds no finite density between 10 MHz and 1 GHz")
    floor = min(densities)
    window = 0.5 * t_decide_ns * 1e-9
    return floor * math.sqrt(1 / (2 * window)), floor


# ---------------------------------------------------------------------------
# Transistor load step
# ---------------------------------------------------------------------------
def macro_deck(env, vdd, title, en_ns, profile, start_v, stop_ns, control, supply=None,
               saves=("vout",)):
    """The macro on the bench's supply, clock, reference and 2 nF, with a load
    profile in mA (PWL points) cut below 0.3 V and vout starting at start_v.
    The saved nodes are written to vout.raw for the datasheet plots."""
    top = inline(ROOT / "spice" / "maedro.spice", netlist_cells(env["SIGNOFF_NETLIST"]))
    vectors = " ".join(f"v({node})" for node in saves)
    return (deck_head(env, title) + top + f".param vdd={vdd}\n" + sources(en_ns, supply)
            + f"""Vfdr   fdrsrc 0   {vdd}
Rfdr   fdrsrc fdr_en 200
XDUT   vin 0 vout vref clk en fdr_en maedro
XCOUT  vout   0   cap_cmim w=1154.7u l=1154.7u
Vprof  prof   0   PWL({profile})
Bload  vout   0   I = v(prof)*1e-3*min(max(v(vout)/0.3, 0), 1)
.ic v(vout)={start_v:g}
.save {vectors}
.tran 250p {stop_ns:g}n
.control
run
{control}set filetype=ascii
write vout.raw {vectors}
.endc
.end
""")


def step_deck(env, vdd):
    t_up = STEP_AT_NS
    return macro_deck(env, vdd, "model bench: 1 to 16 mA step on the transistors",
                      scenarios.BENCH_EN_NS, f"0 1 {t_up:g}n 1 {t_up + 1:g}n 16",
                      loop.TARGET_V, STEP_STOP_NS,
                      f"meas tran low min v(vout) from={t_up:g}n to={STEP_STOP_NS:g}n\n")


def transistor_undershoot(env, folder):
    out = run_deck(folder, "step", step_deck(env, float(env["SIGNOFF_VDD"])))
    return (loop.TARGET_V - measures(out, ["low"])["low"]) * 1e3


# ---------------------------------------------------------------------------
# Controller latency of the top level
# ---------------------------------------------------------------------------
PROCESS_TIMING = {"tt": "typ", "ss": "slow", "ff": "fast"}


def seconds(text):
    scale = {"p": 1e-12, "n": 1e-9}
    match = re.fullmatch(r"([-+0-9.eE]+)([pn]?)", text.strip())
    if not match:
        raise BenchError(f"cannot read {text!r} as a time")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def controller_latency(process, top=ROOT / "spice" / "maedro.spice"):
    """clk_g at the controller to on[] at half swing in the top level, in ns:
    the input bridge's rise delay, the d_cosim delay of the process's timing
    corner and half of the output bridge's rise."""
    if process not in PROCESS_TIMING:
        raise BenchError(f"no controller timing for process {process!r}")
    text = Path(top).read_text()
    found = {}
    for name, pattern in (
            ("delay", rf"^\.param\s+controller_delay_{PROCESS_TIMING[process]}\s*=\s*(\S+)"),
            ("bridge_in", r"^\.model\s+controller_in\s+adc_bridge\b.*\brise_delay=(\S+)"),
            ("bridge_out", r"^\.model\s+controller_out\s+dac_bridge\b.*\bt_rise=(\S+)")):
        matches = re.findall(pattern, text, re.MULTILINE)
        if len(matches) != 1:
            raise BenchError(f"{top} gives {len(matches)} values for the controller's {name}")
        found[name] = seconds(matches[0])
    return (found["delay"] + found["bridge_in"] + found["bridge_out"] / 2) * 1e9


# ---------------------------------------------------------------------------
# Model load step and agreement
# ---------------------------------------------------------------------------
def model_undershoot(data):
    """The model's undershoot on the transistor deck's sequence and window.
    The model runs without its noise term here, because the transistors are
    silent in a transient run."""
    plant = characterised.plant(data)
    design = replace(characterised.design(data), noise_v=0.0)
    load = loop.Load.steps(1e-3, [(STEP_AT_NS, 16e-3)])
    trace = loop.simulate(plant, design, load, STEP_STOP_NS, v_start=loop.TARGET_V, en_start=0,
                          en_edges=(scenarios.BENCH_EN_NS,), latch_lo=scenarios.BENCH_LATCH_LO)
    return scenarios.undershoot(trace.times, trace.volts, STEP_AT_NS, STEP_STOP_NS) * 1e3


def undershoot_error(model_mv, transistor_mv):
    """Absolute difference of the two undershoots, so that a model that is
    optimistic fails the row as surely as a pessimistic one."""
    for name, value in (("model", model_mv), ("transistor", transistor_mv)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{name} undershoot is not a number: {value!r}")
        if value <= 0:
            raise BenchError(f"{name} undershoot {value} mV: vout never fell below the target")
    return abs(model_mv - transistor_mv)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Maedro loop model bench")
    parser.add_argument("mode", choices=("full", "quick"))
    args = parser.parse_args(argv)

    env = environment()
    corner = env["SIGNOFF_CORNER"]
    work = Path(env["SIGNOFF_DIR"])
    data = {"corner": corner, "vdd_v": float(env["SIGNOFF_VDD"]),
            "temp_c": float(env["SIGNOFF_TEMP"]),
            "c_out_factor": CAP_FACTORS[env["SIGNOFF_CAP"]],
            "switch_rows": characterise_switches(env, work / "switch"),
            "t_logic_ns": controller_latency(env["SIGNOFF_PROCESS"]),
            "offset_sigma_v": offset_sigma(corner),
            "source": {"bench": f"model {args.mode}", "corner": corner,
                       "netlist": env["SIGNOFF_NETLIST"]}}

    if args.mode == "full":
        core = sense_core_timing(env, work / "lag")
        errors = trip_errors(env, work / "trip")
        t_decide, t_large = decision_time(env, work / "decision", errors["lo"],
                                          core["lags"]["lo"], core["t_clock"])
        noise, floor = comparator_noise(env, work / "noise", errors["lo"], t_decide)
        data.update(trip_error_v=errors, t_decide_ns=t_decide, t_large_ns=t_large,
                    noise_v=noise, tap_lag_ns=core["lags"], sense_load_s=1 / core["load_ohm"],
                    t_clock_ns=core["t_clock"], start_error_v=core["starts"],
                    t_start_ns=core["t_start"])
        data["source"]["noise"] = ("estimate: white floor of the .noise input density of the "
                                   "input pair in integration over 1 / (2 T), T half the "
                                   "decision time")
    else:
        design = loop.Design()
        data.update(trip_error_v={name: 0.0 for name in ("hi", "lo", "lo1", "lo2")},
                    t_decide_ns=design.t_decide, t_large_ns=design.t_decide, noise_v=0.0,
                    tap_lag_ns={name: 0.0 for name in ("hi", "lo", "lo1", "lo2")},
                    start_error_v={name: 0.0 for name in ("hi", "lo", "lo1", "lo2")},
                    sense_load_s=0.0, t_clock_ns=0.0, t_start_ns=0.0)
        data["source"]["trips"] = ("design trip points, the model's decision time, taps "
                                   "without lag and no sense load")

    (work / "characterisation.json").write_text(json.dumps(data, indent=1) + "\n")
    model_mv = model_undershoot(characterised.read(work / "characterisation.json", corner))

    unit = next(row["value"] for row in data["switch_rows"]
                if row["quantity"] == "current_ma" and row["code"] == 1
                and math.isclose(row["vin_v"], data["vdd_v"]) and math.isclose(row["vout_v"], 0.9))
    print(f"unit_current_ma = {unit:.4g}")
    print(f"delay_on_ns = {next(r['value'] for r in data['switch_rows'] if r['quantity'] == 'delay_on_ns'):.4g}")
    print(f"delay_off_ns = {next(r['value'] for r in data['switch_rows'] if r['quantity'] == 'delay_off_ns'):.4g}")
    print(f"controller_latency_ns = {data['t_logic_ns']:.4g}")
    print(f"undershoot_model_mv = {model_mv:.2f}")
    if args.mode == "full":
        for name, value in data["trip_error_v"].items():
            print(f"{name}_trip_error_mv = {value * 1e3:.3f}")
        print(f"decision_ns = {data['t_decide_ns']:.4g}")
        print(f"decision_10mv_ns = {data['t_large_ns']:.4g}")
        for name, value in data["tap_lag_ns"].items():
            print(f"{name}_tap_lag_ns = {value:.4g}")
        print(f"sense_load_kohm = {1e-3 / data['sense_load_s']:.4g}")
        print(f"clock_delay_ns = {data['t_clock_ns']:.4g}")
        for name, value in data["start_error_v"].items():
            print(f"{name}_start_error_mv = {value * 1e3:.4g}")
        print(f"start_decay_ns = {data['t_start_ns']:.4g}")
        print(f"noise_uv = {data['noise_v'] * 1e6:.4g}")
        print(f"noise_floor_nv_rthz = {floor * 1e9:.4g}")
        transistor_mv = transistor_undershoot(env, work / "step")
        print(f"undershoot_transistor_mv = {transistor_mv:.2f}")
        print(f"undershoot_error_mv = {undershoot_error(model_mv, transistor_mv):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
