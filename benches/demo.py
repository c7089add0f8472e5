#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# demo.py                   regulation run at typical, plotted
# ---------------------------------------------------------------------------
import argparse
import io
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from bench import inline  # noqa: E402

KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
NETLIST = ROOT / "build/extracted/sense_core_merged.spice"
BENCH   = ROOT / "benches/regulation.sp"
PLOT    = "regulation_typ.png"
VDD     = 1.2


class DemoError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Deck: the regulation bench at typ on the extracted sense core
# ---------------------------------------------------------------------------
def header(netlist):
    """Corner and options as signoff's run at typ sets them."""
    config = tomllib.loads((ROOT / "signoff/maedro.toml").read_text())
    options = config["spice"]["options"]
    models = KIT / "models"
    return "\n".join([
        "* Maedro regulation at typical, extracted sense core",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed=1 {options}",
        ".temp 27",
        f".param vdd={VDD}",
        f".include {netlist}",
    ]) + "\n"


def stop_time(text):
    match = re.search(r"(?m)^\.tran\s+\S+\s+([0-9.]+)n\b", text)
    if not match:
        raise DemoError(f"no .tran line with a stop time in ns in {BENCH}")
    return float(match.group(1)) * 1e-9


def deck(netlist=NETLIST):
    if not Path(netlist).is_file():
        raise DemoError(f"{netlist} is missing, run make layout first")
    skip = {line.split()[1].lower() for line in Path(netlist).read_text().splitlines()
            if line.lower().startswith(".subckt")}
    if "sense_core" not in skip:
        raise DemoError(f"{netlist} holds no sense_core")

    body = BENCH.read_text().split("\n", 1)[1]
    body = body.replace(".include ../spice/maedro.spice\n", inline(ROOT / "spice/maedro.spice", skip))
    body = body.replace(".include fast_shifts.inc\n", inline(ROOT / "benches/fast_shifts.inc", skip))
    if ".include" in body:
        raise DemoError(f"{BENCH} includes a file the demo does not know")
    body = re.sub(r"(?m)^\.end\s*$", "", body)

    # The code is summed from on[] after the run. A B-source would add a node
    # to the matrix and could move the run off the signed-off one.
    switches = " ".join(f"v(xdut.on{bit})" for bit in range(24))
    body = re.sub(r"(?m)^(\.save .*)$", rf"\1 {switches}", body)
    control = (".control\nrun\nset wr_singlescale\n"
               f"wrdata waveform.txt v(vout) {switches}\n"
               "quit\n.endc\n")
    return header(netlist) + body + control + ".end\n"


# ---------------------------------------------------------------------------
# ngspice with progress
# ---------------------------------------------------------------------------
def progress(line, stop):
    """Share of the stop time reached, from ngspice's reference value line."""
    match = re.search(r"Reference value\s*:\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", line)
    if not match:
        return None
    return min(float(match.group(1)) / stop, 1.0)


def figures(log):
    """The bench's printed figures, in the order of its .meas lines."""
    names = re.findall(r"(?m)^\.meas tran (\w+_(?:ns|v|mv)|fast_shifts)\b", BENCH.read_text())
    found = {}
    for line in log:
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise DemoError(f"ngspice printed no {' '.join(missing)}")
    return found


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103", "r3_cmc"):
        path = KIT / "osdi" / f"{name}.osdi"
        if not path.is_file():
            raise DemoError(f"no {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def simulate(folder, step=0.05):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    text = deck()
    (folder / "run.sp").write_text(text)
    (folder / "waveform.txt").unlink(missing_ok=True)
    stop = stop_time(text)

    # ngspice ends each reference value line with a carriage return
    log, shown = [], 0.0
    run = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    for line in io.TextIOWrapper(run.stdout, errors="replace", newline=""):
        done = progress(line, stop)
        if done is None:
            log.append(line.rstrip("\r\n"))
        elif done >= shown + step or shown < done == 1.0:
            shown = done
            print(f"  {done * stop * 1e9:4.0f} of {stop * 1e9:.0f} ns", flush=True)
    run.wait()
    (folder / "run.log").write_text("\n".join(log) + "\n")

    if run.returncode != 0 or not (folder / "waveform.txt").is_file():
        raise DemoError(f"ngspice failed, see {folder / 'run.log'}")
    for line in log:
        if re.search(r"\b(error|aborted|timestep too small)\b", line, re.IGNORECASE):
            raise DemoError(f"ngspice: {line.strip()} (see {folder / 'run.log'})")
    return np.loadtxt(folder / "waveform.txt"), figures(log)


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------
def plot(data, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = data[:, 0] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    top.plot(time, data[:, 1], linewidth=0.6)
    top.axhline(0.9, color="grey", linewidth=0.5)
    top.set_ylabel("vout (V)")
    top.set_title("Regulation at typical: wake at 2 mA, then 1, 8 and 16 mA\n"
                  "(transistors, extracted sense core, benches/demo.py)", fontsize=10)
    bottom.plot(time, data[:, 2:].sum(axis=1) / VDD, linewidth=0.6, color="tab:orange")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        for edge in (350, 510, 670):
            axis.axvline(edge, color="grey", linewidth=0.4, linestyle=":")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="regulation run at typical with a plot")
    parser.add_argument("--folder", default="build/demo", help="run folder")
    parser.add_argument("--refresh", action="store_true",
                        help=f"write doc/plots/{PLOT} instead of the run folder's plot")
    args = parser.parse_args()
    folder = ROOT / args.folder
    out = ROOT / "doc/plots" / PLOT if args.refresh else folder / PLOT

    print(f"regulation bench at typ in {args.folder}, about 8 minutes", flush=True)
    try:
        data, found = simulate(folder)
    except DemoError as error:
        sys.exit(str(error))
    for name, value in found.items():
        print(f"  {name:18s} {value:10.4g}")
    plot(data, out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
