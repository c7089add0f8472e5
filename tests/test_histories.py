# ---------------------------------------------------------------------------
# test_histories.py        start grid and measures of the history search
# ---------------------------------------------------------------------------

import json
import math
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import itertools

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import histories  # noqa: E402
import loop       # noqa: E402
import records    # noqa: E402

CASE = str(ROOT / "tests" / "cases" / "characterisation_typ.json")
DESIGN = loop.Design()
CODES = tuple(range(loop.CODES + 1))


# ---------------------------------------------------------------------------
# Flag settings
# ---------------------------------------------------------------------------
def values_of(settings):
    seen = {}
    for setting in settings:
        for name, value in setting:
            seen.setdefault(name, set()).add(value)
    return seen


def test_flag_settings_are_the_reachable_ones():
    settings = histories.flag_settings(DESIGN)
    assert len(settings) == len(set(settings)) == 336
    assert values_of(settings) == {"lo1_armed": {0, 1}, "div": {0, 1, 2, 3},
                                   "guard": {0, 1, 2, 3}, "quiet": {0, 1, 2}, "held": {0, 1},
                                   "hi_wait": {0, 1, 2}, "owed": {0, 1, 2}}

    # closed under the controller: no decision leads out of the set
    params, known = DESIGN.controller, set(settings)
    for setting in settings[::17]:
        state = histories.Start(12, 0, 0.9, 0, 0, setting).state()
        for hi, lo, lo1, lo2 in itertools.product((0, 1), repeat=4):
            after = loop.next_state(state, loop.Inputs(hi=hi, lo=lo, lo1=lo1, lo2=lo2), params)
            assert tuple((name, getattr(after, name)) for name, _ in setting) in known


def test_flag_ranges_follow_the_rules():
    design = replace(DESIGN, n_i=3, guard=1, quiet=0, hi_hold=2, back_twice=True)
    assert len(histories.flag_settings(replace(DESIGN, n_i=2, guard=2, hi_hold=0,
                                                back_twice=False, take_back=0))) == 40
    seen = values_of(histories.flag_settings(design))
    assert seen["div"] == {0, 1, 2} and seen["guard"] == {0, 1} and seen["quiet"] == {0}
    assert seen["hi_wait"] == {0, 1, 2} and seen["owed"] == {0, 1, 2}


def test_every_state_field_is_a_flag_or_left_out():
    names = {f.name for f in fields(loop.State)}
    assert names == set(histories.flag_ranges(DESIGN)) | set(histories.NOT_FLAGS)


@dataclass(frozen=True)
class WiderState(loop.State):
    spare: int = 0


def test_a_new_state_field_needs_a_range(monkeypatch):
    monkeypatch.setattr(histories, "State", WiderState)
    with pytest.raises(ValueError, match="spare has no range"):
        histories.flag_settings(DESIGN)


@pytest.mark.parametrize("extra, message", [({"hi_wait": (0, 1)}, "outside flag_ranges"),
                                             ({"absent": (0, 1)}, "absent")])
def test_a_range_that_does_not_fit_the_rules_fails(monkeypatch, extra, message):
    # a range narrower than the controller reaches, or for a field State lacks
    ranges = histories.flag_ranges
    monkeypatch.setattr(histories, "flag_ranges", lambda design: dict(ranges(design), **extra))
    with pytest.raises(ValueError, match=message):
        histories.flag_settings(DESIGN)


def test_start_state_carries_the_flags():
    setting = (("lo1_armed", 0), ("div", 1), ("guard", 2), ("quiet", 1), ("held", 1))
    state = histories.Start(7, 0, 0.9, 0, 0, setting).state()
    assert (state.code, state.wake, state.sync1, state.sync2, state.sync3) == (7, 0, 1, 1, 1)
    assert (state.lo1_armed, state.div, state.guard, state.quiet, state.held) == (0, 1, 2, 1, 1)


# ---------------------------------------------------------------------------
# Start grid
# ---------------------------------------------------------------------------
def test_vout_levels_span_lo2_to_hi():
    levels = histories.vout_levels(DESIGN)
    trips = histories.trips(DESIGN)
    assert len(levels) == histories.VOUT_LEVELS
    assert levels[0] == pytest.approx(loop.trip(85) - 0.015)
    assert levels[-1] == pytest.approx(loop.trip(77) + 0.015)
    for name in ("lo2", "lo1", "lo", "hi"):
        assert any(a < trips[name] < b for a, b in zip(levels, levels[1:])), name
    shifted = histories.vout_levels(replace(DESIGN, offset_lo2=-0.01))
    assert shifted[0] == pytest.approx(levels[0] - 0.01)
    with pytest.raises(ValueError):
        histories.vout_levels(DESIGN, count=1)


def test_grid_runs_every_code_with_every_setting_and_point():
    stride, missing = histories.choose_stride(DESIGN, CODES)
    assert missing == 0
    starts = histories.grid(DESIGN, CODES, stride)
    settings = histories.flag_settings(DESIGN)
    points = histories.start_points(histories.vout_levels(DESIGN), histories.START_PHASES)
    assert len(starts) == len(CODES) * max(len(settings), len(points))
    assert {(s.code, s.flags) for s in starts} == {(c, f) for c in CODES for f in settings}
    assert {(s.code, s.level, s.lead, s.p_on) for s in starts} == {
        (c,) + point for c in CODES for point in points}
    assert histories.missing_pairs(starts, settings, histories.VOUT_LEVELS,
                                   histories.START_PHASES) == []


def test_a_poor_stride_is_caught():
    starts = histories.grid(DESIGN, CODES, 0)
    settings = histories.flag_settings(DESIGN)
    assert histories.missing_pairs(starts, settings, histories.VOUT_LEVELS,
                                   histories.START_PHASES) != []


# ---------------------------------------------------------------------------
# Measures on a trace
# ---------------------------------------------------------------------------
def bump_trace(last=0.89):
    # 0.95 V at 10 ns, back to 0.9 V at 20 ns, then 0.91 and `last` V
    return loop.Trace(times=[0.0, 10.0, 20.0, 300.0, 350.0, 400.0],
                      volts=[0.90, 0.95, 0.90, 0.90, 0.91, last],
                      edges=[(5.0, 10, "a"), (50.0, 9, "d"), (120.0, 15, "b"),
                             (390.0, 14, "")])


def test_late_peak_to_peak():
    trace = bump_trace()
    assert histories.peak_to_peak(trace, 300, 400) == pytest.approx(0.02)
    assert histories.peak_to_peak(trace, 0, 400) == pytest.approx(0.06)
    # window ends interpolated, 0.925 V at 5 and 15 ns
    assert histories.peak_to_peak(trace, 5, 15) == pytest.approx(0.025)


def test_settle_time():
    assert histories.settle_time(bump_trace(), 0, 400) == pytest.approx(15.0)
    assert histories.settle_time(bump_trace(), 20, 400) == 0.0
    assert histories.settle_time(bump_trace(last=0.94), 0, 400) == math.inf
    low = loop.Trace(times=[0.0, 100.0, 200.0], volts=[0.80, 0.90, 0.90])
    # 0.875 V crossed on the way up at 75 ns
    assert histories.settle_time(low, 0, 200) == pytest.approx(75.0)
    assert histories.settle_time(low, 50, 200) == pytest.approx(25.0)


def test_last_fast_move():
    trace = bump_trace()
    assert histories.last_fast_move(trace, 0, 100) == pytest.approx(5.0)
    assert histories.last_fast_move(trace, 0, 400) == pytest.approx(120.0)
    assert histories.last_fast_move(trace, 100, 400) == pytest.approx(20.0)
    assert histories.last_fast_move(trace, 130, 400) is None


def test_most_conducting():
    trace = loop.Trace(units=[(0.0, 12), (20.0, 6), (30.0, 0), (300.0, 2), (302.0, 0)])
    assert histories.most_conducting(trace, 100, 200) == 0
    assert histories.most_conducting(trace, 100, 400) == 2
    assert histories.most_conducting(trace, 25, 400) == 6
    assert histories.most_conducting(trace, 0, 10) == 12
    with pytest.raises(ValueError, match="no switch count"):
        histories.most_conducting(loop.Trace(), 0, 10)


def test_idle_above():
    trace = loop.Trace(times=[0.0, 100.0, 200.0], volts=[1.0, 0.95, 0.90],
                       units=[(0.0, 0), (150.0, 2)])
    assert histories.idle_above(trace, 50, 0.935)
    assert not histories.idle_above(trace, 50, 0.98)
    assert not histories.idle_above(trace, 160, 0.9)


def test_measures_refuse_bad_traces():
    with pytest.raises(ValueError, match="outside"):
        histories.peak_to_peak(bump_trace(), 300, 500)
    with pytest.raises(ValueError, match="not finite"):
        histories.peak_to_peak(bump_trace(last=math.nan), 300, 400)
    with pytest.raises(ValueError, match="not finite"):
        histories.settle_time(bump_trace(last=math.inf), 0, 400)
    with pytest.raises(ValueError):
        histories.peak_to_peak(loop.Trace(times=[], volts=[]), 0, 1)


# ---------------------------------------------------------------------------
# Lead before the first edge
# ---------------------------------------------------------------------------
def test_lead_moves_vout_by_the_net_current():
    plant = loop.make_plant("typ")
    load = loop.Load.constant(1e-3)
    c_total = plant.c_out + loop.LADDER_CAP_F + (loop.CODES + DESIGN.p_units) * plant.table.cap_on
    for units in (6, 20):
        moved = histories.preroll(plant, DESIGN, load, 0.9, units, 2.0) - 0.9
        current = plant.switch_current(units, 0.9 + moved / 2) - 1e-3
        assert moved == pytest.approx(current / c_total * 2e-9, rel=0.02)
    falling = histories.preroll(plant, DESIGN, loop.Load.constant(16e-3), 0.9, 0, 2.0) - 0.9
    assert falling == pytest.approx(-16e-3 / c_total * 2e-9, rel=0.05)
    assert histories.preroll(plant, DESIGN, load, 0.9, 20, 0.0) == 0.9


def test_start_with_no_lead_is_a_plain_run():
    plant = loop.make_plant("typ")
    start = histories.Start(6, 3, 0.87, 0, 1, histories.flag_settings(DESIGN)[5])
    trace = histories.start_run(plant, DESIGN, 8e-3, start, stop_ns=50)
    plain = loop.simulate(plant, DESIGN, loop.Load.constant(8e-3), 50, v_start=0.87,
                          state=start.state(), latch_lo=1, seed=histories.NOISE_SEED)
    assert trace.volts == plain.volts and trace.edges == plain.edges


def test_a_fall_from_overshoot_is_run_again():
    # code 24 at 1 mA and fast_cold overshoots to about 1.2 V, and 1 mA takes
    # some 500 ns to bring vout back
    job = (("table", "fast_cold"), 1e-3, 0.04, 24, 5)
    corner, amps, code, summary, cpu = histories.start_case(job)
    assert (corner, amps, code, summary["count"]) == ("fast_cold", 1e-3, 24, 336)
    assert summary["worst"][0] > 0.04 and summary["worst"][1] > 10
    assert summary["falling"] > 0 and summary["unrecovered"] == 0
    assert 0.005 < summary["orbit"][0] < 0.03
    assert summary["trapped"] == summary["over_limit"] == 0 and cpu > 0


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------
def test_supply_steps_stay_in_range():
    assert histories.supply_steps(1.08) == [(1.08, 1.18)]
    assert histories.supply_steps(1.32) == [(1.32, 1.22)]
    assert histories.supply_steps(1.2) == [(1.2, 1.3), (1.2, 1.1)]
    with pytest.raises(ValueError, match="outside"):
        histories.supply_steps(1.4)
    with pytest.raises(ValueError, match="no step"):
        histories.supply_steps(1.2, step=0.2)


def test_step_case_repeats_for_two_workers():
    jobs = [(("table", "typ"), 16, 1), (("file", CASE), 1, 8)]
    one, two = records.run(histories.step_case, jobs, 1), records.run(histories.step_case, jobs, 2)
    assert [r[:3] for r in one] == [r[:3] for r in two]
    corner, pair, runs, _ = one[0]
    assert (corner, pair, sorted(runs)) == ("typ", (16, 1), list(range(histories.STEP_PHASES)))
    for figures in runs.values():
        assert 0 < figures["late_pp"] < 0.05
        assert 0 <= figures["settle"] < histories.STEP_AFTER_NS


# ---------------------------------------------------------------------------
# Limits and command line
# ---------------------------------------------------------------------------
def test_ripple_limits_come_from_the_locked_rows(tmp_path):
    assert histories.ripple_limits() == {1: 0.04, 8: 0.04, 16: 0.04}
    text = histories.LIMITS.read_text().replace('name   = "ripple_8ma"', 'name   = "other"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="ripple_8ma"):
        histories.ripple_limits(path)
    with pytest.raises(FileNotFoundError):
        histories.ripple_limits(tmp_path / "absent.toml")


def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        histories.main(["--characterisation", str(tmp_path / "absent.json"),
                        "--out", str(tmp_path / "x.rst")])


def test_garbled_characterisation_fails(tmp_path):
    data = json.loads(Path(CASE).read_text())
    data["trip_error_v"]["lo2"] = "low"
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="lo2"):
        histories.main(["--characterisation", str(path), "--out", str(tmp_path / "x.rst")])


def test_bad_options_fail(tmp_path):
    for argv in (["--codes", "25"], ["--workers", "0"],
                 ["--corner", "typ", "--characterisation", CASE]):
        with pytest.raises(SystemExit):
            histories.main(argv + ["--out", str(tmp_path / "x.rst")])
    with pytest.raises(ValueError, match="ripple_4ma"):
        histories.main(["--corner", "typ", "--loads-ma", "4", "--out", str(tmp_path / "x.rst")])


def test_short_search_names_its_command(tmp_path, capsys):
    out = tmp_path / "histories.rst"
    argv = ["--characterisation", CASE, "--codes", "12", "--loads-ma", "1", "16",
            "--workers", "2", "--out", str(out)]
    assert histories.main(argv) == 0
    text = out.read_text()
    assert text.startswith(f".. generated by python3 model/histories.py --characterisation {CASE}")
    assert f"``{CASE}``" in text
    for name in (".. table: starts", ".. table: load steps", ".. table: supply steps"):
        assert name in text
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("typ 1 mA: starts") and lines[1].startswith("typ 16 mA: starts")
    assert "of 336 falling at 300 ns" in lines[0] and "steps in" in lines[0]
