# ---------------------------------------------------------------------------
# test_fast_shifts.py      known answers of the fast-shift probe
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = Path("tests/cases/fast_shift_count.sp")


@pytest.fixture(scope="module")
def measures():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    run = subprocess.run([ngspice, "-b", str(DECK)], cwd=ROOT,
                         capture_output=True, text=True, check=False)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    values = {}
    for line in log.splitlines():
        found = re.match(r"^(\w+)\s+=\s+(\S+)", line)
        if found:
            values[found.group(1)] = found.group(2)
    return values


def test_counts_captures_with_the_code_at_rest(measures):
    # three hi captures and two with lo1 and lo2 together
    assert float(measures["fast_shifts"]) == 5


def test_duty_cycle_is_normalised(measures):
    # clk_g is low for 1.1 ns of each 2.5 ns period over the 40 clocks
    assert float(measures["low_window"]) == pytest.approx(40 * 1.1e-9, rel=0.01)
    assert float(measures["fast_window"]) == pytest.approx(5 * 1.1e-9, rel=0.01)


def test_window_without_clock_fails(measures):
    assert measures["fast_none"] == "failed"
