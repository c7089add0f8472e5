#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# switch_table.py          switch cell characterisation for the loop model
# ---------------------------------------------------------------------------
"""Run the switch cell in ngspice at every corner and write switch_table.csv.

The unit table holds one cell (code 1). The loop model scales it by the code,
which is exact to first order because the cells are separate instances on a
shared vin and vout. Rows at other codes, measured later on the power stage,
can be added under the same columns and take precedence in the model.
"""

import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "model" / "switch_table.csv"
CELL = ROOT / "spice" / "switch_cell.spice"
COMMAND = "python3 model/switch_table.py"

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# name: (mos, vdd, temp, res, cap, cap_carea factor of cornerCAP.lib)
CORNERS = {
    "typ":       ("mos_tt", 1.20,  27, "res_typ", "cap_typ", 1.0),
    "slow_cold": ("mos_ss", 1.08, -40, "res_wcs", "cap_wcs", 1.1),
    "slow_hot":  ("mos_ss", 1.08, 125, "res_wcs", "cap_wcs", 1.1),
    "fast_cold": ("mos_ff", 1.32, -40, "res_bcs", "cap_bcs", 0.9),
    "fast_hot":  ("mos_ff", 1.32, 125, "res_bcs", "cap_bcs", 0.9),
}

VIN_FACTORS = (0.95, 1.00, 1.05)
VOUT_STEP   = 0.01
VOUT_TOP    = 1.0
T_EDGE_NS   = 0.05
T_ON_NS     = 1.0
T_OFF_NS    = 4.0
T_STOP_NS   = 7.0
V_DELAY     = 0.9
F_CAP       = 1.0e6

COLUMNS = ("corner", "quantity", "code", "vin_v", "vout_v", "value")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def pdk_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("switch_table: PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        raise SystemExit(f"switch_table: no SG13G2 models under {models}")
    return models


def spiceinit(models):
    osdi = models / "osdi"
    return (
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        f"osdi '{osdi / 'psp103.osdi'}'\n"
        f"osdi '{osdi / 'r3_cmc.osdi'}'\n"
    )


def deck(corner, models):
    mos, vdd, temp, res, cap, _ = CORNERS[corner]
    lib = models / "models"
    vins = [round(vdd * factor, 4) for factor in VIN_FACTORS]
    sweeps = []
    for index, vin in enumerate(vins):
        sweeps.append(f"alter vvin dc={vin}\n"
                      f"dc vstatic 0 {VOUT_TOP} {VOUT_STEP}\n"
                      f"wrdata dc_{index}.dat i(vstatic)\n")
    t_on, t_off, t_edge = T_ON_NS, T_OFF_NS, T_EDGE_NS
    return f"""switch cell characterisation, corner {corner}
.lib {lib / 'cornerMOSlv.lib'} {mos}
.lib {lib / 'cornerRES.lib'} {res}
.lib {lib / 'cornerCAP.lib'} {cap}
.include {CELL}
.temp {temp}
.options method=gear reltol=1e-4

* static cell, on and en tied to vin
vvin vin 0 {vdd}
vstatic vout_static 0 0.9 ac 1
XSTATIC vin vin vin vout_static 0 switch_cell

* switched cell for the delays and the off-state capacitance
von on 0 pwl(0 0 {t_on}n 0 {t_on + t_edge}n {vdd} {t_off}n {vdd} {t_off + t_edge}n 0)
vswitched vout_switched 0 {V_DELAY} ac 1
XSWITCHED on vin vin vout_switched 0 switch_cell

.control
set wr_singlescale
set wr_vecnames
{''.join(sweeps)}alter vvin dc={vdd}
ac lin 1 {F_CAP} {F_CAP}
wrdata ac.dat imag(i(vstatic)) imag(i(vswitched))
tran 2p {T_STOP_NS}n 0 2p
wrdata tran.dat v(on) i(vswitched)
.endc
.end
"""


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------
def read_columns(path):
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    if not rows:
        raise RuntimeError(f"{path.name} is empty")
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def crossing(times, values, level, rising, after):
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        a, b = values[i - 1], values[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return times[i - 1] + (level - a) / (b - a) * (times[i] - times[i - 1])
    raise RuntimeError(f"no {'rising' if rising else 'falling'} crossing of {level}")


def delays(tran, vdd):
    times = tran["time"]
    drive = tran["v(on)"]
    current = tran["i(vswitched)"]
    settled = max(value for t, value in zip(times, current) if t < T_OFF_NS * 1e-9)
    if settled <= 0:
        raise RuntimeError("switched cell carries no current")
    half = 0.5 * settled
    on_in = crossing(times, drive, vdd / 2, True, 0.0)
    on_out = crossing(times, current, half, True, on_in - 0.5e-9)
    off_in = crossing(times, drive, vdd / 2, False, on_in)
    off_out = crossing(times, current, half, False, off_in - 0.5e-9)
    return (on_out - on_in) * 1e9, (off_out - off_in) * 1e9


def characterise(corner, models, work):
    folder = work / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(models))
    (folder / "cell.cir").write_text(deck(corner, models))
    for stale in folder.glob("*.dat"):
        stale.unlink()
    run = subprocess.run(["ngspice", "-b", "cell.cir"], cwd=folder,
                         capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"{corner}: ngspice exit {run.returncode}, see {folder}/ngspice.log")

    _, vdd, *_ = CORNERS[corner]
    rows = []
    for index, factor in enumerate(VIN_FACTORS):
        vin = round(vdd * factor, 4)
        sweep = read_columns(folder / f"dc_{index}.dat")
        vouts = sweep["v-sweep"]
        expected = int(round(VOUT_TOP / VOUT_STEP)) + 1
        if len(vouts) != expected:
            raise RuntimeError(f"{corner}: {len(vouts)} dc points, expected {expected}")
        for vout, current in zip(vouts, sweep["i(vstatic)"]):
            rows.append((corner, "current_ma", 1, vin, round(vout, 4), current * 1e3))

    ac = read_columns(folder / "ac.dat")
    omega = 2 * math.pi * F_CAP
    cap_on = abs(ac["imag(i(vstatic))"][0]) / omega * 1e15
    cap_off = abs(ac["imag(i(vswitched))"][0]) / omega * 1e15
    rows.append((corner, "cap_on_ff", 1, vdd, 0.9, cap_on))
    rows.append((corner, "cap_off_ff", 1, vdd, V_DELAY, cap_off))

    t_on, t_off = delays(read_columns(folder / "tran.dat"), vdd)
    rows.append((corner, "delay_on_ns", 1, vdd, V_DELAY, t_on))
    rows.append((corner, "delay_off_ns", 1, vdd, V_DELAY, t_off))
    return rows


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def write_table(rows, path):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {COMMAND}, do not edit by hand\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for corner, quantity, code, vin, vout, value in rows:
            writer.writerow((corner, quantity, code, f"{vin:.4f}", f"{vout:.4f}", f"{value:.6g}"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the switch cell")
    parser.add_argument("--work", default="/tmp/model/switch_table", help="run folder")
    parser.add_argument("--out", default=str(TABLE), help="CSV to write")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)

    models = pdk_models()
    work = Path(args.work)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda corner: characterise(corner, models, work), CORNERS))
    rows = [row for result in results for row in result]
    write_table(rows, args.out)

    for corner in CORNERS:
        unit = next(r[5] for r in rows if r[0] == corner and r[1] == "current_ma"
                    and r[3] == round(CORNERS[corner][1], 4) and abs(r[4] - 0.9) < 1e-6)
        t_on = next(r[5] for r in rows if r[0] == corner and r[1] == "delay_on_ns")
        t_off = next(r[5] for r in rows if r[0] == corner and r[1] == "delay_off_ns")
        print(f"{corner}.unit_ma_0v9 = {unit:.4g}")
        print(f"{corner}.delay_on_ns = {t_on:.3g}")
        print(f"{corner}.delay_off_ns = {t_off:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
