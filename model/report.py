#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# report.py                tables, plots and command line of the loop model
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop import (ALL_CORNERS, HI_MOVES, KIT_CORNERS, ROOT, SIGMA_MEAS_V,  # noqa: E402
                  SIGMA_V, SYNTHETIC, TABLE, TAP_0, TARGET_V, Design, make_plant,
                  read_table, trip)
from scenarios import (SETTLE_NS, ORBIT_NS, SETTLED_PHASES, SETTLED_STEPS_MA,  # noqa: E402
                       STEP_HOLD_NS, glitch, load_step, orbit, orbit_after_steps, wake,
                       worst)
from design_search import (ORBIT_LOADS_MA, WAKE_LOADS_MA, WAKE_STARTS_V,  # noqa: E402
                           allowed_sigma, choose, dwell_tables, margin, rule_table)
from tables import fmt, rst_table  # noqa: E402


# ---------------------------------------------------------------------------
# Report tables and plots
# ---------------------------------------------------------------------------
def report_tables(rows, design, plots=None):
    plants = {name: make_plant(name, rows) for name in ALL_CORNERS}
    sections = []

    def section(title, header, body):
        sections.append(f".. {title}\n\n" + rst_table(header, body))

    body = []
    for name, plant in plants.items():
        body.append((name, f"{1e3 * plant.unit(0.9):.3f}", f"{1e3 * plant.unit(0.875):.3f}",
                     f"{plant.table.delay_on:.3f}", f"{plant.table.delay_off:.3f}",
                     f"{1e9 * plant.c_out:.2f}"))
    section("table: switch", ("Corner", "Unit at 0.9 V (mA)", "Unit at 0.875 V (mA)",
                              "Turn-on (ns)", "Turn-off (ns)", "C_out (nF)"), body)

    body, kept = [], {}
    for name, plant in plants.items():
        for load in ORBIT_LOADS_MA:
            f = orbit(plant, design, load * 1e-3, keep=plots is not None)
            kept[(name, load)] = f.get("trace")
            body.append((name, load, fmt(f["ripple_pp"]), fmt(f["mean_error"]),
                         fmt(f["peak_above"]), fmt(f["trough_below"]), f["fast_moves"]))
    section("table: orbit", ("Corner", "Load (mA)", "Ripple p-p (mV)", "Mean error (mV)",
                             "Peak above (mV)", "Trough below (mV)", "Fast moves"), body)

    body = []
    for name, plant in plants.items():
        f = orbit_after_steps(plant, design)
        body.append((name, fmt(f["ripple_pp"]), f"{f['step'][0]} to {f['step'][1]} mA",
                     f["trapped"], len(SETTLED_STEPS_MA) * SETTLED_PHASES))
    section("table: orbit after steps", ("Corner", "Worst ripple p-p (mV)", "Worst after",
                                         "Runs with fast moves", "Runs"), body)

    body = []
    for name, plant in plants.items():
        if name not in KIT_CORNERS:
            continue
        for load in ORBIT_LOADS_MA:
            f = orbit(plant, design, load * 1e-3, fdr_en=0)
            hi_clear = trip(design.tap_hi) - TARGET_V - f["peak_above"]
            lo1_clear = TARGET_V - trip(design.tap_1) - f["trough_below"]
            body.append((name, load, fmt(f["peak_above"]), fmt(hi_clear),
                         fmt(allowed_sigma(hi_clear), 2), fmt(f["trough_below"]),
                         fmt(lo1_clear), fmt(allowed_sigma(lo1_clear), 2)))
    section("table: margins", ("Corner", "Load (mA)", "Peak above (mV)", "hi clearance (mV)",
                               "Sigma allowed by hi (mV)", "Trough below (mV)",
                               "lo1 clearance (mV)", "Sigma allowed by lo1 (mV)"), body)

    body = []
    for name, plant in plants.items():
        cells = [name]
        for sigma in (SIGMA_V, SIGMA_MEAS_V):
            stressed = replace(design, offset_hi=-margin(sigma), offset_lo1=margin(sigma))
            cells += [orbit(plant, stressed, load * 1e-3)["fast_moves"] for load in ORBIT_LOADS_MA]
        body.append(cells)
    section("table: orbit stress", ("Corner", *(f"{s} mV, {n} mA" for s in (3, round(1e3 * SIGMA_MEAS_V, 2))
                                                for n in ORBIT_LOADS_MA)), body)

    body, wake_traces = [], {}
    for name, plant in plants.items():
        for load in WAKE_LOADS_MA:
            cells = [name, load]
            for start in WAKE_STARTS_V:
                f = wake(plant, design, load * 1e-3, start, keep=plots is not None)
                wake_traces[(name, load, start)] = f.get("trace")
                cells += [fmt(f["wake_time"], 0, 1.0), f"{f['wake_peak']:.4f}"]
            body.append(cells)
    section("table: wake", ("Corner", "Load (mA)", "Time from 0 V (ns)", "Peak from 0 V (V)",
                            "Time from 0.3 V (ns)", "Peak from 0.3 V (V)"), body)

    specified = replace(design, early_exit=False)
    body, specified_traces = [], {}
    for name in KIT_CORNERS + tuple(SYNTHETIC):
        runs = {}
        for load in WAKE_LOADS_MA:
            for start in WAKE_STARTS_V:
                runs[(load, start)] = wake(plants[name], specified, load * 1e-3, start,
                                           keep=plots is not None)
        where = worst(runs, "wake_peak")[0]
        specified_traces[name] = runs[where].get("trace")
        body.append((name, fmt(worst(runs, "wake_time")[1], 0, 1.0),
                     f"{worst(runs, 'wake_peak')[1]:.4f}", f"{where[0]} mA from {where[1]} V"))
    section("table: wake as specified", ("Corner", "Worst time (ns)", "Worst peak (V)",
                                         "Worst peak at"), body)

    body = []
    for name, plant in plants.items():
        runs = {}
        for load in WAKE_LOADS_MA:
            for start in WAKE_STARTS_V:
                runs[(load, start)] = wake(plant, design, load * 1e-3, start, phases=4, fdr_en=0)
        body.append((name, fmt(worst(runs, "wake_time")[1], 0, 1.0),
                     f"{worst(runs, 'wake_peak')[1]:.4f}"))
    section("table: wake without fdr", ("Corner", "Worst time (ns)", "Worst peak (V)"), body)

    body, step_traces = [], {}
    for name, plant in plants.items():
        with_fdr = load_step(plant, design, 1, keep=plots is not None)
        without = load_step(plant, design, 0, keep=plots is not None)
        step_traces[name] = (with_fdr.get("trace"), without.get("trace"))
        body.append((name, fmt(with_fdr["undershoot"]), fmt(with_fdr["overshoot"]),
                     fmt(without["undershoot"]), fmt(without["overshoot"])))
    section("table: step", ("Corner", "Undershoot (mV)", "Overshoot (mV)",
                            "Undershoot without FDR (mV)", "Overshoot without FDR (mV)"), body)

    body = []
    for name, load in (("fast_cold", 1), ("slow_hot", 16), ("wide_fast", 1), ("wide_slow", 16)):
        for fdr in (1, 0):
            f = glitch(plants[name], design, load * 1e-3, fdr)
            body.append((name, load, fdr, f"{f['glitch_peak']:.4f}", f"{f['glitch_min']:.3f}",
                         fmt(f["glitch_recovery"], 0, 1.0)))
    section("table: glitch", ("Corner", "Load (mA)", "fdr_en", "Peak (V)", "Minimum (V)",
                              "Recovery (ns)"), body)

    if plots is not None:
        draw_plots(Path(plots), design, kept, wake_traces, specified_traces, step_traces)
    return "\n".join(sections)


def draw_plots(folder, design, orbits, wakes, specified, steps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    trips = [(trip(design.tap_hi), "hi"), (trip(TAP_0), "lo"), (trip(design.tap_1), "lo1")]

    def window(trace, start, stop, shift=0.0):
        pairs = [(t - shift, x) for t, x in zip(trace.times, trace.volts) if start <= t <= stop]
        return [t for t, _ in pairs], [x for _, x in pairs]

    def thresholds(axis):
        for level, label in trips:
            axis.axhline(level, color="0.6", lw=0.6, ls="--")
            axis.text(axis.get_xlim()[1], level, f" {label}", va="center", fontsize=7)

    # steady orbits
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for key, colour in ((("fast_cold", 1), "tab:red"), (("typ", 8), "tab:green"),
                        (("slow_hot", 16), "tab:blue")):
        trace = orbits[key]
        settled = [(t, x) for t, x in zip(trace.times, trace.volts) if SETTLE_NS + 50.0 <= t]
        centre = min(max(t for t, x in settled if x == max(v for _, v in settled)),
                     SETTLE_NS + ORBIT_NS - 50.0)
        t, x = window(trace, centre - 50.0, centre + 50.0, centre - 50.0)
        axis.plot(t, x, color=colour, lw=1.0, label=f"{key[0]}, {key[1]} mA")
    axis.set_xlim(0, 100)
    thresholds(axis)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("vout (V)")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(folder / "loop_orbit.png", dpi=100)
    plt.close(figure)

    # wake
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    for (trace_pair, label, colour) in (
            (wakes[("fast_cold", 1, 0.0)], "fast_cold, 1 mA, early exit", "tab:red"),
            (specified["fast_cold"], "fast_cold, worst case, as specified", "tab:orange"),
            (wakes[("slow_hot", 16, 0.0)], "slow_hot, 16 mA, early exit", "tab:blue")):
        t_en, trace = trace_pair
        t, x = window(trace, t_en, t_en + 600.0, t_en)
        axis.plot(t, x, color=colour, lw=1.0, label=label)
    axis.set_xlim(0, 600)
    axis.set_ylim(0.0, 1.0)
    axis.axhline(0.95, color="0.3", lw=0.6)
    axis.set_xlabel("time from en rising (ns)")
    axis.set_ylabel("vout (V)")
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(folder / "loop_wake.png", dpi=100)
    plt.close(figure)

    # load step
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), sharey=True)
    for name, colour in (("typ", "tab:green"), ("slow_hot", "tab:blue")):
        for pair, style, label in ((steps[name][0], "-", "FDR"), (steps[name][1], ":", "no FDR")):
            t_up, trace = pair
            for axis, start in zip(axes, (t_up, t_up + STEP_HOLD_NS)):
                t, x = window(trace, start - 10.0, start + 90.0, start)
                axis.plot(t, x, color=colour, ls=style, lw=1.0, label=f"{name}, {label}")
    axes[0].set_title("1 to 16 mA", fontsize=8)
    axes[1].set_title("16 to 1 mA", fontsize=8)
    for axis in axes:
        axis.set_xlim(-10, 90)
        axis.set_xlabel("time from the edge (ns)")
    axes[0].set_ylabel("vout (V)")
    axes[1].legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(folder / "loop_step.png", dpi=100)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
UNITS = {"ripple_pp": ("mv", 1e3), "mean_error": ("mv", 1e3), "peak_above": ("mv", 1e3),
         "trough_below": ("mv", 1e3), "undershoot": ("mv", 1e3), "overshoot": ("mv", 1e3),
         "wake_time": ("ns", 1.0), "wake_peak": ("v", 1.0), "glitch_peak": ("v", 1.0),
         "glitch_min": ("v", 1.0), "glitch_recovery": ("ns", 1.0)}


def show(figures):
    for name, value in figures.items():
        if name not in UNITS and name != "fast_moves":
            continue
        if name == "fast_moves":
            print(f"fast_moves = {value}")
            continue
        unit, factor = UNITS[name]
        print(f"{name}_{unit} = {value * factor:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Maedro loop model")
    parser.add_argument("command", choices=("orbit", "wake", "step", "glitch", "dwell",
                                            "rules", "choose", "report"))
    parser.add_argument("--corner", default="typ", choices=ALL_CORNERS + ("kit",),
                        help="kit runs every kit corner (dwell only)")
    parser.add_argument("--load-ma", type=float, default=8.0)
    parser.add_argument("--start-v", type=float, default=0.0)
    parser.add_argument("--no-fdr", action="store_true")
    parser.add_argument("--as-specified", action="store_true",
                        help="end the wake ramp on lo low with the normal rules")
    parser.add_argument("--p", dest="p_units", type=int)
    parser.add_argument("--n-i", dest="n_i", type=int)
    parser.add_argument("--m", dest="m", type=int)
    parser.add_argument("--tap-hi", dest="tap_hi", type=int)
    parser.add_argument("--tap-1", dest="tap_1", type=int)
    parser.add_argument("--tap-2", dest="tap_2", type=int)
    parser.add_argument("--hi-move", dest="hi_move", choices=HI_MOVES)
    parser.add_argument("--guard", dest="guard", type=int)
    parser.add_argument("--quiet", dest="quiet", type=int)
    parser.add_argument("--hi-guard", dest="hi_guard", type=int, choices=(0, 1),
                        help="1 lets the guard hold rule a as well as rule b")
    parser.add_argument("--windup", dest="windup", type=int, choices=(0, 1),
                        help="1 lets rule d add while a fast up-move's excursion lasts")
    parser.add_argument("--t-capture", dest="t_capture", type=float,
                        help="ns from the sample to the capture edge (1.25 is the clk_g fall)")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--out", help="report, dwell: file for the tables instead of stdout")
    parser.add_argument("--workers", type=int, default=1, help="dwell, rules: processes")
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"),
                        help="report: folder for the PNGs")
    args = parser.parse_args(argv)

    fields = {name: getattr(args, name) for name in
              ("p_units", "n_i", "m", "tap_hi", "tap_1", "tap_2", "hi_move", "guard",
               "quiet", "hi_guard", "windup", "t_capture")
              if getattr(args, name) is not None}
    for name in ("hi_guard", "windup"):
        if name in fields:
            fields[name] = bool(fields[name])
    if args.as_specified:
        fields["early_exit"] = False
    design = replace(Design(), **fields)
    rows = read_table(args.table)
    fdr = 0 if args.no_fdr else 1
    amps = args.load_ma * 1e-3

    if args.command == "choose":
        choose(rows)
        return 0

    if args.command in ("report", "dwell", "rules"):
        if args.command == "report":
            text = report_tables(rows, design, plots=args.plots)
        elif args.command == "rules":
            text = rule_table(rows, workers=args.workers)
        else:
            corners = KIT_CORNERS if args.corner == "kit" else (args.corner,)
            text = dwell_tables(rows, design, corners, args.workers)
        if args.out:
            Path(args.out).write_text(text)
        else:
            sys.stdout.write(text)
        return 0

    if args.corner == "kit":
        parser.error("--corner kit is for dwell only")
    plant = make_plant(args.corner, rows)
    if args.command == "orbit":
        show(orbit(plant, design, amps, fdr))
    elif args.command == "wake":
        show(wake(plant, design, amps, args.start_v, fdr_en=fdr))
    elif args.command == "step":
        show(load_step(plant, design, fdr))
    else:
        show(glitch(plant, design, amps, fdr))
    return 0


if __name__ == "__main__":
    sys.exit(main())
