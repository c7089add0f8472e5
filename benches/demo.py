#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# demo.py                   regulation run at typical, plotted
# ---------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

HEADER = f"""* Maedro regulation at typical
.lib {MODELS}/models/cornerMOSlv.lib mos_tt
.lib {MODELS}/models/cornerRES.lib res_typ
.lib {MODELS}/models/cornerCAP.lib cap_typ
.option method=gear reltol=1e-3
.temp 27
"""

CONTROL = """.control
set num_threads=1
run
wrdata waveform.txt v(vout) v(code)
quit
.endc
"""


# switch code, from the controller outputs
CODE = ("Bcode code 0 V = ("
        + " + ".join(f"v(xdut.on{bit})" for bit in range(24)) + ")/{vdd}\n")


def deck():
    text = (ROOT / "benches/regulation.sp").read_text()
    body = text.split("\n", 1)[1]
    body = body.replace("../spice/", f"{ROOT}/spice/")
    body = body.replace(".include fast_shifts.inc", f".include {ROOT}/benches/fast_shifts.inc")
    body = re.sub(r"(?m)^(\.save .*)$", r"\1 v(code)", body)
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    return HEADER + body + CODE + CONTROL + ".end\n"


def simulate(folder):
    folder.mkdir(parents=True, exist_ok=True)
    init = [f"osdi '{MODELS}/osdi/{name}'" for name in ("psp103.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(["set ng_nomodcheck", *init]) + "\n")
    source = (ROOT / "spice/maedro.spice").read_text()
    if "$ROOT" not in source:
        sys.exit("spice/maedro.spice no longer names the controller library under $ROOT")
    (folder / "run.sp").write_text(deck())
    spice = folder / "spice"
    spice.mkdir(exist_ok=True)
    for path in (ROOT / "spice").glob("*.spice"):
        (spice / path.name).write_text(path.read_text().replace("$ROOT", str(ROOT)))
    run = (folder / "run.sp").read_text().replace(f"{ROOT}/spice/", f"{spice}/")
    (folder / "run.sp").write_text(run)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "d_cosim failed to load" in done.stdout:
        sys.exit(f"ngspice failed, see {folder / 'run.log'}")
    return np.loadtxt(folder / "waveform.txt")


def plot(data, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = data[:, 0] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    top.plot(time, data[:, 1], linewidth=0.6)
    top.axhline(0.9, color="grey", linewidth=0.5)
    top.set_ylabel("vout (V)")
    top.set_title("Regulation at typical: wake at 2 mA, then 1, 8 and 16 mA (schematic)")
    bottom.plot(time, data[:, 3], linewidth=0.6, color="tab:orange")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        for edge in (350, 510, 670):
            axis.axvline(edge, color="grey", linewidth=0.4, linestyle=":")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="doc/plots/regulation_typ.png")
    parser.add_argument("--folder", default="build/demo")
    args = parser.parse_args()
    data = simulate(ROOT / args.folder)
    plot(data, ROOT / args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
