#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# histories.py             loop model from every start and history
# ---------------------------------------------------------------------------

import argparse
import hashlib
import itertools
import math
import shlex
import sys
import time
import tomllib
from dataclasses import dataclass, fields, replace
from functools import lru_cache
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402
from loop import (BAND_V, CODES, FAST_RULES, KIT_CORNERS, PERIOD_NS, ROOT,  # noqa: E402
                  TABLE, TAP_0, TARGET_V, Design, Inputs, Load, State, Supply, make_plant,
                  next_state, running_state, saturate, simulate, trip)
from scenarios import CLOCK_PHASE_NS, SETTLED_PRE_NS, equilibrium_code  # noqa: E402
from tables import fmt  # noqa: E402

LIMITS = ROOT / "signoff" / "maedro.limits.toml"
RECORD = records.RECORDS / "histories.rst"

# starts
LOADS_MA      = (1, 8, 16)
START_RUN_NS  = 400.0
LONG_RUN_NS   = 1200.0
LATE_NS       = 100.0
VOUT_LEVELS   = 12
VOUT_MARGIN_V = 0.015
START_PHASES  = 8

# steps
STEP_PHASES    = 8
STEP_AFTER_NS  = 400.0
LATE_WINDOW_NS = (300.0, 400.0)
STEP_EDGE_NS   = 1.0
SUPPLY_LOAD_MA = 16
SUPPLY_STEP_V  = 0.1
SUPPLY_MIN_V   = 1.08
SUPPLY_MAX_V   = 1.32

NOISE_SEED = 1

# State fields that are not enumerated as flags. ramp only counts in the wake,
# which the wake benches cover, and rule is a label of the last edge.
NOT_FLAGS = ("code", "wake", "ramp", "sync1", "sync2", "sync3", "rule")


# ---------------------------------------------------------------------------
# Controller flags
# ---------------------------------------------------------------------------
def flag_ranges(design):
    """Every value each flag and counter of State can hold under the design's rules."""
    params = design.controller
    return {
        "lo1_armed": (0, 1),
        "div":       tuple(range(params.n_i)),
        "guard":     tuple(range(params.guard + 1)),
        "quiet":     tuple(range(params.quiet + 1)),
        "held":      (0, 1),
        "hi_wait":   tuple(range(params.hi_hold + 1)),
        "owed":      tuple(range((2 if params.back_twice else 1) + 1)) if params.take_back else (0,),
    }


def flag_settings(design):
    """Every combination of flag values that the controller can reach from a
    running state under some sequence of decisions, as tuples of (field, value).

    The reachable set is a small part of the product of the ranges (336 of
    1728 for the chosen rules), because a counter set by one rule is never
    found alone. Each reachable value must lie in its field's range.
    """
    ranges = flag_ranges(design)
    names = [f.name for f in fields(State) if f.name not in NOT_FLAGS]
    missing = [name for name in names if name not in ranges]
    if missing:
        raise ValueError(f"State field {', '.join(missing)} has no range in flag_ranges")
    unknown = sorted(set(ranges) - set(names))
    if unknown:
        raise ValueError(f"flag_ranges names {', '.join(unknown)}, which State does not hold")
    empty = [name for name in names if not ranges[name]]
    if empty:
        raise ValueError(f"flag_ranges gives {', '.join(empty)} no value")

    params = design.controller
    decisions = [Inputs(hi=hi, lo=lo, lo1=lo1, lo2=lo2, fdr_en=fdr)
                 for hi, lo, lo1, lo2, fdr in itertools.product((0, 1), repeat=5)]
    start = replace(running_state(CODES // 2),
                    **{name: ranges[name][0] for name in names})
    reached = {tuple(getattr(start, name) for name in names): start}
    frontier = [start]
    while frontier:
        following = []
        for state in frontier:
            for inputs in decisions:
                after = replace(next_state(state, inputs, params), code=CODES // 2, rule="")
                key = tuple(getattr(after, name) for name in names)
                if key not in reached:
                    reached[key] = after
                    following.append(after)
        frontier = following
    outside = [key for key in reached
               if any(value not in ranges[name] for name, value in zip(names, key))]
    if outside:
        raise ValueError(f"the controller reaches flags outside flag_ranges: {outside[0]}")
    return [tuple(zip(names, key)) for key in sorted(reached)]


# ---------------------------------------------------------------------------
# Start grid
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Start:
    code:  int
    level: int       # index into the vout levels
    vout:  float
    lead:  int       # eighths of a period from the start to the first clk edge
    p_on:  int
    flags: tuple

    def state(self):
        return replace(running_state(self.code), **dict(self.flags))

    def flag_text(self):
        return ", ".join(f"{name} {value}" for name, value in self.flags)

    def describe(self):
        return (f"code {self.code}, {self.vout:.3f} V, lead {self.lead}/{START_PHASES}, "
                f"P {'on' if self.p_on else 'off'}, {self.flag_text()}")


def trips(design):
    return {"hi": trip(design.tap_hi) + design.offset_hi,
            "lo": trip(TAP_0) + design.offset_lo,
            "lo1": trip(design.tap_1) + design.offset_lo1,
            "lo2": trip(design.tap_2) + design.offset_lo2}


def vout_levels(design, count=VOUT_LEVELS, margin=VOUT_MARGIN_V):
    """count values of vout from margin below the lo2 trip to margin above the hi trip."""
    if count < 2:
        raise ValueError("at least two vout levels are needed")
    points = trips(design)
    low, high = points["lo2"] - margin, points["hi"] + margin
    return [low + (high - low) * k / (count - 1) for k in range(count)]


def start_points(levels, leads):
    return list(itertools.product(range(len(levels)), range(leads), (0, 1)))


def grid(design, codes, stride, levels=None, leads=START_PHASES):
    """Starts of the given codes.

    Each code runs every flag setting and every (vout level, lead, P)
    point at least once. The points are paired with the flag settings at
    an offset of stride times the code, so that across the codes each flag
    setting meets each level and each lead.
    """
    levels = vout_levels(design) if levels is None else levels
    settings = flag_settings(design)
    points = start_points(levels, leads)
    count = max(len(settings), len(points))
    starts = []
    for code in codes:
        shift = code * stride
        for run in range(count):
            level, lead, p_on = points[(run + shift) % len(points)]
            starts.append(Start(code, level, levels[level], lead, p_on,
                                settings[run % len(settings)]))
    return starts


def missing_pairs(starts, settings, levels, leads):
    """(flag setting, level) and (flag setting, lead, P) pairs that no start holds."""
    met_level = {(s.flags, s.level) for s in starts}
    met_lead = {(s.flags, s.lead, s.p_on) for s in starts}
    missing = [(flags, level) for flags in settings for level in range(levels)
               if (flags, level) not in met_level]
    missing += [(flags, lead, p_on) for flags in settings for lead in range(leads)
                for p_on in (0, 1) if (flags, lead, p_on) not in met_lead]
    return missing


def choose_stride(design, codes, levels=VOUT_LEVELS, leads=START_PHASES):
    """(stride, pairs missing), the smallest stride that misses none or else the best."""
    settings = flag_settings(design)
    count = len(start_points(range(levels), leads))
    best = None
    for stride in range(1, count + 1):
        starts = grid(design, codes, stride, list(range(levels)), leads)
        missing = len(missing_pairs(starts, settings, levels, leads))
        if best is None or missing < best[1]:
            best = (stride, missing)
        if not missing:
            break
    return best


# ---------------------------------------------------------------------------
# Plant and design of a corner
# ---------------------------------------------------------------------------
@lru_cache(maxsize=None)
def corner_model(source):
    """(corner, vdd, plant, design) from a corner name or a characterisation file."""
    kind, name = source
    if kind == "table":
        plant = make_plant(name)
        return name, plant.vdd, plant, Design()
    data, plant, design = records.corner_model(name)
    return data["corner"], data["vdd_v"], plant, design


# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------
def window(trace, start, stop):
    if len(trace.times) < 2 or len(trace.times) != len(trace.volts):
        raise ValueError("trace needs two or more points, with a vout for each time")
    pairs = records.clipped(trace, start, stop)
    if not all(math.isfinite(v) for _, v in pairs):
        raise ValueError(f"vout is not finite from {start} to {stop} ns")
    return [v for _, v in pairs]


def peak_to_peak(trace, start, stop):
    values = window(trace, start, stop)
    return max(values) - min(values)


def settle_time(trace, start, stop, target=TARGET_V, band=BAND_V):
    """Time from start to the last crossing of target ± band, inf if vout ends outside."""
    values = window(trace, start, stop)
    outside = [abs(v - target) > band for v in values]
    if outside[-1]:
        return math.inf
    if not any(outside):
        return 0.0
    return records.last_band_crossing(trace, start, stop, target, band) - start


def last_fast_move(trace, start, stop):
    """Time from start to the last capture of rule a, b or c in the window, None if none."""
    moves = [t for t, _, rule in trace.edges if start <= t <= stop and rule in FAST_RULES]
    return max(moves) - start if moves else None


# ---------------------------------------------------------------------------
# Start runs
# ---------------------------------------------------------------------------
def preroll(plant, design, load, vout, units, span):
    """vout after span ns with `units` switches conducting and nothing captured.

    The span is run in pieces shorter than the decision time, because the
    first decision of a run would otherwise move the P segment.
    """
    piece = design.t_decide / 2
    while span > 1e-9:
        length = min(piece, span)
        trace = simulate(plant, design, load, length, v_start=vout, state=running_state(units),
                         seed=NOISE_SEED)
        vout, span = trace.volts[-1], span - length
    return vout


def start_run(plant, design, amps, start, stop_ns=START_RUN_NS):
    load = Load.constant(amps)

    # The run-in carries the P segment's units in the code, because a run
    # starts with the P segment off.
    units = start.code + (design.p_units if start.p_on else 0)
    vout = preroll(plant, design, load, start.vout, units, start.lead * PERIOD_NS / START_PHASES)
    return simulate(plant, design, load, stop_ns, v_start=vout, state=start.state(),
                    latch_lo=start.p_on, seed=NOISE_SEED)


def most_conducting(trace, start, stop):
    """Largest number of switches conducting at any time from start to stop."""
    before = [units for t, units in trace.units if t <= start]
    if not before:
        raise ValueError(f"trace holds no switch count at {start} ns")
    return max([before[-1]] + [units for t, units in trace.units if start < t <= stop])


def idle_above(trace, at, level):
    """No switch conducting at `at` with vout above level."""
    return (most_conducting(trace, at, at) == 0
            and records.interpolate(trace.times, trace.volts, at) > level)


def better(entry, best):
    return entry is not None and (best is None or entry[0] > best[0])


def start_case(job):
    source, amps, limit_v, code, stride = job
    began = time.process_time()
    corner, _, plant, design = corner_model(source)
    late = (START_RUN_NS - LATE_NS, START_RUN_NS)
    tail = (LONG_RUN_NS - LATE_NS, LONG_RUN_NS)
    levels = trips(design)
    summary = {"count": 0, "falling": 0, "unrecovered": 0, "trapped": 0, "over_limit": 0,
               "worst": None, "orbit": None}
    for start in grid(design, (code,), stride):
        trace = start_run(plant, design, amps, start)
        ripple, moves = peak_to_peak(trace, *late), trace.fast_moves(*late)
        if better((ripple,), summary["worst"]):
            summary["worst"] = (ripple, moves, start)

        # A start that may still be falling from an overshoot as the window
        # opens is run again for longer, because at a light load that fall can
        # outlast the run, and the window would then hold the fall.
        falling = idle_above(trace, late[0], levels["lo"])
        if falling:
            trace = start_run(plant, design, amps, start, stop_ns=LONG_RUN_NS)
            ripple, moves = peak_to_peak(trace, *tail), trace.fast_moves(*tail)
            summary["unrecovered"] += idle_above(trace, tail[0], levels["hi"])
        summary["count"] += 1
        summary["falling"] += falling
        summary["trapped"] += moves > 0
        summary["over_limit"] += ripple > limit_v
        if better((ripple,), summary["orbit"]):
            summary["orbit"] = (ripple, moves, start, falling)
    return corner, amps, code, summary, time.process_time() - began


def merge(summaries):
    total = {"count": 0, "falling": 0, "unrecovered": 0, "trapped": 0, "over_limit": 0,
             "worst": None, "orbit": None}
    for summary in summaries:
        for key in ("count", "falling", "unrecovered", "trapped", "over_limit"):
            total[key] += summary[key]
        for key in ("worst", "orbit"):
            if better(summary[key], total[key]):
                total[key] = summary[key]
    return total


# ---------------------------------------------------------------------------
# Load and supply steps
# ---------------------------------------------------------------------------
def edge_figures(trace, edge_ns):
    start, stop = edge_ns, edge_ns + STEP_AFTER_NS
    late = (edge_ns + LATE_WINDOW_NS[0], edge_ns + LATE_WINDOW_NS[1])
    return {"late_pp": peak_to_peak(trace, *late),
            "late_moves": trace.fast_moves(*late),
            "settle": settle_time(trace, start, stop),
            "last_move": last_fast_move(trace, start, stop)}


def step_case(job):
    source, low_ma, high_ma = job
    began = time.process_time()
    corner, _, plant, design = corner_model(source)
    code = saturate(round(equilibrium_code(plant, low_ma * 1e-3)))
    runs = {}
    for phase in range(STEP_PHASES):
        t_step = SETTLED_PRE_NS + phase * CLOCK_PHASE_NS
        load = Load.steps(low_ma * 1e-3, [(t_step, high_ma * 1e-3)], STEP_EDGE_NS)
        trace = simulate(plant, design, load, t_step + STEP_AFTER_NS,
                         state=running_state(code), seed=NOISE_SEED)
        runs[phase] = edge_figures(trace, t_step)
    return corner, (low_ma, high_ma), runs, time.process_time() - began


def supply_steps(vdd, step=SUPPLY_STEP_V, low=SUPPLY_MIN_V, high=SUPPLY_MAX_V):
    """(from, to) of each step of `step` from vdd that stays within low to high."""
    if not low - 1e-9 <= vdd <= high + 1e-9:
        raise ValueError(f"supply {vdd} V is outside {low} to {high} V")
    moves = [(vdd, vdd + sign * step) for sign in (1, -1)
             if low - 1e-9 <= vdd + sign * step <= high + 1e-9]
    if not moves:
        raise ValueError(f"no step of {step} V from {vdd} V stays within {low} to {high} V")
    return [(round(a, 6), round(b, 6)) for a, b in moves]


def supply_case(job):
    source, first_v, second_v = job
    began = time.process_time()
    corner, _, plant, design = corner_model(source)
    amps = SUPPLY_LOAD_MA * 1e-3
    code = saturate(round(equilibrium_code(plant, amps)))
    runs = {}
    for phase in range(STEP_PHASES):
        t_out = SETTLED_PRE_NS + phase * CLOCK_PHASE_NS
        t_back = t_out + STEP_AFTER_NS
        supply = Supply.steps(first_v, [(t_out, second_v), (t_back, first_v)], STEP_EDGE_NS)
        trace = simulate(plant, design, Load.constant(amps), t_back + STEP_AFTER_NS,
                         state=running_state(code), supply=supply, seed=NOISE_SEED)
        runs[phase] = {"out": edge_figures(trace, t_out), "back": edge_figures(trace, t_back)}
    return corner, (first_v, second_v), runs, time.process_time() - began


def worst_phase(runs, key, figure):
    """(phase, figures) of the run whose figure is largest, None counted as -1."""
    def value(phase):
        found = key(runs[phase])[figure]
        return -1.0 if found is None else found
    phase = max(sorted(runs), key=value)
    return phase, key(runs[phase])


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------
def ripple_limits(path=LIMITS, loads=LOADS_MA):
    """Steady ripple limit of each load in volts, from the locked spec rows ripple_<n>ma."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no limits file at {path}")
    rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    limits = {}
    for load in loads:
        row = rows.get(f"ripple_{load}ma")
        if row is None or row.get("unit") != "mV" or not isinstance(row.get("max"), (int, float)):
            raise ValueError(f"{path} has no ripple_{load}ma row with a max in mV")
        limits[load] = row["max"] * 1e-3
    return limits


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
def timed_call(plant, design, amps):
    began = time.process_time()
    start_run(plant, design, amps, Start(12, 0, TARGET_V, 0, 0, flag_settings(design)[0]))
    return time.process_time() - began


def lead_reach(plant, design, loads):
    """Largest move of vout over the longest lead, full code and P at the lightest load
    or no code at the heaviest."""
    span = (START_PHASES - 1) * PERIOD_NS / START_PHASES
    full = preroll(plant, design, Load.constant(min(loads) * 1e-3), TARGET_V,
                   CODES + design.p_units, span)
    empty = preroll(plant, design, Load.constant(max(loads) * 1e-3), TARGET_V, 0, span)
    return max(abs(full - TARGET_V), abs(empty - TARGET_V))


def series(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def window_text(falling):
    stop = LONG_RUN_NS if falling else START_RUN_NS
    return f"{stop - LATE_NS:g} to {stop:g} ns"


def start_row(entry):
    ripple, moves, start = entry[:3]
    return (fmt(ripple), moves, start.code, f"{start.vout:.3f}", start.lead,
            "on" if start.p_on else "off", start.flag_text())


def fmt_ns(value, unit=""):
    if value is None:
        return "none"
    return "not settled" if not math.isfinite(value) else f"{value:.1f}{unit}"


def plant_rows(sources):
    body = []
    for source in sources:
        corner, vdd, _, _ = corner_model(source)
        if source[0] == "table":
            digest = hashlib.sha256(TABLE.read_bytes()).hexdigest()[:12]
            body.append((corner, f"{vdd:.2f}", "design-time switch table",
                         "``model/switch_table.csv``", digest))
        else:
            digest = hashlib.sha256(Path(source[1]).read_bytes()).hexdigest()[:12]
            body.append((corner, f"{vdd:.2f}", "characterisation", f"``{source[1]}``", digest))
    return body


def search(sources, workers=1, loads=LOADS_MA, codes=None, limits=None):
    """Runs every part on every source. Returns the record's text and the stdout lines."""
    codes = tuple(range(CODES + 1)) if codes is None else tuple(codes)
    limits = ripple_limits() if limits is None else limits
    wall = time.monotonic()
    strides = {source: choose_stride(corner_model(source)[3], codes) for source in sources}

    start_jobs = [(source, load * 1e-3, limits[load], code, strides[source][0])
                  for source in sources for load in loads for code in codes]
    step_jobs = [(source, a, b) for source in sources for a in loads for b in loads if a != b]
    supply_jobs = [(source, a, b) for source in sources
                   for a, b in supply_steps(corner_model(source)[1])]
    started = records.run(start_case, start_jobs, workers)
    start_wall = time.monotonic() - wall
    stepped = records.run(step_case, step_jobs, workers)
    supplied = records.run(supply_case, supply_jobs, workers)
    cpu = {"starts": sum(r[-1] for r in started), "steps": sum(r[-1] for r in stepped),
           "supply": sum(r[-1] for r in supplied)}
    wall = time.monotonic() - wall

    # starts
    by_case = {}
    for corner, amps, _, summary, _ in started:
        by_case.setdefault((corner, round(amps * 1e3)), []).append(summary)
    start_body, worst_body, printed, totals = [], [], [], {}
    for (corner, load), summaries in by_case.items():
        total = totals[(corner, load)] = merge(summaries)
        start_body.append((corner, load, total["count"], fmt(total["worst"][0]),
                           total["falling"], fmt(total["orbit"][0]), total["orbit"][1],
                           total["trapped"], total["over_limit"], total["unrecovered"]))
        worst_body.append((corner, load, window_text(False)) + start_row(total["worst"]))
        if total["orbit"][2:] != (total["worst"][2], False):
            worst_body.append((corner, load, window_text(total["orbit"][3]))
                              + start_row(total["orbit"]))

    # load steps
    step_body, into = [], {}
    for corner, (low, high), runs, _ in stepped:
        phase, pp = worst_phase(runs, lambda f: f, "late_pp")
        slow, settled = worst_phase(runs, lambda f: f, "settle")
        late, moved = worst_phase(runs, lambda f: f, "last_move")
        step_body.append((corner, f"{low} to {high}", fmt(pp["late_pp"]), phase,
                          pp["late_moves"], fmt_ns(settled["settle"]), slow,
                          fmt_ns(moved["last_move"]), late))
        into.setdefault((corner, high), []).append(
            (pp["late_pp"], f"{low} to {high} mA, phase {phase}", settled["settle"]))

    # supply steps
    supply_body, supply_printed = [], []
    for corner, (first, second), runs, _ in supplied:
        for edge, (a, b) in (("out", (first, second)), ("back", (second, first))):
            phase, pp = worst_phase(runs, lambda f, e=edge: f[e], "late_pp")
            slow, settled = worst_phase(runs, lambda f, e=edge: f[e], "settle")
            late, moved = worst_phase(runs, lambda f, e=edge: f[e], "last_move")
            supply_body.append((corner, f"{a:.2f} to {b:.2f}", fmt(pp["late_pp"]), phase,
                                pp["late_moves"], fmt_ns(settled["settle"]), slow,
                                fmt_ns(moved["last_move"]), late))
            supply_printed.append(
                f"{corner} {SUPPLY_LOAD_MA} mA supply {a:.2f} to {b:.2f} V: late p-p "
                f"{1e3 * pp['late_pp']:.1f} mV (phase {phase}), settle "
                f"{fmt_ns(settled['settle'], ' ns')} (phase {slow})")

    for (corner, load), total in totals.items():
        ripple, moves, start = total["worst"]
        line = (f"{corner} {load} mA: starts {1e3 * ripple:.1f} mV p-p ({moves} fast moves) "
                f"from {start.describe()}; {total['falling']} of {total['count']} falling at "
                f"{START_RUN_NS - LATE_NS:g} ns")
        ripple, moves, start, falling = total["orbit"]
        line += (f", orbit {1e3 * ripple:.1f} mV p-p ({moves} fast moves, "
                 f"{window_text(falling)}) from {start.describe()}; {total['trapped']} with "
                 "fast moves late")
        if (corner, load) in into:
            step_pp, step_where, _ = max(into[(corner, load)], key=lambda entry: entry[0])
            settle = max(entry[2] for entry in into[(corner, load)])
            line += (f"; steps in {1e3 * step_pp:.1f} mV p-p ({step_where}), "
                     f"settle {fmt_ns(settle, ' ns')}")
        printed.append(line)
    printed += supply_printed

    # sizing
    corner, _, plant, design = corner_model(sources[0])
    call = timed_call(plant, design, 8e-3)
    settings = flag_settings(design)
    levels = vout_levels(design)
    points = start_points(levels, START_PHASES)
    reach = lead_reach(plant, design, loads)
    per_code = max(len(settings), len(points))
    ranges = series([f"{name} {values[0]} to {values[-1]}"
                     for name, values in flag_ranges(design).items()])
    stride_text = series([f"{strides[s][0]} at {corner_model(s)[0]}"
                          + (f" with {strides[s][1]} pairs missing" if strides[s][1] else "")
                          for s in sources])
    if len(sources) > 1 and len(set(strides.values())) == 1:
        stride, missing = strides[sources[0]]
        stride_text = f"{stride} at every corner" + (
            f" with {missing} pairs missing" if missing else "")
    code_text = (f"runs from {codes[0]} to {codes[-1]}"
                 if codes == tuple(range(codes[0], codes[-1] + 1)) and len(codes) > 1
                 else f"takes the values {series([str(code) for code in codes])}")
    trip_text = series([f"{name} {value:.4f} V" for name, value in trips(design).items()])

    text = (
        records.heading("1. Method")
        + records.paragraph(
            "The loop model ran three searches at each corner below, with fdr_en high "
            "throughout. The corner's plant is built from the file named in the table, and "
            "a design-time plant takes the design's default comparators (no trip error, no "
            "noise). Every run draws its noise from the fixed seed "
            f"{NOISE_SEED}, so the record repeats for any number of workers.")
        + records.table("plants", ("Corner", "Supply (V)", "Plant", "File", "SHA-256, first 12"),
                        plant_rows(sources))
        + records.paragraph(
            f"The starts run {START_RUN_NS:g} ns at a constant load of "
            f"{series([str(n) for n in loads])} mA from a grid of controller states and "
            f"vout. The code {code_text} and the flags and counters "
            f"of the controller over every combination of their ranges ({ranges}, "
            f"{len(settings)} settings). The wake ramp is left out, because the wake benches "
            f"cover it. vout starts at {VOUT_LEVELS} levels from {1e3 * VOUT_MARGIN_V:g} mV "
            f"below the lo2 trip to as far above the hi trip ({trip_text} at the first "
            f"corner). The start lies 0 to {START_PHASES - 1} eighths of a period before the "
            "first clk edge (the run-in), during which vout moves under the start's code, "
            "with the P segment on or off, and nothing is captured. The model's first edge "
            "samples but captures nothing, so a running start carries no latched decisions "
            "into the controller, and a capture of any decisions there would only lead to "
            "another state of the grid. The P segment's state at the start acts through "
            "the run-in, because the model's run starts with the P segment off until its first "
            "decision is latched. The figure "
            f"of a start is the peak to peak of vout over the last {LATE_NS:g} ns and the "
            "number of fast moves (rules a, b and c) in that window.")
        + records.paragraph(
            f"The load steps run from a settled {SETTLED_PRE_NS:g} ns at the first load, "
            "started from a running state at the load's equilibrium code, to every other "
            f"load with {STEP_EDGE_NS:g} ns edges, at {STEP_PHASES} step times "
            f"{CLOCK_PHASE_NS:g} ns apart, so that the edge falls at every eighth of the "
            f"clock period. The supply steps run at {SUPPLY_LOAD_MA} mA from the corner's "
            f"supply by {1e3 * SUPPLY_STEP_V:g} mV in {STEP_EDGE_NS:g} ns, up and down as "
            f"far as {SUPPLY_MIN_V} to {SUPPLY_MAX_V} V allows, and back "
            f"{STEP_AFTER_NS:g} ns later, at the same step times. Steps beyond ±5 % of the "
            "corner's supply take the switch table extrapolated. For each edge the late "
            f"peak to peak is taken from {LATE_WINDOW_NS[0]:g} to {LATE_WINDOW_NS[1]:g} ns "
            "after it, the settle time is the last crossing of 0.9 V ± 25 mV in the "
            f"{STEP_AFTER_NS:g} ns after it (not settled if vout ends outside), and the last "
            "fast move is the last capture of rule a, b or c in the same span.")
        + records.heading("2. Grid")
        + records.paragraph(
            f"One start run took {1e3 * call:.0f} ms of CPU time ({corner}, 8 mA, measured "
            f"by this run), and the grid holds {per_code} starts a code, "
            f"{per_code * len(codes)} a corner and load. The code and the flag settings are "
            "run in full, because together they are the controller state. Each code also "
            f"runs every one of the {len(points)} points of vout level, lead and P segment "
            "at least once. Those three only set vout at the first sample, which the run-in "
            f"moves by up to {1e3 * reach:.1f} mV at {corner}, against levels "
            f"{1e3 * (levels[1] - levels[0]):.1f} mV apart. Every code is therefore started "
            "from every decision region and at many distances from each trip. The "
            "full product of the flags with these points would take "
            f"{len(settings) * len(points) // per_code} times as long, so the points are "
            "paired with the flag settings at an offset that moves by a stride with the "
            "code. The stride is the smallest with which every flag setting meets every "
            f"vout level and every lead and P segment state over the codes ({stride_text}).")
        + records.heading("3. Results")
        + records.paragraph(
            "A start whose vout is above the lo trip with no switch conducting, register "
            f"or P segment, as its late window opens at {START_RUN_NS - LATE_NS:g} ns is "
            f"counted as falling and is run again to {LONG_RUN_NS:g} ns. At a light load "
            "vout can take several hundred ns to fall at the load current alone from the "
            "overshoot of a high starting code, and while it falls every capture sees hi "
            "and counts as a fast move although the code stays at 0. The test also takes "
            "starts in the falling half of a steady orbit at a light load, which the "
            "longer run only measures later. The orbit figures are taken from the last "
            f"{LATE_NS:g} ns of the longer run for a falling start and of the "
            f"{START_RUN_NS:g} ns run for the others. The table below gives, at each corner "
            f"and load, the largest late peak to peak of the {START_RUN_NS:g} ns runs, the "
            "number of falling starts, the largest orbit peak to peak and the fast moves of "
            "the start that gave it, the number of starts with a fast move in the orbit "
            "window, the number whose orbit peak to peak is above the steady-ripple limit "
            f"of the load ({series([f'{1e3 * limits[n]:g} mV at {n} mA' for n in loads])}) "
            f"and the number still above the hi trip with no switch conducting at "
            f"{LONG_RUN_NS - LATE_NS:g} ns.")
        + records.table("starts", ("Corner", "Load (mA)", "Starts",
                                   f"Late p-p at {START_RUN_NS:g} ns (mV)", "Falling",
                                   "Orbit p-p (mV)", "Fast moves", "Starts with fast moves",
                                   "Above the limit", "Still falling"), start_body)
        + records.paragraph(
            f"The next table gives the start with the largest late peak to peak at "
            f"{START_RUN_NS:g} ns and, where it is another start or a falling one, the start "
            "with the largest orbit peak to peak, with the window and its fast moves.")
        + records.table("worst starts", ("Corner", "Load (mA)", "Window", "Late p-p (mV)",
                                         "Fast moves", "Code", "vout (V)", "Lead (1/8)", "P",
                                         "Flags"), worst_body)
        + records.paragraph(
            "The next table gives each load step, worst over its phases, with the phase "
            "that gave each figure.")
        + records.table("load steps", ("Corner", "Step (mA)", "Late p-p (mV)", "Phase",
                                       "Fast moves, late", "Settle (ns)", "Phase",
                                       "Last fast move (ns)", "Phase"), step_body)
        + records.paragraph(f"The last table gives each supply edge at {SUPPLY_LOAD_MA} mA "
                            "in the same way.")
        + records.table("supply steps", ("Corner", "Supply (V)", "Late p-p (mV)", "Phase",
                                         "Fast moves, late", "Settle (ns)", "Phase",
                                         "Last fast move (ns)", "Phase"), supply_body)
        + records.heading("4. Run time")
        + records.paragraph(
            f"The searches took {wall:.0f} s of wall time with {workers} worker "
            f"process{'es' if workers > 1 else ''}, "
            f"the starts {start_wall:.0f} s of it. Their CPU time was {cpu['starts']:.0f} s "
            f"for {len(start_jobs) * per_code} starts, {cpu['steps']:.0f} s for the load "
            f"steps and {cpu['supply']:.0f} s for the supply steps."))
    printed.append(f"wall_s = {wall:.1f}")
    printed.append(f"cpu_s = {sum(cpu.values()):.1f}")
    return text, printed


def document(command, text):
    title = "Loop model from every start and history"
    rule = "=" * len(title)
    return (f".. generated by {command}, do not edit by hand\n\n{rule}\n{title}\n{rule}\n\n"
            + records.paragraph("The record was made with the loop model (doc/loop_model.rst) "
                                "by the following command.")
            + f"::\n\n  {command}\n\n" + text.rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model from every start and history")
    parser.add_argument("--characterisation", action="append", metavar="FILE",
                        help="JSON of one locked corner, once per corner; without it the "
                             "design-time switch table of every corner")
    parser.add_argument("--corner", action="append", choices=KIT_CORNERS,
                        help="design-time corner to run, once per corner; every corner "
                             "without it")
    parser.add_argument("--codes", type=int, nargs="+", help="start codes, all without it")
    parser.add_argument("--loads-ma", type=int, nargs="+", default=list(LOADS_MA))
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--out", help="file for the record instead of doc/records/")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    if args.corner and args.characterisation:
        parser.error("--corner picks design-time corners, a characterisation file has its own")
    if args.codes and not all(0 <= code <= CODES for code in args.codes):
        parser.error(f"--codes must lie in 0 to {CODES}")

    command = "python3 model/histories.py " + shlex.join(sys.argv[1:] if argv is None else argv)
    if args.characterisation:
        sources = [("file", path) for path in records.ordered(args.characterisation)]
    else:
        sources = [("table", corner) for corner in KIT_CORNERS
                   if not args.corner or corner in args.corner]
    loads = tuple(sorted(set(args.loads_ma)))
    codes = tuple(sorted(set(args.codes))) if args.codes else None
    text, printed = search(sources, workers=args.workers, loads=loads, codes=codes,
                           limits=ripple_limits(loads=loads))
    out = Path(args.out) if args.out else RECORD
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(document(command, text))
    for line in printed:
        print(line)
    print(f"record = {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
