# ---------------------------------------------------------------------------
# design_search.py         choice of the loop parameters, rules and taps
# ---------------------------------------------------------------------------

import math
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop import (ALL_CORNERS, KICKBACK_V, KIT_CORNERS, LADDER_UNITS, SIGMA_MEAS_V,  # noqa: E402
                  SIGMA_V, SYNTHETIC, TAP_0, TARGET_V, Design, make_plant, trip)
from scenarios import (load_step, orbit, orbit_after_steps, pwl, wake,  # noqa: E402
                       worst, worst_release, worst_return)
from tables import fmt, rst_table  # noqa: E402


# ---------------------------------------------------------------------------
# Offset margins
# ---------------------------------------------------------------------------
def margin(sigma):
    """Threshold clearance for 3 sigma of the difference of two comparators plus kickback."""
    return 3 * math.sqrt(2) * sigma + KICKBACK_V


def allowed_sigma(clearance):
    return (clearance - KICKBACK_V) / (3 * math.sqrt(2))


MARGIN_V      = margin(SIGMA_V)
MARGIN_MEAS_V = margin(SIGMA_MEAS_V)


# ---------------------------------------------------------------------------
# Choice of P, N_I, taps, M and dV2
# ---------------------------------------------------------------------------
CHOICE_LOADS_MA = tuple(range(1, 17))
WAKE_LOADS_MA   = (1, 2, 16)
WAKE_STARTS_V   = (0.0, 0.3)
ORBIT_LOADS_MA  = (1, 8, 16)


def orbit_envelope(plants, design, loads_ma, names=None):
    figures = {}
    for name, plant in plants.items():
        for load in loads_ma:
            figures[(name, load)] = orbit(plant, design, load * 1e-3, fdr_en=0)

    def envelope(keys):
        subset = {key: figures[key] for key in figures if key[0] in keys}
        return {"ripple_pp": worst(subset, "ripple_pp"),
                "peak_above": worst(subset, "peak_above"),
                "trough_below": worst(subset, "trough_below")}

    return envelope(KIT_CORNERS), envelope(ALL_CORNERS)


def hi_tap(peak_above):
    return max(n for n in range(1, TAP_0) if trip(n) - TARGET_V >= peak_above + MARGIN_V)


def lo1_tap(trough_below):
    return min(n for n in range(TAP_0 + 1, LADDER_UNITS + 1)
               if TARGET_V - trip(n) >= trough_below + MARGIN_V)


def choose(rows, out=print):
    kit = {name: make_plant(name, rows) for name in KIT_CORNERS}
    every = dict(kit, **{name: make_plant(name, rows) for name in SYNTHETIC})

    # P and N_I from the orbit without fast moves
    scores = {}
    for p_units in (1, 2):
        for n_i in (1, 2, 3, 4):
            design = replace(Design(), p_units=p_units, n_i=n_i)
            kit_envelope, wide_envelope = orbit_envelope(every, design, CHOICE_LOADS_MA)
            scores[(p_units, n_i)] = {"kit": kit_envelope["ripple_pp"][1],
                                      "wide": wide_envelope["ripple_pp"][1],
                                      "envelope": kit_envelope, "wide_envelope": wide_envelope}
            out(f"p{p_units}_ni{n_i}.ripple_pp_kit_mv = {1e3 * scores[(p_units, n_i)]['kit']:.1f}")
            out(f"p{p_units}_ni{n_i}.ripple_pp_wide_mv = {1e3 * scores[(p_units, n_i)]['wide']:.1f}")
    p_units, n_i = min(scores, key=lambda key: (scores[key]["kit"], scores[key]["wide"]))
    envelope = scores[(p_units, n_i)]["envelope"]
    out(f"p_units = {p_units}")
    out(f"n_i = {n_i}")

    # hi and lo1 clear the orbit by 3 sqrt(2) sigma plus kickback
    peak, trough = envelope["peak_above"][1], envelope["trough_below"][1]
    tap_hi, tap_1 = hi_tap(peak), lo1_tap(trough)
    wide = scores[(p_units, n_i)]["wide_envelope"]
    out(f"orbit_peak_above_mv = {1e3 * peak:.1f}")
    out(f"orbit_trough_below_mv = {1e3 * trough:.1f}")
    out(f"wide.orbit_peak_above_mv = {1e3 * wide['peak_above'][1]:.1f}")
    out(f"wide.orbit_trough_below_mv = {1e3 * wide['trough_below'][1]:.1f}")
    out(f"tap_hi = {tap_hi}")
    out(f"tap_1 = {tap_1}")

    # M: lowest wake peak with the wake time inside its target
    base = replace(Design(), p_units=p_units, n_i=n_i, tap_hi=tap_hi, tap_1=tap_1,
                   tap_2=tap_1 + 2)
    ramps = {}
    for m in range(1, 9):
        design = replace(base, m=m)
        runs = {(name, load, start): wake(plant, design, load * 1e-3, start, phases=2)
                for name, plant in kit.items() for load in WAKE_LOADS_MA for start in WAKE_STARTS_V}
        ramps[m] = {"time": worst(runs, "wake_time")[1], "peak": worst(runs, "wake_peak")[1]}
        out(f"m{m}.wake_time_ns = {ramps[m]['time']:.0f}")
        out(f"m{m}.wake_peak_v = {ramps[m]['peak']:.4f}")
    fitting = [m for m in ramps if ramps[m]["time"] <= 700.0] or list(ramps)
    m = min(fitting, key=lambda key: (ramps[key]["peak"], key))
    out(f"m = {m}")

    # lo2 at least two units below lo1, lowest worst undershoot
    steps = {}
    for tap_2 in range(tap_1 + 2, tap_1 + 7):
        design = replace(base, m=m, tap_2=tap_2)
        runs = {name: load_step(plant, design, offsets=2) for name, plant in kit.items()}
        steps[tap_2] = worst(runs, "undershoot")[1]
        out(f"tap2_{tap_2}.undershoot_mv = {1e3 * steps[tap_2]:.1f}")
    tap_2 = min(steps, key=lambda key: (round(steps[key], 4), -key))
    out(f"tap_2 = {tap_2}")
    out(f"dv1_mv = {1e3 * (TARGET_V - trip(tap_1)):.1f}")
    out(f"dv2_mv = {1e3 * (TARGET_V - trip(tap_2)):.1f}")
    out(f"hi_above_mv = {1e3 * (trip(tap_hi) - TARGET_V):.1f}")
    return replace(base, m=m, tap_2=tap_2)


# ---------------------------------------------------------------------------
# Rule variants and load sequences
# ---------------------------------------------------------------------------
FIRST_RULES = {"hi_move": "down6", "guard": 1, "quiet": 0, "hi_guard": True, "windup": True}
RULE_VARIANTS = {
    "first rules, -6":     FIRST_RULES,
    "-4":                  dict(FIRST_RULES, hi_move="down4"),
    "-3":                  dict(FIRST_RULES, hi_move="down3"),
    "half":                dict(FIRST_RULES, hi_move="half"),
    "half, at least 3":    dict(FIRST_RULES, hi_move="half_min3"),
    "+ quiet 2":           dict(FIRST_RULES, hi_move="half_min3", quiet=2),
    "+ hi unguarded":      dict(FIRST_RULES, hi_move="half_min3", quiet=2, hi_guard=False),
    "+ guard 2, held":     dict(FIRST_RULES, hi_move="half_min3", quiet=2, hi_guard=False,
                                guard=2, windup=False),
    "+ guard 2 (chosen)":  dict(FIRST_RULES, hi_move="half_min3", quiet=2, hi_guard=False,
                                guard=2),
    "same, N_I = 1":       dict(FIRST_RULES, hi_move="half_min3", quiet=2, hi_guard=False,
                                guard=2, n_i=1),
}
RULE_DWELLS_NS = tuple(2.5 * k for k in range(2, 41)) + (50.0, 85.0, 120.0, 195.0)


def rule_case(job):
    name, fields, corner, rows = job
    design = replace(Design(), **fields)
    plant = make_plant(corner, rows)
    step = load_step(plant, design)
    ripple = max(orbit(plant, design, load * 1e-3)["ripple_pp"] for load in ORBIT_LOADS_MA)
    settled = orbit_after_steps(plant, design, phases=4)
    wakes = {(load, start): wake(plant, design, load * 1e-3, start)
             for load in WAKE_LOADS_MA for start in WAKE_STARTS_V}
    release = worst_release(plant, design, dwells=RULE_DWELLS_NS, phases=4)
    return (name, corner, fmt(step["undershoot"]), fmt(step["overshoot"]),
            fmt(max(ripple, settled["ripple_pp"])), settled["trapped"],
            fmt(worst(wakes, "wake_time")[1], 0, 1.0), f"{worst(wakes, 'wake_peak')[1]:.4f}",
            fmt(release["overshoot"]), f"{release['dwell']:g}")


def rule_table(rows, corners=KIT_CORNERS, workers=1):
    jobs = [(name, fields, corner, rows) for name, fields in RULE_VARIANTS.items()
            for corner in corners]
    if workers > 1:
        from multiprocessing import Pool
        with Pool(workers) as pool:
            body = pool.map(rule_case, jobs)
    else:
        body = [rule_case(job) for job in jobs]
    return ".. table: rules\n\n" + rst_table(
        ("Rules", "Corner", "Undershoot (mV)", "Overshoot (mV)", "Worst ripple (mV)",
         "Runs with fast moves", "Wake time (ns)", "Wake peak (V)",
         "Release after dwell (mV)", "Dwell (ns)"), body)


def dwell_case(job):
    corner, design, fdr_en, rows = job
    plant = make_plant(corner, rows)
    return (corner, fdr_en, worst_release(plant, design, fdr_en),
            worst_return(plant, design, fdr_en))


def dwell_tables(rows, design, corners, workers=1):
    jobs = [(corner, design, fdr_en, rows) for corner in corners for fdr_en in (1, 0)]
    if workers > 1:
        from multiprocessing import Pool
        with Pool(workers) as pool:
            cases = pool.map(dwell_case, jobs)
    else:
        cases = [dwell_case(job) for job in jobs]

    release, back, profiles = [], [], []
    for corner, fdr_en, high, low in cases:
        release.append((corner, fdr_en, fmt(high["overshoot"]), f"{high['dwell']:g}",
                        f"{high['edges'][0][0]:g}", high["fast_moves"]))
        back.append((corner, fdr_en, fmt(low["undershoot"]), f"{low['first']:g}",
                     low["middle"], f"{low['second']:g}", f"{low['edges'][0][0]:g}",
                     low["fast_moves"]))
        profiles.append(f"{corner} fdr_en={fdr_en} overshoot:  Vprof prof 0 {pwl(high['edges'])}")
        profiles.append(f"{corner} fdr_en={fdr_en} undershoot: Vprof prof 0 {pwl(low['edges'])}")
    text = ".. table: dwell release\n\n" + rst_table(
        ("Corner", "fdr_en", "Overshoot (mV)", "Dwell at 16 mA (ns)", "Rise at (ns)",
         "Fast moves"), release)
    text += "\n.. table: dwell return\n\n" + rst_table(
        ("Corner", "fdr_en", "Undershoot (mV)", "Dwell at 16 mA (ns)", "Middle load (mA)",
         "Dwell at middle (ns)", "Rise at (ns)", "Fast moves"), back)
    return text + "\n" + "\n".join(profiles) + "\n"
