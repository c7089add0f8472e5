#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_flow.py              controller through the ORFS flow to routing
# ---------------------------------------------------------------------------

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "controller"
CORNERS = ("slow", "fast")
TYPICAL = "typ"
TYPICAL_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"
THREADS = 2

# The routed design is timed again with the typical Liberty, with the SDC and
# SPEF of the flow's final report.
TYPICAL_SCRIPT = """\
define_corners {corner}
read_liberty -corner {corner} {{{lib}}}
read_db {{{results}/6_final.odb}}
read_sdc {{{results}/6_final.sdc}}
read_spef {{{results}/6_final.spef}}
source {{{report}}}
"""


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_logged(command, environment, log, name):
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=ROOT, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{name} failed with exit code {result.returncode}, see {log}")


def read_metrics(path):
    if not path.is_file():
        fail(f"missing metrics {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"unreadable metrics {path}: {error}")


def metric(metrics, name, path):
    value = metrics.get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        fail(f"no number for {name} in {path}")
    return value


def read_corners(path, corners):
    if not path.is_file():
        fail(f"missing report {path}")
    text = path.read_text()
    slack_pattern = re.compile(r"^worst (max|min) slack at (\w+): (\S+) ns$", re.MULTILINE)
    delay_pattern = re.compile(r"^clk to on\[\] at (\w+): worst (\S+) ns at \S+, "
                               r"best (\S+) ns at \S+$", re.MULTILINE)
    slacks = {}
    delays = {}
    try:
        for check, corner, value in slack_pattern.findall(text):
            slacks[(check, corner)] = float(value)
        for corner, worst, best in delay_pattern.findall(text):
            delays[corner] = (float(worst), float(best))
    except ValueError as error:
        fail(f"unparsed figure in {path}: {error}")
    figures = list(slacks.values()) + [value for pair in delays.values() for value in pair]
    if not all(math.isfinite(value) and abs(value) < 100 for value in figures):
        fail(f"figure out of range in {path}")
    for corner in corners:
        for check in ("max", "min"):
            if (check, corner) not in slacks:
                fail(f"no {check} slack at {corner} in {path}")
        if corner not in delays:
            fail(f"no clk to on[] delay at {corner} in {path}")
    return slacks, delays


def main():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            fail(f"{variable} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # -----------------------------------------------------------------------
    # Fresh run
    # -----------------------------------------------------------------------
    # ORFS makes each step from the files of the last run, and it does not
    # track config.mk or the SDC, so the old run is removed.
    folders = {name: work / name / PLATFORM / DESIGN / "base"
               for name in ("logs", "objects", "reports", "results")}
    for folder in folders.values():
        shutil.rmtree(folder, ignore_errors=True)

    # ABC hangs where TERM is unset or TMPDIR is long.
    environment = dict(os.environ, TMPDIR="/tmp")
    environment.setdefault("TERM", "xterm")
    environment.pop("CORNER_REPORT", None)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"]
    log = work / "flow.log"

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_logged(command, environment, log, "flow")

    # -----------------------------------------------------------------------
    # Violations
    # -----------------------------------------------------------------------
    for report in ("5_route_drc.rpt", "drt_antennas.log", "6_finish.rpt"):
        if not (folders["reports"] / report).is_file():
            fail(f"missing report {folders['reports'] / report}")
    for result_file in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (folders["results"] / result_file).is_file():
            fail(f"missing result {folders['results'] / result_file}")

    route_path = folders["logs"] / "5_2_route.json"
    final_path = folders["logs"] / "6_report.json"
    route = read_metrics(route_path)
    final = read_metrics(final_path)
    counts = {
        "routing DRC": metric(route, "detailedroute__route__drc_errors", route_path),
        "antenna nets": metric(route, "detailedroute__antenna__violating__nets", route_path),
        "max slew": metric(final, "finish__timing__drv__max_slew", final_path),
        "max capacitance": metric(final, "finish__timing__drv__max_cap", final_path),
        "max fanout": metric(final, "finish__timing__drv__max_fanout", final_path),
    }

    # -----------------------------------------------------------------------
    # Typical corner
    # -----------------------------------------------------------------------
    typical_report = folders["reports"] / "6_typ.rpt"
    script = work / "typical.tcl"
    script.write_text(TYPICAL_SCRIPT.format(
        corner=TYPICAL,
        lib=Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
        / TYPICAL_LIB,
        results=folders["results"], report=ROOT / "flow" / "controller_report.tcl"))
    typical_environment = dict(environment, CORNERS=TYPICAL,
                               REPORTS_DIR=str(folders["reports"]),
                               CORNER_REPORT=str(typical_report))
    run_logged(["openroad", "-no_init", "-exit", str(script)], typical_environment,
               work / "typical.log", "typical timing")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # -----------------------------------------------------------------------
    # Slack and clk to on[] at each corner
    # -----------------------------------------------------------------------
    slacks, delays = read_corners(folders["reports"] / "6_corners.rpt", CORNERS)
    typical_slacks, typical_delays = read_corners(typical_report, (TYPICAL,))
    slacks.update(typical_slacks)
    delays.update(typical_delays)

    # -----------------------------------------------------------------------
    # Summary and figures
    # -----------------------------------------------------------------------
    cells = metric(final, "finish__design__instance__count__stdcell", final_path)
    die = metric(final, "finish__design__die__area", final_path)
    utilization = metric(final, "finish__design__instance__utilization", final_path)
    print(f"run folder {work}")
    print(f"flow time {wall:.0f} s wall, {cpu:.0f} s CPU")
    print(f"die {die:.0f} um2, {cells:.0f} cells without fill, "
          f"{100 * utilization:.0f}% of the core")
    for corner in ("slow", TYPICAL, "fast"):
        worst, best = delays[corner]
        print(f"{corner}: setup slack {slacks[('max', corner)]:+.3f} ns, "
              f"hold slack {slacks[('min', corner)]:+.3f} ns, "
              f"clk to on[] {best:.3f} to {worst:.3f} ns")
    print("violations counted: " + ", ".join(f"{name} {value:.0f}"
                                             for name, value in counts.items()))

    print(f"violations = {sum(counts.values()):.0f}")
    print(f"setup_slack_ns = {min(slacks[('max', corner)] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slacks[('min', corner)] for corner in CORNERS):.3f}")
    for corner in ("slow", TYPICAL, "fast"):
        print(f"on_delay_{corner}_ns = {delays[corner][0]:.3f}")
    for corner in ("slow", TYPICAL, "fast"):
        print(f"on_delay_{corner}_min_ns = {delays[corner][1]:.3f}")


if __name__ == "__main__":
    main()
