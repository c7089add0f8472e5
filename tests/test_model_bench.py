# ---------------------------------------------------------------------------
# test_model_bench.py      measurements of the loop model bench
# ---------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402

# ---------------------------------------------------------------------------
# Agreement figure
# ---------------------------------------------------------------------------


def test_error_is_the_same_with_the_model_above_or_below():
    assert bench.undershoot_error(95.0, 55.0) == pytest.approx(40.0)
    assert bench.undershoot_error(55.0, 95.0) == pytest.approx(40.0)


def test_optimistic_model_by_a_factor_of_two_fails_the_row():
    error = bench.undershoot_error(40.0, 80.0)
    assert error == pytest.approx(40.0)
    assert error > 15.0


def test_pessimistic_model_by_a_factor_of_two_fails_the_row():
    assert bench.undershoot_error(160.0, 80.0) > 15.0


def test_close_model_meets_the_row():
    assert bench.undershoot_error(62.0, 65.0) <= 15.0


@pytest.mark.parametrize("model, transistor", [
    (float("nan"), 60.0), (60.0, float("inf")), (None, 60.0), ("60", 60.0),
    (60.0, -3.0), (0.0, 60.0)])
def test_missing_or_garbled_undershoot_fails(model, transistor):
    with pytest.raises(bench.BenchError):
        bench.undershoot_error(model, transistor)


# ---------------------------------------------------------------------------
# ngspice measures
# ---------------------------------------------------------------------------
LOG = """
Measurements for Transient Analysis

low                 =  8.351040e-01 at=  1.123400e-07
"""


def test_measure_is_read():
    assert bench.measures(LOG, ["low"])["low"] == pytest.approx(0.835104)


@pytest.mark.parametrize("text", [
    "", "low = failed\n", "lowest = 0.8\n", "Error: measure low : out of interval\n",
    "low = nan\n"])
def test_missing_or_failed_measure_fails(text):
    with pytest.raises(bench.BenchError):
        bench.measures(text, ["low"])


# ---------------------------------------------------------------------------
# Trip deck timeline
# ---------------------------------------------------------------------------
ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def test_trip_ramp_crosses_every_trip_point_both_ways():
    deck = bench.trip_deck(ENV, 1.2)
    pwl = re.search(r"Vramp rampsrc 0 PWL\(([^)]*)\)", deck).group(1).split()
    times = [float(t.rstrip("n")) for t in pwl[0::2]]
    volts = [float(v) for v in pwl[1::2]]
    assert times == sorted(times)
    meas = re.findall(r"\.meas tran (\w+)_(up|down) find v\(vout\) when v\((\w+)\)='vdd/2' "
                      r"(rise|fall)=1 from=([\d.]+)n to=([\d.]+)n", deck)
    assert len(meas) == 8
    for name, way, signal, _, start, stop in meas:
        assert name == signal
        trip = bench.design_trips()[name]
        inside = [v for t, v in zip(times, volts) if float(start) <= t <= float(stop)]
        assert min(inside) < trip < max(inside)
        slope = (max(inside) - min(inside)) / (float(stop) - float(start)) * 1e9
        assert math.isclose(slope, bench.TRIP_RATE, rel_tol=1e-3)


def test_decision_deck_alternates_about_the_trip_point():
    deck, names = bench.decision_deck(ENV, 1.2, 0.901)
    assert len(names) == bench.DECISION_CYCLES - 1
    pwl = re.search(r"Vstep stepsrc 0 PWL\(([^)]*)\)", deck).group(1).split()
    levels = {round(float(v), 6) for v in pwl[1::2]}
    assert levels == {round(0.901 - bench.DECISION_DM_V, 6), round(0.901 + bench.DECISION_DM_V, 6)}


# ---------------------------------------------------------------------------
# Controller latency from the top level
# ---------------------------------------------------------------------------
TOP = """.param controller_delay_slow = 1.2n
.param controller_delay_typ  = 0.6n
.param controller_delay_fast = 0.4n
.model controller_in   adc_bridge in_low={vdd*0.5} in_high={vdd*0.5} rise_delay=149p fall_delay=142p
.model controller_out  dac_bridge out_low=0 out_high={vdd} out_undef={vdd*0.5} t_rise=151p t_fall=116p
"""


def test_latency_adds_the_bridges(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP)
    assert bench.controller_latency("ss", top) == pytest.approx(1.2 + 0.149 + 0.0755)
    assert bench.controller_latency("tt", top) == pytest.approx(0.6 + 0.149 + 0.0755)
    assert bench.controller_latency("ff", top) == pytest.approx(0.4 + 0.149 + 0.0755)


def test_latency_of_the_project_top_level_is_read():
    for process in ("tt", "ss", "ff"):
        assert 0.2 < bench.controller_latency(process) < 2.5


@pytest.mark.parametrize("text", [TOP.replace(".param controller_delay_typ  = 0.6n\n", ""),
                                  TOP + ".param controller_delay_typ = 0.7n\n",
                                  TOP.replace("0.6n", "fast")])
def test_missing_doubled_or_garbled_latency_fails(tmp_path, text):
    top = tmp_path / "top.spice"
    top.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.controller_latency("tt", top)


def test_unknown_process_fails():
    with pytest.raises(bench.BenchError):
        bench.controller_latency("sf")
