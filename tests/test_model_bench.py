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
import loop   # noqa: E402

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


def square_wave_sample(amplitude, lag, change=bench.DECISION_CHANGE_NS, cycles=40, step=1e-4):
    """Tap through a first-order lag of a square wave of +-amplitude that
    turns `change` ns after each edge, read just before the last edge."""
    tap, level, t = 0.0, amplitude, 0.0
    for k in range(cycles):
        edge = (k + 1) * loop.PERIOD_NS
        while t < edge - 1e-9:
            tap += (level - tap) * (1 - math.exp(-step / lag))
            t += step
            if abs(t - (k * loop.PERIOD_NS + change)) < step / 2:
                level = -level
    return abs(tap)


@pytest.mark.parametrize("lag", [0.5, 1.65, 3.0])
def test_decision_step_leaves_the_overdrive_at_the_sample(lag):
    amplitude = bench.decision_amplitude(0.00125, lag)
    assert amplitude > 0.00125
    assert square_wave_sample(amplitude, lag) == pytest.approx(0.00125, rel=0.01)


def test_decision_step_without_lag_is_the_overdrive():
    assert bench.decision_amplitude(0.0125, 0.0) == 0.0125


@pytest.mark.parametrize("lag", [-0.1, float("nan")])
def test_decision_step_with_a_garbled_lag_fails(lag):
    with pytest.raises(bench.BenchError):
        bench.decision_amplitude(0.00125, lag)


def test_decision_deck_alternates_about_the_trip_point():
    deck, names = bench.decision_deck(ENV, 1.2, 0.901, 1.6, 0.3)
    assert [len(names[size]) for size in ("small", "large")] == [bench.DECISION_CYCLES] * 2
    pwl = re.search(r"Vstep stepsrc 0 PWL\(([^)]*)\)", deck).group(1).split()
    times = [float(t.rstrip("n")) for t in pwl[0::2]]
    volts = [round(float(v), 6) for v in pwl[1::2]]
    assert times == sorted(times)
    steps = {round(abs(v - 0.901), 6) for v in volts[2:]}
    assert steps == {round(bench.decision_amplitude(loop.DECIDE_SMALL, 1.6), 6),
                     round(bench.decision_amplitude(loop.DECIDE_LARGE, 1.6), 6)}

    # vout moves just after each clk_g edge, never across the next sample
    for t in times[1::2]:
        assert (t - 0.3) % loop.PERIOD_NS == pytest.approx(bench.DECISION_CHANGE_NS, abs=1e-6)


# ---------------------------------------------------------------------------
# Tap lag, sense load and clock delay
# ---------------------------------------------------------------------------
def lagged_samples(lag, gain=1.0, offset=0.0, step=1e-3):
    """Samples every clock of the lag deck's triangle through a first-order lag."""
    points, _, _ = bench.lag_profile()

    def vout(t):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]

    samples, tap, t, k = [], points[0][1], 0.0, 1
    while t < points[-1][0]:
        tap += (vout(t) - tap) * (1 - math.exp(-step / lag))
        t += step
        if t >= k * loop.PERIOD_NS:
            samples.append((t, vout(t), offset + gain * tap))
            k += 1
    return samples


@pytest.mark.parametrize("lag, gain", [(1.65, 1.0), (1.65, 1.024), (0.6, 0.98), (2.5, 1.0)])
def test_tap_lag_of_a_first_order_tap(lag, gain):
    _, rising, falling = bench.lag_profile()
    samples = lagged_samples(lag, gain, offset=-0.02)
    assert bench.tap_lag(samples, rising, falling) == pytest.approx(lag, rel=0.01)


def test_tap_lag_needs_the_rise_before_the_fall():
    _, rising, falling = bench.lag_profile()
    with pytest.raises(bench.BenchError):
        bench.tap_lag(lagged_samples(1.65), falling, rising)


def test_tap_that_leads_vout_fails():
    _, rising, falling = bench.lag_profile()
    leading = [(t, v, 2 * v - seen) for t, v, seen in lagged_samples(1.65)]
    with pytest.raises(bench.BenchError):
        bench.tap_lag(leading, rising, falling)


@pytest.mark.parametrize("garble", ["empty", "nan"])
def test_tap_lag_with_missing_or_garbled_samples_fails(garble):
    _, rising, falling = bench.lag_profile()
    samples = lagged_samples(1.65)
    if garble == "empty":
        samples = [s for s in samples if not rising[0] <= s[0] <= rising[1]]
    else:
        samples = [(t, v, float("nan")) for t, v, _ in samples]
    with pytest.raises(bench.BenchError):
        bench.tap_lag(samples, rising, falling)


def start_samples(start, decay, lag=1.7, units=80, final=0.0015):
    samples = []
    for k in range(40):
        t = 0.3 + 2.5 * k
        since = t - bench.EN_NS
        error = final
        if since > 0:
            error += (100 / units - 1) * 0.9 * math.exp(-since / lag)
            error += start * math.exp(-since / decay)
        samples.append((t, 0.9, 0.9 + error))
    return samples


@pytest.mark.parametrize("start, decay", [(0.018, 10.0), (0.006, 5.0), (0.03, 14.0)])
def test_start_error_of_a_known_decay(start, decay):
    found, settle = bench.start_error(start_samples(start, decay), 1.7, 80)
    assert found == pytest.approx(start, rel=0.02)
    assert settle == pytest.approx(decay, rel=0.02)


@pytest.mark.parametrize("samples", [start_samples(0.0, 10.0), start_samples(-0.01, 10.0),
                                     start_samples(0.018, 10.0)[:6]])
def test_start_error_that_cannot_be_fitted_fails(samples):
    with pytest.raises(bench.BenchError):
        bench.start_error(samples, 1.7, 80)


def test_sense_resistance_of_a_known_load():
    times = [0.5 * k for k in range(200)]
    volts = [0.9] * 200
    current = [0.9 / 10e3 * (1 + 0.2 * math.sin(k)) for k in range(200)]
    start, stop = (round(2 * t) for t in bench.LOAD_WINDOW_NS)
    mean = sum(current[start:stop]) / (stop - start)
    assert bench.sense_resistance(times, volts, current) == pytest.approx(0.9 / mean, rel=0.02)
    assert bench.sense_resistance(times, volts, [0.9 / 5e3] * 200) == pytest.approx(5e3)


@pytest.mark.parametrize("case", ["short", "negative"])
def test_sense_resistance_without_a_load_fails(case):
    times = [0.5 * k for k in range(200 if case == "negative" else 120)]
    sign = -1 if case == "negative" else 1
    with pytest.raises(bench.BenchError):
        bench.sense_resistance(times, [0.9] * len(times), [sign * 9e-5] * len(times))


def test_clock_edges_and_delay():
    times = [0.01 * k for k in range(1000)]
    clock = [1.2 if (t - 0.3) % 2.5 < 1.25 and t > 0.3 else 0.0 for t in times]
    edges = bench.clock_edges(times, clock, 1.2)
    assert len(edges) == 4
    assert bench.clock_delay(edges) == pytest.approx(0.3, abs=0.011)
    assert bench.clock_delay(list(reversed(edges))) == bench.clock_delay(edges)


def test_clock_without_edges_or_phase_fails():
    with pytest.raises(bench.BenchError):
        bench.clock_edges([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 1.2)
    with pytest.raises(bench.BenchError):
        bench.clock_delay([0.3, 2.8, 6.0])
    with pytest.raises(bench.BenchError):
        bench.clock_delay([])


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


# ---------------------------------------------------------------------------
# Offset sigma by corner
# ---------------------------------------------------------------------------
def test_offset_sigma_is_referred_to_vout():
    assert bench.offset_sigma("typ") == pytest.approx(2.93e-3 * 100 / 80)
    assert bench.offset_sigma("fast_hot") > bench.offset_sigma("fast_cold")


def test_offset_sigma_of_an_unmeasured_corner_fails():
    with pytest.raises(bench.BenchError):
        bench.offset_sigma("fast_hot_low")
