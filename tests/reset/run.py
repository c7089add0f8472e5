#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py                   controller reset test in Icarus, with its figure
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True

ROOT = Path.cwd()
HERE = ROOT / "tests" / "reset"
sys.path.insert(0, str(ROOT / "model"))

from loop import Design, rtl_parameters  # noqa: E402

BENCH   = HERE / "reset_tb.sv"
SOURCE  = ROOT / "rtl" / "controller.sv"
TOP     = "reset_tb"
CHECKED = 400
CASES   = ("low_from_start", "unknown_then_low", "short_pulse", "static_inputs")
LINE    = re.compile(r"^case (\w+) at_start (\d+) checked (\d+) unknown (\d+)$")


def fail(message, log=None):
    if log is not None:
        sys.stderr.write("".join(log.splitlines(True)[-40:]))
    sys.stderr.write(f"reset test: {message}\n")
    sys.exit(1)


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def run(command, log_path):
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as error:
        fail(f"{command[0]} did not start ({error})")
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}", log)
    return log


def main():
    if not SOURCE.is_file():
        fail(f"no {SOURCE}, start from the project's root")
    design = Design()
    work = work_folder()
    image = work / "reset_tb.vvp"
    image.unlink(missing_ok=True)

    run(["iverilog", "-g2012", "-o", str(image), "-s", TOP,
         *(f"-P{TOP}.{name}={value}" for name, value in rtl_parameters(design).items()),
         f"-P{TOP}.CHECKED={CHECKED}",
         str(BENCH), str(SOURCE)], work / "iverilog.log")
    log = run(["vvp", "-n", str(image)], work / "vvp.log")

    found = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if match:
            name, at_start, checked, unknown = match.groups()
            found[name] = (int(at_start), int(checked), int(unknown))
    if "reset test done" not in log or sorted(found) != sorted(CASES):
        fail(f"log does not hold the {len(CASES)} case lines and the end line", log)
    short = [name for name, (_, checked, _) in found.items() if checked != CHECKED]
    if short:
        fail(f"cases {', '.join(short)} checked fewer than {CHECKED} edges", log)

    # An RTL that starts known would leave nothing for the test to clear.
    if not any(at_start for at_start, _, _ in found.values()):
        fail("no case started with unknown outputs", log)

    print(f"reset test, N_I {design.n_i}, M {design.m}, Icarus, in {work}")
    print(f"{'case':18s} {'unknown at start':>16s} {'edges checked':>14s} {'unknown bits':>13s}")
    for name in CASES:
        at_start, checked, unknown = found[name]
        print(f"{name:18s} {at_start:16d} {checked:14d} {unknown:13d}")
    print(f"unknown_outputs = {sum(unknown for _, _, unknown in found.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
