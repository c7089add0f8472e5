#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# records.py               long sweeps of the characterised loop model
# ---------------------------------------------------------------------------

import argparse
import bisect
import hashlib
import random
import shlex
import statistics
import sys
import textwrap
import time
from dataclasses import replace
from functools import lru_cache
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterised  # noqa: E402
from loop import BAND_V, KIT_CORNERS, ROOT, TARGET_V, Design, Load, Supply, simulate  # noqa: E402
from scenarios import BENCH_LATCH_LO, CLOCK_PHASE_NS, load_step, orbit, supply_step  # noqa: E402
from tables import fmt, rst_table  # noqa: E402

RECORDS = ROOT / "doc" / "records"

# limit cycles
CYCLE_LOADS_MA = tuple(range(1, 17))
DRAWS          = 20

# load steps
STEP_BASE_MA   = 1
STEP_LEVELS_MA = (2, 4, 8, 12, 16)
STEP_EDGES_NS  = (1.0, 5.0, 20.0)
STEP_PHASES    = 8

# input step
SUPPLY_LOADS_MA = (2, 16)
SUPPLY_STEP_V   = 0.1
SUPPLY_EDGE_NS  = 1.0

# rows of the specification, from the transistor benches' decks
REGULATION_DECK     = ROOT / "benches" / "regulation.sp"
REGULATION_START_V  = 0.0
REGULATION_EN_NS    = 10.0
REGULATION_STOP_NS  = 1590.0
REGULATION_LOAD_MA  = ((0, 2), (350, 2), (351, 1), (510, 1), (511, 8), (670, 8), (671, 16),
                       (870, 16), (871, 1), (1130, 1), (1131, 16))
# supply steps: 100 mV down first at a corner above 1.25 V, then 100 mV up
REGULATION_SUPPLY   = ((0, "vdd"), (1331, "vdd"), (1332, "low"), (1391, "low"), (1392, "high"))
SUPPLY_STEP_V       = 0.1
SUPPLY_DOWN_ABOVE_V = 1.25
REGULATION_MEASURES = {
    "wake_peak_v": ("max", 10, 350),
    "mean_2ma":    ("avg", 250, 350),
    "mean_8ma":    ("avg", 570, 670),
    "mean_16ma":   ("avg", 770, 870),
    "pp_1ma_a":    ("pp",  410, 510),
    "pp_1ma_b":    ("pp",  1030, 1130),
    "pp_8ma":      ("pp",  570, 670),
    "pp_16ma_a":   ("pp",  770, 870),
    "pp_16ma_b":   ("pp",  1230, 1330),
    "pp_16ma_c":   ("pp",  1490, 1590),
}
WAKE_WINDOW_NS      = (10, 350)
FAST_WINDOWS_NS     = {"1ma_a": (410, 510), "1ma_b": (1030, 1130), "8ma": (570, 670),
                       "16ma_a": (770, 870), "16ma_b": (1230, 1330), "16ma_c": (1490, 1590)}

LOADSTEP_DECK       = ROOT / "benches" / "loadstep.sp"
LOADSTEP_START_V    = 0.9
LOADSTEP_EN_NS      = 5.0
LOADSTEP_FDR_OFF_NS = 619.9
LOADSTEP_STOP_NS    = 860.0
LOADSTEP_LOAD_MA    = (
    (0, 1), (60, 1), (61, 16), (80, 16), (81, 1), (160, 1), (161, 16), (187.5, 16),
    (188.5, 1), (260, 1), (261, 16), (360, 16), (361, 1), (377.5, 1), (378.5, 16), (460, 16),
    (461, 1), (487.5, 1), (488.5, 16), (620, 16), (621, 1), (740, 1), (741, 16))
LOADSTEP_MEASURES   = {
    "low_a":      ("min", 60,    80),
    "high_a":     ("max", 80,    160),
    "low_b":      ("min", 160,   187.5),
    "high_b":     ("max", 187.5, 260),
    "low_c":      ("min", 260,   360),
    "high_c":     ("max", 360,   377.5),
    "low_d":      ("min", 377.5, 460),
    "high_e":     ("max", 460,   487.5),
    "low_e":      ("min", 487.5, 620),
    "high_plain": ("max", 620,   740),
    "low_plain":  ("min", 740,   860),
}
UNDERSHOOT_FROM     = ("low_a", "low_b", "low_c", "low_d", "low_e")
OVERSHOOT_FROM      = ("high_a", "high_b", "high_c", "high_e")

# figure, case, unit and format, in the order of the specification
ROW_FIGURES = (
    ("regulation.dc_error_2ma_mv",         "DC error at 2 mA",           "mV",    "{:.1f}"),
    ("regulation.dc_error_8ma_mv",         "DC error at 8 mA",           "mV",    "{:.1f}"),
    ("regulation.dc_error_16ma_mv",        "DC error at 16 mA",          "mV",    "{:.1f}"),
    ("regulation.ripple_1ma_mv",           "ripple p-p at 1 mA",         "mV",    "{:.1f}"),
    ("regulation.ripple_8ma_mv",           "ripple p-p at 8 mA",         "mV",    "{:.1f}"),
    ("regulation.ripple_16ma_mv",          "ripple p-p at 16 mA",        "mV",    "{:.1f}"),
    ("regulation.ripple_worst_mv",         "worst of the three ripples", "mV",    "{:.1f}"),
    ("regulation.fast_shifts",             "fast shifts in the windows", "count", "{:d}"),
    ("loadstep.undershoot_mv",             "undershoot, 1 to 16 mA",     "mV",    "{:.1f}"),
    ("loadstep.overshoot_mv",              "overshoot, 16 to 1 mA",      "mV",    "{:.1f}"),
    ("loadstep.undershoot_without_fdr_mv", "undershoot, fdr_en low",     "mV",    "{:.1f}"),
    ("loadstep.overshoot_without_fdr_mv",  "overshoot, fdr_en low",      "mV",    "{:.1f}"),
    ("regulation.wake_time_ns",            "wake time at 2 mA",          "ns",    "{:.1f}"),
    ("regulation.wake_peak_v",             "wake peak at 2 mA",          "V",     "{:.4f}"),
)

# The offsets of a draw come from a stream named by the corner and the draw,
# and the noise from NOISE_SEED, offset by the draw and the load in the limit
# cycles, so a record does not depend on the number of workers.
NOISE_SEED = 1


# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------
# hi and lo1 taps in place of the design's, for a record of another ladder
TAPS = None


@lru_cache(maxsize=None)
def corner_model(path):
    data = characterised.read(path)
    design = characterised.design(data)
    if TAPS is not None:
        design = replace(design, tap_hi=TAPS[0], tap_1=TAPS[1])
    return data, characterised.plant(data), design


def offsets(design, sigma, corner, draw):
    """design with N(0, sigma) added to each comparator's offset, for one draw."""
    stream = random.Random(f"{corner}:{draw}")
    return replace(design,
                   offset_hi=design.offset_hi + stream.gauss(0.0, sigma),
                   offset_lo=design.offset_lo + stream.gauss(0.0, sigma),
                   offset_lo1=design.offset_lo1 + stream.gauss(0.0, sigma),
                   offset_lo2=design.offset_lo2 + stream.gauss(0.0, sigma))


def describe(paths):
    """Rows of the characterisation files, in corner order."""
    body = []
    for path in paths:
        data = corner_model(path)[0]
        digest = hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]
        body.append((data["corner"], f"``{path}``", data["source"].get("bench", "not named"),
                     digest))
    return body


def ordered(paths):
    corners = {}
    for path in paths:
        corner = corner_model(path)[0]["corner"]
        if corner in corners:
            raise SystemExit(f"records: {corners[corner]} and {path} are both for {corner}")
        corners[corner] = path
    return [corners[corner] for corner in KIT_CORNERS if corner in corners]


# ---------------------------------------------------------------------------
# Cases, one a job
# ---------------------------------------------------------------------------
def cycle_case(job):
    path, draw, loads = job
    start = time.process_time()
    data, plant, design = corner_model(path)
    drawn = offsets(design, data["offset_sigma_v"], data["corner"], draw)
    figures = {}
    for load in loads:
        figures[load] = orbit(plant, drawn, load * 1e-3, seed=NOISE_SEED + 1000 * draw + load)
    return data["corner"], draw, figures, time.process_time() - start


def step_case(job):
    path, fdr_en, level, edge, phases = job
    start = time.process_time()
    data, plant, design = corner_model(path)
    figures = load_step(plant, design, fdr_en, low=STEP_BASE_MA * 1e-3, high=level * 1e-3,
                        offsets=phases, edge=edge, spacing=CLOCK_PHASE_NS, seed=NOISE_SEED)
    return data["corner"], (fdr_en, level, edge), figures, time.process_time() - start


def supply_case(job):
    path, load, phases = job
    start = time.process_time()
    data, plant, design = corner_model(path)
    vdd = data["vdd_v"]
    low, high = vdd - SUPPLY_STEP_V / 2, vdd + SUPPLY_STEP_V / 2
    figures = supply_step(plant, design, load * 1e-3, low, high, edge=SUPPLY_EDGE_NS,
                          phases=phases, seed=NOISE_SEED)
    figures["supply"] = (low, high)
    return data["corner"], load, figures, time.process_time() - start


def profile(points_ma):
    return Load([(t, ma * 1e-3) for t, ma in points_ma])


def regulation_supply(vdd):
    low = vdd - SUPPLY_STEP_V if vdd > SUPPLY_DOWN_ABOVE_V else vdd
    level = {"vdd": vdd, "low": low, "high": low + SUPPLY_STEP_V}
    return Supply([(t, level[name]) for t, name in REGULATION_SUPPLY])


def regulation_run(plant, design):
    return simulate(plant, design, profile(REGULATION_LOAD_MA), REGULATION_STOP_NS,
                    v_start=REGULATION_START_V, en_start=0, en_edges=(REGULATION_EN_NS,),
                    supply=regulation_supply(plant.vdd), latch_lo=BENCH_LATCH_LO)


def loadstep_run(plant, design):
    return simulate(plant, design, profile(LOADSTEP_LOAD_MA), LOADSTEP_STOP_NS,
                    v_start=LOADSTEP_START_V, en_start=0, en_edges=(LOADSTEP_EN_NS,),
                    fdr_edges=(LOADSTEP_FDR_OFF_NS,), latch_lo=BENCH_LATCH_LO)


def row_case(job):
    path, bench = job
    start = time.process_time()
    data, plant, design = corner_model(path)
    quiet = replace(design, noise_v=0.0)
    if bench == "regulation":
        figures = regulation_figures(regulation_run(plant, quiet))
    else:
        figures = loadstep_figures(loadstep_run(plant, quiet))
    return data["corner"], bench, figures, time.process_time() - start


def run(case, jobs, workers):
    if workers > 1:
        from multiprocessing import Pool
        with Pool(workers) as pool:
            return pool.map(case, jobs, chunksize=1)
    return [case(job) for job in jobs]


def cpu_by_corner(results):
    seconds = {}
    for corner, _, _, cpu in results:
        seconds[corner] = seconds.get(corner, 0.0) + cpu
    return seconds


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
def heading(title):
    return f"{title}\n{'=' * len(title)}\n\n"


def paragraph(text):
    return textwrap.fill(text, 79) + "\n\n"


def table(title, header, body):
    return f".. table: {title}\n\n" + rst_table(header, body) + "\n"


# ---------------------------------------------------------------------------
# Bench measures on a model trace
# ---------------------------------------------------------------------------
def interpolate(times, volts, t):
    k = bisect.bisect_left(times, t)
    if k < len(times) and times[k] == t:
        return volts[k]
    if k == 0 or k == len(times):
        raise ValueError(f"{t} ns is outside the trace")
    (t0, v0), (t1, v1) = (times[k - 1], volts[k - 1]), (times[k], volts[k])
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def clipped(trace, start, stop):
    """Points of vout from start to stop, the two ends interpolated."""
    times, volts = trace.times, trace.volts
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"window {start} to {stop} ns is outside the trace")
    first, last = bisect.bisect_right(times, start), bisect.bisect_left(times, stop)
    return ([(start, interpolate(times, volts, start))] + list(zip(times[first:last],
                                                                    volts[first:last]))
            + [(stop, interpolate(times, volts, stop))])


def measure(trace, kind, start, stop):
    pairs = clipped(trace, start, stop)
    values = [v for _, v in pairs]
    if kind == "min":
        return min(values)
    if kind == "max":
        return max(values)
    if kind == "pp":
        return max(values) - min(values)
    if kind == "avg":
        area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]))
        return area / (stop - start)
    raise ValueError(f"unknown measure {kind}")


def last_band_crossing(trace, start, stop, target=TARGET_V, band=BAND_V):
    """Last time in the window at which |vout - target| crosses band."""
    last = None
    pairs = clipped(trace, start, stop)
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        for level in (target - band, target + band):
            if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
                at = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
                last = at if last is None else max(last, at)
    if last is None:
        raise ValueError(f"vout never crosses {target} V ± {1e3 * band:g} mV "
                         f"from {start} to {stop} ns")
    return last


def fast_shifts(trace, start, stop):
    """Captures whose latched sample had hi, lo1 or lo2, as the bench's probe counts them.

    The sample at t_k is held through the low phase of clk_g and captured at
    t_k + 2.5 ns, so a window holds the samples from its start to one period
    before its end.
    """
    return sum(1 for t, _, hi, _, lo1, lo2 in trace.cycles
               if start <= t < stop and (hi or lo1 or lo2))


def regulation_figures(trace):
    named = {name: measure(trace, *how) for name, how in REGULATION_MEASURES.items()}
    figures = {"wake_time_ns": last_band_crossing(trace, *WAKE_WINDOW_NS) - REGULATION_EN_NS,
               "wake_peak_v": named["wake_peak_v"]}
    for load in ("2ma", "8ma", "16ma"):
        figures[f"dc_error_{load}_mv"] = 1e3 * (named[f"mean_{load}"] - TARGET_V)
    for load in ("1ma", "8ma", "16ma"):
        figures[f"ripple_{load}_mv"] = 1e3 * max(value for name, value in named.items()
                                                 if name == f"pp_{load}"
                                                 or name.startswith(f"pp_{load}_"))
    figures["ripple_worst_mv"] = max(figures[f"ripple_{load}_mv"]
                                     for load in ("1ma", "8ma", "16ma"))
    figures["fast_shifts"] = sum(fast_shifts(trace, *window)
                                 for window in FAST_WINDOWS_NS.values())
    return figures


def loadstep_figures(trace):
    named = {name: measure(trace, *how) for name, how in LOADSTEP_MEASURES.items()}
    return {
        "undershoot_mv": 1e3 * (TARGET_V - min(named[name] for name in UNDERSHOOT_FROM)),
        "overshoot_mv": 1e3 * (max(named[name] for name in OVERSHOOT_FROM) - TARGET_V),
        "undershoot_without_fdr_mv": 1e3 * (TARGET_V - named["low_plain"]),
        "overshoot_without_fdr_mv": 1e3 * (named["high_plain"] - TARGET_V),
    }


def signed_worst(values):
    return max(values, key=abs)


def limit_cycles(paths, workers=1, draws=DRAWS, loads=CYCLE_LOADS_MA):
    jobs = [(path, draw, loads) for path in paths for draw in range(draws)]
    results = run(cycle_case, jobs, workers)
    by_corner = {}
    for corner, draw, figures, _ in results:
        by_corner.setdefault(corner, {})[draw] = figures

    body, summary, printed = [], [], []
    for corner, runs in by_corner.items():
        worst_ripple = (-1.0, None)
        for load in loads:
            ripples = [runs[d][load]["ripple_pp"] for d in runs]
            periods = [runs[d][load]["period"] for d in runs]
            errors = [runs[d][load]["mean_error"] for d in runs]
            moves = [runs[d][load]["fast_moves"] for d in runs]
            body.append((corner, load, fmt(max(ripples)), fmt(statistics.median(ripples)),
                         fmt(max(periods), 1, 1.0), fmt(statistics.median(periods), 1, 1.0),
                         fmt(signed_worst(errors)), fmt(statistics.median(errors)),
                         max(moves), f"{statistics.median(moves):g}"))
            if max(ripples) > worst_ripple[0]:
                worst_ripple = (max(ripples), load)
        every = [runs[d][load] for d in runs for load in loads]
        trapped = sum(1 for d in runs if any(runs[d][load]["fast_moves"] for load in loads))
        summary.append((corner, fmt(worst_ripple[0]), worst_ripple[1],
                        fmt(max(f["period"] for f in every), 1, 1.0),
                        fmt(signed_worst([f["mean_error"] for f in every])),
                        max(f["fast_moves"] for f in every), f"{trapped} of {len(runs)}"))
        printed += [f"{corner}.ripple_pp_worst_mv = {1e3 * worst_ripple[0]:.4g}",
                    f"{corner}.mean_error_worst_mv = "
                    f"{1e3 * signed_worst([f['mean_error'] for f in every]):.4g}",
                    f"{corner}.fast_moves_worst = {max(f['fast_moves'] for f in every)}",
                    f"{corner}.draws_with_fast_moves = {trapped}"]

    text = (
        heading("1. Method")
        + paragraph(
            f"The orbit of every corner was run at every load from {loads[0]} to {loads[-1]} "
            f"mA in 1 mA steps for {draws} draws of comparator offset. Each draw adds an "
            "offset from N(0, offset_sigma_v) to the trip error of each of the four "
            "comparators, and every decision sees vout plus the noise_v of the corner. The "
            "figures of one run are those of section 1.4 of doc/loop_model.rst, worst of the "
            "two starting codes, with fdr_en high. The orbit period is the mean time between "
            "the samples at which lo rises, so a lo decision that the noise flips for one "
            "sample counts as an orbit of its own.")
        + heading("2. Results")
        + paragraph("The table below gives the worst figures of each corner over every load "
                    "and draw.")
        + table("limit cycles, worst",
                ("Corner", "Worst ripple p-p (mV)", "At load (mA)", "Longest period (ns)",
                 "Largest mean error (mV)", "Most fast moves", "Draws with fast moves"),
                summary)
        + paragraph("The next table gives each load, worst and median over the draws.")
        + table("limit cycles",
                ("Corner", "Load (mA)", "Ripple p-p, worst (mV)", "Ripple p-p, median (mV)",
                 "Period, longest (ns)", "Period, median (ns)", "Mean error, largest (mV)",
                 "Mean error, median (mV)", "Fast moves, most", "Fast moves, median"), body))
    return text, printed, cpu_by_corner(results)


def load_steps(paths, workers=1, levels=STEP_LEVELS_MA, edges=STEP_EDGES_NS,
               phases=STEP_PHASES):
    jobs = [(path, fdr_en, level, edge, phases) for path in paths for fdr_en in (1, 0)
            for level in levels for edge in edges]
    results = run(step_case, jobs, workers)
    cases = {}
    for corner, key, figures, _ in results:
        cases.setdefault(corner, {})[key] = figures

    summary, body, printed = [], [], []
    for corner, runs in cases.items():
        for fdr_en in (1, 0):
            mine = {key: f for key, f in runs.items() if key[0] == fdr_en}
            under = max(mine, key=lambda key: mine[key]["undershoot"])
            over = max(mine, key=lambda key: mine[key]["overshoot"])
            summary.append((corner, fdr_en, fmt(mine[under]["undershoot"]),
                            f"{under[1]} mA, {under[2]:g} ns",
                            fmt(mine[over]["overshoot"]), f"{over[1]} mA, {over[2]:g} ns"))
            printed += [f"{corner}.fdr{fdr_en}.undershoot_mv = {1e3 * mine[under]['undershoot']:.4g}",
                        f"{corner}.fdr{fdr_en}.overshoot_mv = {1e3 * mine[over]['overshoot']:.4g}"]
        for level in levels:
            for edge in edges:
                with_fdr, without = runs[(1, level, edge)], runs[(0, level, edge)]
                body.append((corner, level, f"{edge:g}", fmt(with_fdr["undershoot"]),
                             fmt(with_fdr["overshoot"]), fmt(without["undershoot"]),
                             fmt(without["overshoot"])))

    text = (
        heading("1. Method")
        + paragraph(
            f"The load steps from {STEP_BASE_MA} mA to each level and back after 1 µs, with "
            f"the edge times below, at {phases} times {CLOCK_PHASE_NS:g} ns apart, so that "
            "the edge falls at every eighth of the clock period. The comparators carry the "
            "trip errors and noise_v of the corner, with no drawn offset. The undershoot is "
            "taken from the rising edge to the falling one and the overshoot after the "
            "falling edge, each the worst over the phases, with the 3- and 6-switch moves "
            "enabled (fdr_en 1) and disabled (fdr_en 0).")
        + heading("2. Results")
        + paragraph("The table below gives the worst of each corner over every level and "
                    "edge time.")
        + table("load steps, worst",
                ("Corner", "fdr_en", "Undershoot (mV)", "At", "Overshoot (mV)", "At"), summary)
        + paragraph("The next table gives every level and edge time.")
        + table("load steps",
                ("Corner", "Step to (mA)", "Edge (ns)", "Undershoot (mV)", "Overshoot (mV)",
                 "Undershoot, fdr_en 0 (mV)", "Overshoot, fdr_en 0 (mV)"), body))
    return text, printed, cpu_by_corner(results)


def input_step(paths, workers=1, loads=SUPPLY_LOADS_MA, phases=STEP_PHASES):
    jobs = [(path, load, phases) for path in paths for load in loads]
    results = run(supply_case, jobs, workers)
    body, printed = [], []
    for corner, load, figures, _ in results:
        low, high = figures["supply"]
        body.append((corner, load, f"{low:.3f} to {high:.3f}", fmt(figures["orbit_peak"]),
                     fmt(figures["up_peak"]), fmt(figures["up_recovery"], 0, 1.0),
                     fmt(figures["down_peak"]), fmt(figures["down_recovery"], 0, 1.0)))
        for name in ("up", "down"):
            printed += [f"{corner}.{load}ma.{name}_peak_mv = {1e3 * figures[f'{name}_peak']:.4g}",
                        f"{corner}.{load}ma.{name}_recovery_ns = "
                        f"{figures[f'{name}_recovery']:.4g}"]

    text = (
        heading("1. Method")
        + paragraph(
            f"The supply of the plant steps by {1e3 * SUPPLY_STEP_V:.0f} mV in "
            f"{SUPPLY_EDGE_NS:g} ns, up from {1e3 * SUPPLY_STEP_V / 2:.0f} mV below the vdd_v "
            "of the corner to as far above it, and down again after 1 µs, with vin drooping "
            "through R_in. The step is centred on vdd_v so that vin stays on the grid of the "
            f"switch table. Each case is run at {phases} times {CLOCK_PHASE_NS:g} ns apart "
            "with fdr_en high, and the comparators carry the trip errors and noise_v of the "
            "corner. The peak is the largest deviation of vout from 0.9 V, signed, until the "
            "next edge. The recovery is the time from the edge after which vout stays within "
            "0.9 V ± 25 mV, 0 if it never leaves. The orbit column gives the largest "
            "deviation over the 500 ns before the first edge, for comparison.")
        + heading("2. Results")
        + paragraph("The table below gives the worst case over the phases.")
        + table("input step",
                ("Corner", "Load (mA)", "Supply (V)", "Orbit peak (mV)", "Up, peak (mV)",
                 "Up, recovery (ns)", "Down, peak (mV)", "Down, recovery (ns)"), body))
    return text, printed, cpu_by_corner(results)


def rows(paths, workers=1):
    jobs = [(path, bench) for path in paths for bench in ("regulation", "loadstep")]
    results = run(row_case, jobs, workers)
    figures, corners = {}, []
    for corner, bench, found, _ in results:
        if corner not in corners:
            corners.append(corner)
        for name, value in found.items():
            figures[(corner, f"{bench}.{name}")] = value

    body, printed = [], []
    for name, case, unit, form in ROW_FIGURES:
        body.append((f"``{name}``", case, unit)
                    + tuple(form.format(figures[(corner, name)]) for corner in corners))
    for corner in corners:
        printed += [f"{corner}.{name} = {figures[(corner, name)]:.4g}"
                    for name, _, _, _ in ROW_FIGURES]

    load = ", ".join(f"{ma} mA to {t} ns" for (t, ma) in REGULATION_LOAD_MA[1::2])
    windows = [f"{a} to {b} ns at {name[5:-2]} mA"
               for name, (_, a, b) in REGULATION_MEASURES.items() if name.startswith("mean_")]
    windows = ", ".join(windows[:-1]) + " and " + windows[-1]
    ripples = ", ".join(f"{a} to {b} ns" for name, (_, a, b) in REGULATION_MEASURES.items()
                        if name.startswith("pp_"))
    step_at = REGULATION_SUPPLY[-1][0] - 1
    first, last = LOADSTEP_MEASURES["low_a"][1], LOADSTEP_MEASURES["low_plain"][2]
    text = (
        heading("1. Method")
        + paragraph(
            "The loop model ran the two transistor benches' own sequences once at every "
            "corner, with the plant and design of the corner's characterisation file. The "
            "comparators carry the file's trip errors and nothing else, because the noise "
            "term is off and no offset is drawn. Every figure is measured on the model's vout "
            "as the bench's .meas line measures it, over the same window, and is named as the "
            "bench names it.")
        + paragraph(
            f"The regulation sequence (benches/regulation.sp) starts with vout at 0 V and en "
            f"rising at {REGULATION_EN_NS:g} ns, at a load of {load} and 16 mA to the end at "
            f"{REGULATION_STOP_NS:g} ns, with 1 ns edges. The supply steps 100 mV up at "
            f"{step_at:g} ns, after a step 100 mV down at a corner above "
            f"{SUPPLY_DOWN_ABOVE_V:g} V. The load falls linearly to zero "
            "below 0.3 V, as the bench's B source does. The DC errors are the time mean of "
            f"vout minus 0.9 V over the bench's windows ({windows}), and each ripple is "
            f"the largest peak to peak over that load's windows ({ripples}). The wake time "
            "runs from en to the last time in 10 to "
            "350 ns at which vout crosses 0.9 V ± 25 mV, and the wake peak is the largest "
            "vout in that span. The fast shifts are counted as the bench's probe counts them, "
            "as the captures in the ripple windows whose sample had hi, lo1 or lo2 "
            "high. A lo1 that is not armed and a lo2 held by the guard therefore count, "
            "although the code then moves by one switch or not at all.")
        + paragraph(
            f"The load-step sequence (benches/loadstep.sp) starts with vout precharged at "
            f"0.9 V and en rising at {LOADSTEP_EN_NS:g} ns, and runs the 1 and 16 mA steps of "
            f"the bench's Vprof to {LOADSTEP_STOP_NS:g} ns. fdr_en falls at "
            f"{LOADSTEP_FDR_OFF_NS:g} ns, so the last release and rise are taken without the "
            "fast moves. The undershoot and overshoot are the extremes of vout in the "
            f"bench's windows between the edges, from {first:g} ns to the fdr_en edge with "
            f"fdr_en high and from there to {last:g} ns with it low.")
        + heading("2. Results")
        + paragraph("The table below gives the model's figure for each row of the "
                    "specification at each corner, beside which the datasheet places the "
                    "transistor figure of the same name.")
        + table("rows", ("Figure", "Case", "Unit") + tuple(corners), body))
    return text, printed, cpu_by_corner(results)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
TITLES = {
    "limit-cycles": ("limit_cycles.rst", "Limit cycles of the characterised loop", limit_cycles),
    "load-steps":   ("load_steps.rst", "Load steps of the characterised loop", load_steps),
    "input-step":   ("input_step.rst", "Input supply step of the characterised loop", input_step),
    "rows":         ("rows.rst", "Specification rows from the characterised loop", rows),
}


def document(title, command, paths, text):
    rule = "=" * len(title)
    return (f".. generated by {command}, do not edit by hand\n\n{rule}\n{title}\n{rule}\n\n"
            + paragraph("The record was made with the loop model (doc/loop_model.rst) from "
                        "the characterisation files listed below, by the following command.")
            + f"::\n\n  {command}\n\n"
            + table("characterisation", ("Corner", "File", "Bench", "SHA-256, first 12"),
                    describe(paths))
            + text.rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="records of the characterised loop model")
    parser.add_argument("record", choices=tuple(TITLES))
    parser.add_argument("--characterisation", action="append", required=True, metavar="FILE",
                        help="JSON of one locked corner, once per corner")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--taps", type=int, nargs=2, metavar=("HI", "LO1"),
                        help="hi and lo1 tap units in place of the design's")
    parser.add_argument("--out", help="file for the record instead of doc/records/")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")

    if args.taps is not None:
        global TAPS
        Design(tap_hi=args.taps[0], tap_1=args.taps[1])
        TAPS = tuple(args.taps)

    command = "python3 model/records.py " + shlex.join(sys.argv[1:] if argv is None else argv)
    paths = ordered(args.characterisation)
    name, title, make = TITLES[args.record]
    wall = time.monotonic()
    text, printed, cpu = make(paths, workers=args.workers)
    out = Path(args.out) if args.out else RECORDS / name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(document(title, command, paths, text))

    for line in printed:
        print(line)
    for corner, seconds in cpu.items():
        print(f"{corner}.cpu_s = {seconds:.1f}")
    print(f"wall_s = {time.monotonic() - wall:.1f}")
    print(f"record = {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
