#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py                   controller cocotb bench in Icarus, with figures
# ---------------------------------------------------------------------------

import csv
import json
import logging
import os
import sys
from pathlib import Path

sys.dont_write_bytecode = True

# Paths follow the working folder, the project's root or a patched copy
# of it, and the simulator's Python finds the bench and the model through
# the PYTHONPATH that the runner builds from sys.path.
ROOT = Path.cwd()
HERE = ROOT / "tests" / "controller"
sys.path[:0] = [str(HERE), str(ROOT / "model")]

from loop import Design, rtl_parameters  # noqa: E402

SOURCE       = ROOT / "rtl" / "controller.sv"
TOP          = "controller"
RULES        = ("ramp", "exit", "a", "b", "c", "t", "d")
SIDES        = ("empty", "full")
SHOWN        = 10


def fail(message, log=None):
    if log is not None and log.is_file():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-40:]))
    sys.stderr.write(f"controller bench: {message}\n")
    sys.exit(1)


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "controller"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def simulate(work, design):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    logging.getLogger("cocotb").setLevel(logging.WARNING)
    build_log, sim_log = work / "build.log", work / "sim.log"
    results = work / "results.xml"
    for path in (results, work / "summary.json", work / "mismatches.csv"):
        path.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[SOURCE], hdl_toplevel=TOP,
                     parameters=rtl_parameters(design),
                     build_dir=work / "sim_build", timescale=("1ns", "1ps"),
                     always=True, log_file=build_log)
    except (Exception, SystemExit) as error:
        fail(f"iverilog failed ({error})", build_log)

    # The runner exits on a simulator failure, and cocotb reports a failed
    # or crashed test only in the results file.
    try:
        runner.test(test_module="controller_bench", hdl_toplevel=TOP,
                    build_dir=work / "sim_build", test_dir=work,
                    results_xml=str(results), log_file=sim_log,
                    extra_env={"PYTHONDONTWRITEBYTECODE": "1"})
        tests, failed = get_results(results)
    except (Exception, SystemExit) as error:
        fail(f"simulation failed ({error})", sim_log)
    if tests != 1 or failed:
        fail(f"{failed} of {tests} cocotb tests failed", sim_log)
    return sim_log


def read_summary(work, sim_log):
    try:
        summary = json.loads((work / "summary.json").read_text())
        cycles, mismatches = int(summary["cycles"]), int(summary["mismatches"])
        rules = {rule: int(summary["seeded_rules"][rule]) for rule in RULES}
        sides = {side: int(summary["seeded_saturation"][side]) for side in SIDES}
        sequences = summary["sequences"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"no readable summary ({error})", sim_log)
    if cycles <= 0:
        fail("no cycle was compared", sim_log)

    # The seeded runs must still reach every rule and both ends of the code.
    missing = [name for name, count in {**rules, **sides}.items() if count == 0]
    if missing:
        fail(f"the seeded sequences no longer reach {', '.join(missing)}")
    return summary, cycles, mismatches, rules, sides, sequences


def main():
    if not SOURCE.is_file():
        fail(f"no {SOURCE}, start from the project's root")
    design = Design()
    work = work_folder()
    sim_log = simulate(work, design)
    summary, cycles, mismatches, rules, sides, sequences = read_summary(work, sim_log)

    print(f"controller bench, N_I {design.n_i}, M {design.m}, Icarus, in {work}")
    print(f"{'sequence':16s} {'cycles':>7s} {'reset checks':>13s} {'mismatches':>11s}")
    for name, record in sequences.items():
        print(f"{name:16s} {record['cycles']:7d} {record['reset_checks']:13d} "
              f"{record['mismatches']:11d}")
    print("seeded rule counts: " + ", ".join(f"{rule} {rules[rule]}" for rule in RULES))
    print(f"seeded moves held at code 0: {sides['empty']}, at code 24: {sides['full']}")

    if mismatches:
        with open(work / "mismatches.csv", newline="") as handle:
            rows = list(csv.DictReader(handle))
        print(f"first mismatches of {len(rows)} (all in mismatches.csv):")
        for row in rows[:SHOWN]:
            print(f"  {row['sequence']} cycle {row['cycle']} {row['check']} at "
                  f"{row['time_ns']} ns, hi lo lo1 lo2 fdr_en rst_n "
                  f"{row['hi']} {row['lo']} {row['lo1']} {row['lo2']} {row['fdr_en']} "
                  f"{row['rst_n']}, model {row['model_code']}, rtl {row['rtl']}")

    print(f"mismatches = {mismatches}")
    print(f"cycles = {cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
