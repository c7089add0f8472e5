# ---------------------------------------------------------------------------
# test_loop.py             unit tests of the loop model and its measures
# ---------------------------------------------------------------------------

import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import design_search  # noqa: E402
import loop           # noqa: E402
import scenarios      # noqa: E402
import switch_table   # noqa: E402

from loop import Inputs, Params, State, next_state, RESET  # noqa: E402


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
def released(code=0, **fields):
    """Register state right after the synchroniser has let go."""
    return replace(RESET, code=code, sync1=1, sync2=1, sync3=1, **fields)


def run(state, samples, params):
    codes = []
    for sample in samples:
        state = next_state(state, sample, params)
        codes.append(state.code)
    return state, codes


LO = Inputs(lo=1)
HIGH = Inputs(lo=0)


def triangle(low, high, rise, fall, periods, start=0.0):
    times, volts, marks, t = [], [], [], start
    for _ in range(periods):
        marks.append(t)
        times += [t, t + rise]
        volts += [low, high]
        t += rise + fall
    times.append(t)
    volts.append(low)
    marks.append(t)
    return times, volts, marks


# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------
def test_orbit_of_triangle():
    times, volts, marks = triangle(0.89, 0.93, 2.0, 8.0, 5)
    figures = scenarios.orbit_figures(times, volts, marks)
    assert figures["ripple_pp"] == pytest.approx(0.040, abs=1e-9)
    assert figures["mean"] == pytest.approx(0.910, abs=1e-9)
    assert figures["peak"] == pytest.approx(0.93)
    assert figures["trough"] == pytest.approx(0.89)
    assert figures["period"] == pytest.approx(10.0)


def test_orbit_mean_is_time_weighted():
    # 0.95 V for 3 ns and 0.85 V for 7 ns with 1 ps edges: mean 0.88 V
    times, volts, marks = [], [], []
    for k in range(4):
        t = 10.0 * k
        marks.append(t)
        times += [t, t + 0.001, t + 3.0, t + 3.001]
        volts += [0.85, 0.95, 0.95, 0.85]
    times.append(40.0)
    volts.append(0.85)
    marks.append(40.0)
    figures = scenarios.orbit_figures(times, volts, marks)
    assert figures["mean"] == pytest.approx(0.88, abs=2e-4)
    assert figures["ripple_pp"] == pytest.approx(0.10)


def test_orbit_window_excludes_the_settling():
    times, volts, marks = triangle(0.89, 0.91, 1.0, 1.0, 6, start=10.0)
    times = [0.0, 5.0] + times
    volts = [0.3, 0.99] + volts
    figures = scenarios.orbit_figures(times, volts, marks)
    assert figures["ripple_pp"] == pytest.approx(0.02)


def test_undershoot_and_overshoot_of_a_step():
    times = [0.0, 10.0, 15.0, 30.0, 40.0, 45.0, 60.0]
    volts = [0.90, 0.90, 0.81, 0.90, 0.90, 0.97, 0.90]
    assert scenarios.undershoot(times, volts, 10.0, 40.0) == pytest.approx(0.090)
    assert scenarios.overshoot(times, volts, 40.0, 60.0) == pytest.approx(0.070)
    # the release peak lies outside the step window and must not count
    assert scenarios.overshoot(times, volts, 10.0, 40.0) == pytest.approx(0.0)


def test_settle_time():
    times = [0.0, 100.0, 300.0, 320.0, 800.0]
    volts = [0.0, 0.5, 0.95, 0.90, 0.90]
    # last point outside 0.9 +- 25 mV is 300 ns, measured from 100 ns
    assert scenarios.settle_time(times, volts, 100.0) == pytest.approx(200.0)


def test_settle_time_fails_when_never_settled():
    times = [0.0, 100.0, 200.0]
    volts = [0.0, 0.5, 0.7]
    with pytest.raises(ValueError):
        scenarios.settle_time(times, volts, 0.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_largest_in_either_order(order):
    values = {"a": {"x": 0.030}, "b": {"x": 0.012}}
    results = {name: values[name] for name in order}
    assert scenarios.worst(results, "x") == ("a", 0.030)
    assert scenarios.worst(results, "x", min) == ("b", 0.012)


@pytest.mark.parametrize("times, volts", [
    ([0.0, 1.0, 2.0], [0.9, 0.9]),
    ([0.0, 1.0, 2.0], [0.9, float("nan"), 0.9]),
    ([0.0, 2.0, 1.0], [0.9, 0.9, 0.9]),
    ([0.0], [0.9]),
])
def test_garbled_waveform_raises(times, volts):
    with pytest.raises(ValueError):
        scenarios.undershoot(times, volts, 0.0, 1.0)


def test_orbit_needs_two_whole_orbits():
    times, volts, marks = triangle(0.89, 0.93, 2.0, 8.0, 1)
    with pytest.raises(ValueError):
        scenarios.orbit_figures(times, volts, marks)


def test_window_outside_waveform_raises():
    with pytest.raises(ValueError):
        scenarios.undershoot([0.0, 1.0], [0.9, 0.9], 0.0, 5.0)


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        scenarios.worst({}, "x")


# ---------------------------------------------------------------------------
# Ladder, load and table
# ---------------------------------------------------------------------------
def test_trip_points():
    assert loop.trip(80) == pytest.approx(0.900)
    assert loop.trip(79) == pytest.approx(0.91139, abs=1e-5)
    assert loop.trip(82) == pytest.approx(0.87805, abs=1e-5)
    with pytest.raises(ValueError):
        loop.trip(0)


def test_load_knee_and_edges():
    load = loop.Load.steps(1e-3, [(10.0, 16e-3)], edge=1.0)
    assert load.at(5.0, 0.9) == pytest.approx(1e-3)
    assert load.at(10.5, 0.9) == pytest.approx(8.5e-3)
    assert load.at(20.0, 0.9) == pytest.approx(16e-3)
    assert load.at(20.0, 0.15) == pytest.approx(8e-3)
    assert load.at(20.0, -0.1) == 0.0


def test_load_out_of_order_raises():
    with pytest.raises(ValueError):
        loop.Load([(5.0, 1e-3), (1.0, 2e-3)])


def table_rows(corner="typ", drop=None):
    rows = []
    for vin in (1.14, 1.2, 1.26):
        for vout in (0.0, 0.5, 1.0):
            rows.append({"corner": corner, "quantity": "current_ma", "code": "1",
                         "vin_v": str(vin), "vout_v": str(vout),
                         "value": str(2.0 * (1.0 - vout / 2) * vin / 1.2)})
    for name, value in (("delay_on_ns", 0.1), ("delay_off_ns", 0.05),
                        ("cap_on_ff", 30.0), ("cap_off_ff", 10.0)):
        rows.append({"corner": corner, "quantity": name, "code": "1", "vin_v": "1.2",
                     "vout_v": "0.9", "value": str(value)})
    return [row for row in rows if row["quantity"] != drop]


def test_table_interpolates_and_scales_by_code():
    table = loop.SwitchTable(table_rows(), "typ")
    assert table.current(1, 1.2, 0.25) == pytest.approx(1.75e-3)
    assert table.current(4, 1.2, 0.25) == pytest.approx(7.0e-3)
    assert table.current(1, 1.23, 0.5) == pytest.approx(1.5e-3 * 1.23 / 1.2)
    assert table.current(0, 1.2, 0.5) == 0.0


def test_table_without_delay_raises():
    with pytest.raises(ValueError):
        loop.SwitchTable(table_rows(drop="delay_on_ns"), "typ")


@pytest.mark.parametrize("value", ["nan", "1.2.3", ""])
def test_table_with_garbled_value_raises(value):
    rows = table_rows()
    rows[4]["value"] = value
    with pytest.raises(ValueError):
        loop.SwitchTable(rows, "typ")


def test_table_without_corner_raises():
    with pytest.raises(ValueError):
        loop.SwitchTable(table_rows(), "slow_hot")


def test_missing_table_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop.read_table(tmp_path / "absent.csv")


def test_table_with_wrong_columns_raises(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("# generated\ncorner,what,value\ntyp,current_ma,1\n")
    with pytest.raises(ValueError):
        loop.read_table(path)


def test_committed_table_names_its_generator():
    first = (ROOT / "model" / "switch_table.csv").read_text().split("\n")[0]
    assert first.startswith("# generated by python3 model/switch_table.py")


def test_committed_table_covers_every_corner():
    rows = loop.read_table()
    for corner in switch_table.CORNERS:
        plant = loop.make_plant(corner, rows)
        assert 0.5e-3 < plant.unit(0.9) < 6e-3


def test_unknown_corner_raises():
    with pytest.raises(ValueError):
        loop.make_plant("nokit", loop.read_table())


# ---------------------------------------------------------------------------
# Plant
# ---------------------------------------------------------------------------
def test_discharge_rate_with_switches_off():
    # en low: every switch off, 1 mA from about 2.2 nF at slow_hot
    plant = loop.make_plant("slow_hot", loop.read_table())
    design = loop.Design()
    trace = loop.simulate(plant, design, loop.Load.constant(1e-3), 100.0,
                          en_start=0, v_start=0.9)
    c_total = plant.c_out + loop.LADDER_CAP_F + 26 * plant.table.cap_on
    expected = 0.9 - 1e-3 * 100e-9 / c_total
    assert trace.volts[-1] == pytest.approx(expected, abs=1e-4)
    assert trace.volts[-1] < 0.9


def test_synthetic_spread_is_five_to_one():
    rows = loop.read_table()
    wide = loop.make_plant("wide_fast", rows).unit(0.9)
    slow = loop.make_plant("slow_hot", rows).unit(0.9)
    assert wide / slow == pytest.approx(5.0, rel=1e-6)


def test_step_too_coarse_does_not_move_the_orbit():
    plant = loop.make_plant("fast_cold", loop.read_table())
    design = loop.Design()
    figures = []
    for step in (1.0, 0.1):
        trace = loop.simulate(plant, design, loop.Load.constant(8e-3), 600.0,
                              state=loop.running_state(2), step_ns=step)
        figures.append(scenarios.orbit_figures(trace.times, trace.volts, trace.lo_rises(300.0)))
    assert figures[0]["ripple_pp"] == pytest.approx(figures[1]["ripple_pp"], abs=2e-4)


# ---------------------------------------------------------------------------
# Controller
# ---------------------------------------------------------------------------
def test_reset_clears_everything():
    busy = State(code=17, wake=0, lo1_armed=0, div=1, ramp=3, guard=1, sync1=1, sync2=1, sync3=1)
    assert next_state(busy, Inputs(lo=1, rst_n=0), Params()) == RESET


def test_synchroniser_holds_three_edges():
    params = Params(n_i=1, m=1)
    state, codes = run(RESET, [LO] * 5, params)
    assert codes == [0, 0, 0, 1, 2]


def test_wake_ramp_every_m():
    params = Params(n_i=2, m=3)
    state, codes = run(released(), [LO] * 9, params)
    assert codes == [0, 0, 1, 1, 1, 2, 2, 2, 3]
    assert state.wake == 1


def test_wake_ignores_fast_rules():
    params = Params(n_i=2, m=2)
    _, codes = run(released(), [Inputs(lo=1, lo1=1, lo2=1)] * 4, params)
    assert codes == [0, 1, 1, 2]


def test_wake_ends_on_lo_low_with_normal_rules():
    params = Params(n_i=2, m=1)
    state, codes = run(released(), [LO, LO, LO, HIGH], params)
    # div is 1 on the fourth edge, so the ending sample removes one
    assert codes == [1, 2, 3, 2]
    assert state.wake == 0


def test_wake_ends_on_hi_with_six_down():
    params = Params(n_i=2, m=1)
    state, codes = run(released(), [LO] * 8 + [Inputs(hi=1, lo=0)], params)
    assert codes == [1, 2, 3, 4, 5, 6, 7, 8, 2]
    assert state.wake == 0 and state.guard == 1


def test_early_exit_on_lo1_low_removes_six():
    params = Params(n_i=2, m=1, early_exit=True)
    ramp = [Inputs(lo=1, lo1=1)] * 8
    state, codes = run(released(), ramp + [Inputs(lo=1, lo1=0)], params)
    assert codes == [1, 2, 3, 4, 5, 6, 7, 8, 2]
    assert state.wake == 0 and state.guard == 1 and state.rule == "exit"


@pytest.mark.parametrize("fdr_en, last", [(1, 0), (0, 2)])
def test_early_exit_removes_one_without_fdr(fdr_en, last):
    # the exit is a six-switch move, which fdr_en low turns off like the others
    params = Params(n_i=2, m=1, early_exit=True)
    ramp = [Inputs(lo=1, lo1=1, fdr_en=fdr_en)] * 3
    state, codes = run(released(), ramp + [Inputs(lo=1, lo1=0, fdr_en=fdr_en)], params)
    assert codes == [1, 2, 3, last]
    assert state.wake == 0 and state.guard == (params.guard if fdr_en else 0)


def test_one_switch_every_n_i():
    params = Params(n_i=3, m=1)
    _, codes = run(released(5, wake=0), [LO] * 6 + [HIGH] * 6, params)
    assert codes == [5, 5, 6, 6, 6, 7, 7, 7, 6, 6, 6, 5]


def test_lo1_once_per_excursion_and_rearm():
    params = Params(n_i=4, m=1)
    dip = Inputs(lo=1, lo1=1)
    samples = [dip, dip, dip, HIGH, dip]
    state, codes = run(released(5, wake=0), samples, params)
    # +3, nothing (div 1), nothing (div 2), -1 at div 3 and re-arm, +3 again
    assert codes == [8, 8, 8, 7, 10]


def test_lo2_every_second_clock():
    params = Params(n_i=2, m=1)
    deep = Inputs(lo=1, lo1=1, lo2=1)
    _, codes = run(released(2, wake=0), [deep] * 4, params)
    # +6, then lo1 +3 while guarded, +6, then rule d at div 1
    assert codes == [8, 11, 17, 18]


def test_hi_every_second_clock_and_priority_over_lo2():
    params = Params(n_i=2, m=1)
    both = Inputs(hi=1, lo=0, lo2=1)
    _, codes = run(released(20, wake=0), [both] * 4, params)
    # -6, guarded so rule d at div 1 removes one, -6, guarded again at div 1
    assert codes == [14, 13, 7, 6]


def test_fdr_off_moves_one_switch():
    params = Params(n_i=1, m=1)
    samples = [Inputs(hi=1, lo=0, fdr_en=0), Inputs(lo=1, lo1=1, lo2=1, fdr_en=0)]
    _, codes = run(released(10, wake=0), samples, params)
    assert codes == [9, 10]


def test_saturation_at_both_ends():
    params = Params(n_i=1, m=1)
    _, codes = run(released(22, wake=0), [Inputs(lo=1, lo1=1, lo2=1)] * 2, params)
    assert codes == [24, 24]
    _, codes = run(released(23, wake=0), [LO] * 3, params)
    assert codes == [24, 24, 24]
    _, codes = run(released(4, wake=0), [Inputs(hi=1)], params)
    assert codes == [0]
    _, codes = run(released(1, wake=0), [HIGH] * 3, params)
    assert codes == [0, 0, 0]


@pytest.mark.parametrize("hi_move, code, after", [
    ("down6", 20, 14), ("down4", 20, 16), ("down3", 20, 17), ("half", 20, 10),
    ("half", 7, 3), ("half", 1, 0), ("down4", 3, 0), ("down3", 2, 0),
    ("half_min3", 24, 12), ("half_min3", 13, 6), ("half_min3", 6, 3), ("half_min3", 5, 2),
    ("half_min3", 4, 1), ("half_min3", 2, 0),
])
def test_hi_move_variants(hi_move, code, after):
    params = Params(n_i=2, m=1, hi_move=hi_move)
    state = next_state(released(code, wake=0), Inputs(hi=1), params)
    assert (state.code, state.rule, state.guard) == (after, "a", 1)


def test_hi_move_half_keeps_guard_and_priority():
    params = Params(n_i=1, m=1, hi_move="half")
    both = Inputs(hi=1, lo=0, lo2=1)
    _, codes = run(released(24, wake=0), [both] * 4, params)
    # halved, guarded so rule d removes one, halved again, rule d
    assert codes == [12, 11, 5, 4]


@pytest.mark.parametrize("hi_guard, expected", [(True, [12, 12, 6, 6]), (False, [12, 6, 3, 0])])
def test_guard_holds_hi_only_when_asked(hi_guard, expected):
    # quiet keeps rule d out, so only rule a moves
    params = Params(n_i=1, m=1, hi_move="half_min3", quiet=3, hi_guard=hi_guard)
    _, codes = run(released(24, wake=0), [Inputs(hi=1, lo2=1)] * 4, params)
    assert codes == expected


@pytest.mark.parametrize("windup, expected", [(True, [8, 9, 10, 11, 12]),
                                                (False, [8, 8, 8, 8, 9])])
def test_held_stops_rule_d_adding_until_lo1_falls(windup, expected):
    # rule c sets held; the capture that sees lo1 low clears it, so the
    # one after adds again
    params = Params(n_i=1, m=1, quiet=0, windup=windup)
    below_lo1 = Inputs(lo=1, lo1=1)
    samples = [below_lo1, below_lo1, below_lo1, LO, LO]
    _, codes = run(released(5, wake=0), samples, params)
    assert codes == expected


@pytest.mark.parametrize("guard, expected", [(1, [8, 11, 17, 18]), (2, [8, 11, 11, 17])])
def test_guard_length_holds_lo2(guard, expected):
    params = Params(n_i=4, m=1, guard=guard)
    _, codes = run(released(2, wake=0), [Inputs(lo=1, lo1=1, lo2=1)] * 4, params)
    assert codes == expected


def test_half_min3_matches_its_thermometer_form():
    # on_next[i] = on[2i+1] & on[i+3] for i < 12, the form the shift register uses
    for code in range(loop.CODES + 1):
        on = [int(j < code) for j in range(loop.CODES)]
        bit = lambda j: on[j] if j < loop.CODES else 0  # noqa: E731
        after = sum(bit(2 * i + 1) & bit(i + 3) for i in range(12))
        assert after == loop.hi_target(code, "half_min3"), code


@pytest.mark.parametrize("quiet, expected", [(0, [8, 9, 10, 11, 12]), (2, [8, 8, 8, 9, 10])])
def test_quiet_skips_rule_d_after_a_fast_move(quiet, expected):
    params = Params(n_i=1, m=1, quiet=quiet)
    samples = [Inputs(lo=1, lo1=1)] + [LO] * 4
    _, codes = run(released(5, wake=0), samples, params)
    assert codes == expected


def test_quiet_restarts_on_each_fast_move_and_div_keeps_counting():
    params = Params(n_i=2, m=1, quiet=2)
    dip = Inputs(lo=1, lo1=1)
    deep = Inputs(lo=1, lo1=1, lo2=1)
    samples = [dip, LO, deep, LO, LO, LO, LO]
    state, codes = run(released(5, wake=0), samples, params)
    # +3, quiet, +6 restarts quiet, quiet, quiet ends, d at div 1, div 0 holds
    assert codes == [8, 8, 14, 14, 14, 15, 15]
    assert state.quiet == 0


def test_quiet_follows_the_wake_exit():
    params = Params(n_i=1, m=1, early_exit=True, quiet=2)
    ramp = [Inputs(lo=1, lo1=1)] * 8
    _, codes = run(released(), ramp + [Inputs(lo=1, lo1=0)] + [LO] * 3, params)
    assert codes[8:] == [2, 2, 2, 3]


def test_parameters_out_of_range_raise():
    with pytest.raises(ValueError):
        Params(n_i=5)
    with pytest.raises(ValueError):
        Params(m=0)
    with pytest.raises(ValueError):
        Params(hi_move="down5")
    with pytest.raises(ValueError):
        Params(quiet=4)
    with pytest.raises(ValueError):
        loop.Design(tap_hi=81)
    with pytest.raises(ValueError):
        loop.Design(t_capture=0.5)
    with pytest.raises(ValueError):
        loop.Design(t_capture=3.75)


# ---------------------------------------------------------------------------
# Capture timing
# ---------------------------------------------------------------------------
def climb(t_capture):
    """fast_cold from 0.85 V with 16 mA: lo high on every sample, one switch a capture."""
    plant = loop.make_plant("fast_cold", loop.read_table())
    design = replace(loop.Design(), n_i=1, t_capture=t_capture)
    trace = loop.simulate(plant, design, loop.Load.constant(16e-3), 8.0, v_start=0.85,
                          state=loop.running_state(0), fdr_en=0)
    return plant.table.delay_on, trace


def test_capture_on_the_next_rising_edge():
    t_on, trace = climb(2.5)
    # the sample at 0 moves the code at the edge at 2.5, none moves at 0
    assert [(t, code) for t, code, _ in trace.edges] == [(2.5, 1), (5.0, 2), (7.5, 3)]
    assert [t for t, _ in trace.units[1:3]] == pytest.approx([0.7 + t_on, 2.85 + t_on])
    assert [n for _, n in trace.units[1:3]] == [2, 3]


def test_capture_on_the_falling_edge_as_landed():
    t_on, trace = climb(1.25)
    assert [(t, code) for t, code, _ in trace.edges] == [(1.25, 1), (3.75, 2), (6.25, 3)]
    assert [t for t, _ in trace.units[1:3]] == pytest.approx([0.7 + t_on, 1.6 + t_on])


@pytest.mark.parametrize("t_capture, edges", [
    (2.5,  [5.0, 7.5, 10.0, 12.5, 15.0]),
    (1.25, [6.25, 8.75, 11.25, 13.75, 16.25]),
])
def test_capture_only_on_gated_edges(t_capture, edges):
    # en rises at 3 ns, so the gate passes the edges from 5 ns on and the
    # synchroniser lets the fourth capture move the code
    plant = loop.make_plant("fast_cold", loop.read_table())
    design = replace(loop.Design(), m=1, t_capture=t_capture)
    trace = loop.simulate(plant, design, loop.Load.constant(1e-3), 17.0, v_start=0.0,
                          en_start=0, en_edges=(3.0,))
    assert [t for t, _, _ in trace.edges] == pytest.approx(edges)
    assert [code for _, code, _ in trace.edges] == [0, 0, 0, 1, 2]


def test_capture_skips_the_edges_while_en_is_low():
    plant = loop.make_plant("typ", loop.read_table())
    trace = loop.simulate(plant, loop.Design(), loop.Load.constant(8e-3), 60.0,
                          state=loop.running_state(4), en_edges=(20.2, 40.2))
    gated = [t for t, _, rule in trace.edges if 20.2 < t < 40.2 + 0.1]
    assert gated == []
    assert [rule for t, _, rule in trace.edges if 20.1 <= t <= 20.3] == ["reset"]
    after = [(t, code) for t, code, rule in trace.edges if t > 40.2]
    assert after[:2] == [(42.5, 0), (45.0, 0)]


# ---------------------------------------------------------------------------
# Chosen design, short runs
# ---------------------------------------------------------------------------
def test_chosen_orbit_has_no_fast_move():
    rows = loop.read_table()
    for corner, load in (("fast_cold", 1e-3), ("slow_hot", 16e-3)):
        figures = scenarios.orbit(loop.make_plant(corner, rows), loop.Design(), load)
        assert figures["fast_moves"] == 0
        assert figures["ripple_pp"] < 0.040


def test_taps_clear_the_margin():
    design = loop.Design()
    assert loop.trip(design.tap_hi) - loop.TARGET_V > design_search.MARGIN_V
    assert loop.TARGET_V - loop.trip(design.tap_1) > design_search.MARGIN_V
    assert design_search.MARGIN_V == pytest.approx(0.01473, abs=1e-5)
    assert math.isclose(design_search.hi_tap(0.0188), 77)
    assert design_search.lo1_tap(0.0139) == 83


# ---------------------------------------------------------------------------
# Load sequences
# ---------------------------------------------------------------------------
def test_pwl_of_a_release_after_a_dwell():
    edges = scenarios.release_edges(25.0, 0)
    assert edges == [(150.0, 16), (175.0, 1)]
    assert scenarios.pwl(edges) == "PWL(0n 1 150n 1 151n 16 175n 16 176n 1)"


def test_return_edges_place_both_dwells():
    edges = scenarios.return_edges(100.0, 11, 12.5, 2)
    assert edges == [pytest.approx((156.6, 16)), pytest.approx((256.6, 11)),
                     pytest.approx((269.1, 16))]


def test_sequence_overshoot_grows_with_a_short_dwell():
    # slow_hot with the first rules: a 25 ns dwell releases while the code is
    # still near 24, so the overshoot exceeds that of a settled release
    plant = loop.make_plant("slow_hot", loop.read_table())
    design = replace(loop.Design(), n_i=2, hi_move="down6", quiet=0, guard=1, hi_guard=True,
                     windup=True, hi_hold=0, take_back=0, back_twice=False)
    short = scenarios.sequence(plant, design, scenarios.release_edges(25.0, 0))
    settled = scenarios.sequence(plant, design, scenarios.release_edges(600.0, 0))
    assert short["overshoot"] > settled["overshoot"] + 0.015
    assert 0.040 < settled["overshoot"] < 0.120


def test_offset_margin_and_its_inverse():
    assert design_search.margin(0.0046) == pytest.approx(0.02152, abs=1e-5)
    assert design_search.allowed_sigma(design_search.margin(0.003)) == pytest.approx(0.003)
    assert design_search.allowed_sigma(0.0171) == pytest.approx(0.00356, abs=1e-5)


# ---------------------------------------------------------------------------
# Comparator noise
# ---------------------------------------------------------------------------
def noisy_run(noise_v, seed, design=None, stop=400.0):
    plant = loop.make_plant("typ", loop.read_table())
    design = replace(design or loop.Design(), noise_v=noise_v)
    return loop.simulate(plant, design, loop.Load.constant(8e-3), stop,
                         state=loop.running_state(4), seed=seed)


def same(first, second):
    return (first.times, first.volts, first.cycles, first.edges, first.units) == \
        (second.times, second.volts, second.cycles, second.edges, second.units)


def test_zero_noise_ignores_the_seed():
    assert same(noisy_run(0.0, 1), noisy_run(0.0, 7))
    assert loop.Design().noise_v == 0.0


def test_noise_repeats_with_its_seed_only():
    assert same(noisy_run(2e-3, 3), noisy_run(2e-3, 3))
    assert not same(noisy_run(2e-3, 3), noisy_run(2e-3, 4))
    assert not same(noisy_run(2e-3, 3), noisy_run(0.0, 3))


def test_noise_is_drawn_for_each_comparator():
    # lo1 and lo2 moved onto the lo trip point: without noise the three
    # decisions always agree, with noise they part near 0.9 V
    design = loop.Design()
    aligned = replace(design, offset_lo1=loop.trip(80) - loop.trip(design.tap_1),
                      offset_lo2=loop.trip(80) - loop.trip(design.tap_2))
    quiet = noisy_run(0.0, 1, aligned)
    noisy = noisy_run(2e-3, 1, aligned)
    assert all(lo == lo1 == lo2 for _, _, _, lo, lo1, lo2 in quiet.cycles)
    assert any(not lo == lo1 == lo2 for _, _, _, lo, lo1, lo2 in noisy.cycles)


@pytest.mark.parametrize("noise_v", [-1e-3, float("nan"), float("inf")])
def test_bad_noise_raises(noise_v):
    with pytest.raises(ValueError):
        loop.Design(noise_v=noise_v)


# ---------------------------------------------------------------------------
# Input supply
# ---------------------------------------------------------------------------
def test_constant_supply_is_the_corner_vdd():
    plant = loop.make_plant("slow_hot", loop.read_table())
    load = loop.Load.steps(1e-3, [(100.0, 16e-3)])
    runs = [loop.simulate(plant, loop.Design(), load, 300.0, state=loop.running_state(1),
                          supply=supply)
            for supply in (None, loop.Supply.constant(plant.vdd))]
    assert same(*runs)


def test_supply_droops_through_r_in():
    plant = loop.make_plant("typ", loop.read_table())
    high = plant.switch_current(8, 0.9, 1.25)
    assert high > plant.switch_current(8, 0.9)
    undrooped = plant.scale * plant.table.current(8, 1.25, 0.9)
    assert high < undrooped
    assert high == pytest.approx(plant.table.current(8, 1.25 - plant.r_in * undrooped, 0.9))


def test_higher_supply_needs_fewer_switches():
    plant = loop.make_plant("typ", loop.read_table())
    supply = loop.Supply.steps(1.15, [(600.0, 1.25)])
    trace = loop.simulate(plant, loop.Design(), loop.Load.constant(16e-3), 1200.0,
                          state=loop.running_state(8), supply=supply)

    def mean_code(start, stop):
        codes = [code for t, code, _ in trace.edges if start <= t < stop]
        return sum(codes) / len(codes)

    assert mean_code(1000.0, 1200.0) < mean_code(300.0, 600.0) - 0.5


def test_supply_out_of_order_raises():
    with pytest.raises(ValueError):
        loop.Supply([(5.0, 1.2), (1.0, 1.3)])
    with pytest.raises(ValueError):
        loop.Supply([(0.0, float("nan"))])


# ---------------------------------------------------------------------------
# Take-back and hi hold
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("back_twice, expected", [(False, [8, 11, 11, 12, 9, 9]),
                                                    (True, [8, 11, 11, 12, 6, 6])])
def test_take_back_on_the_first_capture_with_lo_low(back_twice, expected):
    # lo2 adds six, lo1 three more and rule d one, then vout crosses the target
    params = Params(n_i=4, m=1, quiet=0, guard=2, hi_guard=False, take_back=3, back_twice=back_twice)
    samples = [Inputs(lo=1, lo1=1, lo2=1), Inputs(lo=1, lo1=1), LO, LO, HIGH, HIGH]
    _, codes = run(released(2, wake=0), samples, params)
    assert codes == expected


def test_take_back_is_owed_only_after_a_fast_up_move():
    params = Params(n_i=1, m=1, quiet=0, take_back=3)
    _, codes = run(released(8, wake=0), [LO, HIGH, HIGH], params)
    assert codes == [9, 8, 7]


def test_hi_cancels_the_take_back():
    params = Params(n_i=4, m=1, quiet=0, hi_guard=False, take_back=3, hi_move="down6")
    samples = [Inputs(lo=1, lo1=1), Inputs(hi=1), HIGH, HIGH]
    _, codes = run(released(4, wake=0), samples, params)
    # rule d takes the last switch on the fourth capture
    assert codes == [7, 1, 1, 0]


def test_take_back_is_dropped_while_fdr_en_is_low():
    # a debt left from before fdr_en fell would take switches back later
    params = Params(n_i=4, m=1, quiet=0, take_back=3)
    samples = [Inputs(lo=1, lo1=1), Inputs(lo=0, fdr_en=0), HIGH]
    state, codes = run(released(4, wake=0), samples, params)
    assert codes == [7, 7, 7] and state.owed == 0


@pytest.mark.parametrize("hi_hold, expected", [(0, [18, 12, 6, 0]), (1, [18, 18, 12, 12]),
                                                 (2, [18, 18, 18, 12])])
def test_hi_hold_ignores_hi_after_its_move(hi_hold, expected):
    # quiet keeps rule d out, so only rule a moves
    params = Params(n_i=1, m=1, hi_move="down6", quiet=3, hi_guard=False, hi_hold=hi_hold)
    _, codes = run(released(24, wake=0), [Inputs(hi=1)] * 4, params)
    assert codes == expected


def test_held_hi_lets_lo2_act():
    params = Params(n_i=4, m=1, hi_move="down6", quiet=3, guard=0, hi_guard=False, hi_hold=2)
    _, codes = run(released(12, wake=0), [Inputs(hi=1), Inputs(hi=1, lo2=1)], params)
    assert codes == [6, 12]


# ---------------------------------------------------------------------------
# Taps, sense load, clock delay and decision time
# ---------------------------------------------------------------------------
def first_assertion(trace, index):
    return next(t for t, *decisions in trace.cycles[1:] if decisions[index + 1])


def ramp_run(amps, v_start, **fields):
    """No switch and no P segment, so vout ramps at -amps / C through the
    trip points. Rule a at code 0 and rule d at saturation move nothing."""
    plant = loop.make_plant("typ", loop.read_table())
    design = replace(loop.Design(p_units=0), **fields)
    return loop.simulate(plant, design, loop.Load.constant(amps), 60.0, v_start=v_start,
                         state=loop.running_state(0), fdr_en=0)


@pytest.mark.parametrize("index, field, amps, v_start", [
    (0, "lag_hi", -2e-3, 0.925), (1, "lag_lo", 2e-3, 0.91)])
def test_tap_lag_delays_the_decision(index, field, amps, v_start):
    plain = first_assertion(ramp_run(amps, v_start), index)
    for lag in (2.0, 6.0):
        delay = first_assertion(ramp_run(amps, v_start, **{field: lag}), index) - plain
        assert lag - loop.PERIOD_NS < delay < lag + loop.PERIOD_NS


def test_tap_lag_acts_on_its_own_comparator_only():
    plain = first_assertion(ramp_run(-2e-3, 0.925), 0)
    others = dict(lag_lo=6.0, lag_lo1=6.0, lag_lo2=6.0)
    assert first_assertion(ramp_run(-2e-3, 0.925, **others), 0) == plain


def test_sense_load_discharges_vout_while_en_is_high():
    # above hi with code 0 no rule moves a switch
    plant = loop.make_plant("typ", loop.read_table())
    c_total = plant.c_out + loop.LADDER_CAP_F + 26 * plant.table.cap_on
    plant.g_sense = 1e-4
    design = loop.Design(p_units=0)
    held = loop.simulate(plant, design, loop.Load.constant(0.0), 100.0, v_start=0.95,
                         state=loop.running_state(0))
    assert held.volts[-1] == pytest.approx(0.95 * math.exp(-1e-4 * 100e-9 / c_total), abs=2e-5)
    assert 0.95 - held.volts[-1] == pytest.approx(4.75e-3, rel=0.02)
    assert not any(hi == 0 for _, _, hi, *_ in held.cycles)

    # the open ladder switch draws nothing
    off = loop.simulate(plant, design, loop.Load.constant(0.0), 100.0, v_start=0.95,
                        en_start=0)
    assert off.volts[-1] == 0.95


def test_clock_delay_moves_every_sample():
    plant = loop.make_plant("typ", loop.read_table())
    trace = loop.simulate(plant, loop.Design(t_clock=0.3), loop.Load.constant(2e-3), 20.0,
                          state=loop.running_state(1))
    assert [round(t, 9) for t, *_ in trace.cycles] == [round(0.3 + 2.5 * k, 9) for k in range(8)]


def test_clock_delay_keeps_the_gate_on_the_source_edge():
    # en rises with the source clock edge at 10 ns, so the gate passes 12.5 ns first
    plant = loop.make_plant("typ", loop.read_table())
    trace = loop.simulate(plant, loop.Design(t_clock=0.3), loop.Load.constant(2e-3), 20.0,
                          en_start=0, en_edges=(10.0,))
    assert trace.cycles[0][0] == pytest.approx(12.8)


@pytest.mark.parametrize("overdrive, expected", [
    (0.00125, 0.5), (0.0125, 0.4), (0.00125 * math.sqrt(10), 0.45),
    (-0.00125 * math.sqrt(10), 0.45),
    (0.0003, 0.5), (0.05, 0.4)])
def test_decision_time_against_overdrive(overdrive, expected):
    design = loop.Design(t_decide=0.5, t_large=0.4)
    assert design.decision_time(overdrive) == pytest.approx(expected)


def test_decision_time_without_a_large_figure_is_flat():
    assert loop.Design(t_decide=0.5).decision_time(0.05) == 0.5


def test_p_segment_turns_on_after_the_decision_time():
    plant = loop.make_plant("typ", loop.read_table())
    for t_large, decide in ((0.0, 0.5), (0.4, 0.5 - 0.1 * math.log(8) / math.log(10))):
        design = loop.Design(t_decide=0.5, t_large=t_large)
        trace = loop.simulate(plant, design, loop.Load.constant(0.0), 2.0, v_start=0.89,
                              state=loop.running_state(0))
        on = next(t for t, units in trace.units if units == design.p_units)
        assert on == pytest.approx(decide + plant.table.delay_on)


@pytest.mark.parametrize("fields", [{"lag_lo": -1.0}, {"lag_hi": float("nan")},
                                    {"t_large": 0.8}, {"t_large": -0.1}, {"t_clock": 2.5}])
def test_sense_core_fields_out_of_range_raise(fields):
    with pytest.raises(ValueError):
        loop.Design(**fields)
