#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet_plots.py       transistor and model curves of the datasheet
# ---------------------------------------------------------------------------
"""Write doc/plots/datasheet_step.png and doc/plots/datasheet_wake.png.

The load step is read from the transistor run of the model bench at typ
(step/vout.raw in its run folder). The wake and the 8 mA orbit are run here on
the transistors, with the header and the netlist of that same run folder, and
the loop model runs both sequences from the characterisation in that folder.
"""

import argparse
import os
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
from compare import read_raw  # noqa: E402
import characterised  # noqa: E402
import loop  # noqa: E402
import scenarios  # noqa: E402

WAKE_EN_NS   = 10.0
WAKE_LOAD_MA = 2
ORBIT_AT_NS  = 350.0
ORBIT_MA     = 8
WAKE_STOP_NS = 600.0


# ---------------------------------------------------------------------------
# Transistor wake run
# ---------------------------------------------------------------------------
def wake_deck(env, vdd):
    profile = (f"0 {WAKE_LOAD_MA} {ORBIT_AT_NS:g}n {WAKE_LOAD_MA} "
               f"{ORBIT_AT_NS + 1:g}n {ORBIT_MA}")
    return bench.macro_deck(env, vdd, "datasheet: wake at 2 mA, then 8 mA", WAKE_EN_NS,
                            profile, 0.0, WAKE_STOP_NS, "")


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--run", default="build/signoff/model_typ/spec/model/typ",
                        help="run folder of the model bench at typ")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = Path(args.run).resolve()
    data = characterised.read(run / "characterisation.json", "typ")
    plant = characterised.plant(data)
    design = replace(characterised.design(data), noise_v=0.0)
    env = {"SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice")}
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    out = Path(args.out)

    # load step
    step = read_raw(run / "step" / "vout.raw")
    model = scenarios.sequence(plant, design, [(bench.STEP_AT_NS, 16)], keep=True)["trace"]
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot([t * 1e9 - bench.STEP_AT_NS for t in step["time"]], step["vout"],
              color="tab:blue", lw=1.0, label="transistors, extracted core")
    axis.plot([t - bench.STEP_AT_NS for t in model.times], model.volts,
              color="tab:orange", lw=1.0, ls="--", label="loop model")
    axis.set_xlim(-20, bench.STEP_STOP_NS - bench.STEP_AT_NS)
    axis.axhline(loop.TARGET_V, color="0.6", lw=0.6)
    axis.set_xlabel("time from the 1 to 16 mA step (ns)")
    axis.set_ylabel("vout (V)")
    axis.set_title("Load step, typical", fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "datasheet_step.png", dpi=100)
    plt.close(figure)

    # wake and 8 mA orbit
    folder = run.parent / "datasheet_wake"
    bench.run_deck(folder, "wake", wake_deck(env, data["vdd_v"]))
    wake = read_raw(folder / "vout.raw")
    load = loop.Load.steps(WAKE_LOAD_MA * 1e-3, [(ORBIT_AT_NS, ORBIT_MA * 1e-3)])
    model = loop.simulate(plant, design, load, WAKE_STOP_NS, v_start=0.0, en_start=0,
                          en_edges=(WAKE_EN_NS,))
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), gridspec_kw={"width_ratios": [3, 2]})
    for axis, (start, stop) in zip(axes, ((0, 320), (ORBIT_AT_NS + 150, WAKE_STOP_NS))):
        axis.plot([t * 1e9 for t in wake["time"]], wake["vout"], color="tab:blue", lw=1.0,
                  label="transistors, extracted core")
        axis.plot(model.times, model.volts, color="tab:orange", lw=1.0, ls="--",
                  label="loop model")
        axis.set_xlim(start, stop)
        axis.set_xlabel("time (ns)")
    axes[0].set_ylim(0.0, 1.0)
    axes[0].axhline(0.95, color="0.3", lw=0.6)
    axes[0].set_title("Wake at 2 mA, en at 10 ns", fontsize=9)
    axes[1].set_ylim(0.86, 0.94)
    axes[1].set_title("Orbit at 8 mA", fontsize=9)
    axes[0].set_ylabel("vout (V)")
    axes[0].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "datasheet_wake.png", dpi=100)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
