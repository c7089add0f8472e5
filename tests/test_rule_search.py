# ---------------------------------------------------------------------------
# test_rule_search.py      unit tests of the rule comparison
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop         # noqa: E402
import rule_search  # noqa: E402


def figures(ripple=10.0, history=10.0, fast=0, under=80.0, over=80.0, peak=0.92):
    return {"ripple_worst_mv": ripple, "history_mv": history, "fast_shifts": fast,
            "undershoot_mv": under, "overshoot_mv": over, "wake_peak_v": peak}


def test_summary_takes_the_worst_corner_and_counts_misses():
    by_corner = {"typ": figures(ripple=12.0, history=45.0), "fast_cold": figures(over=121.0, fast=2)}
    missed, ripple, fast, under, over, peak = rule_search.summary(by_corner)
    assert (ripple, fast, under, over) == (45.0, 2, 80.0, 121.0)
    assert missed == 3


@pytest.mark.parametrize("field, value", [("ripple", 40.1), ("history", 40.1), ("under", 120.1),
                                           ("peak", 0.951), ("fast", 1)])
def test_each_limit_counts_once(field, value):
    assert rule_search.summary({"typ": figures(**{field: value})})[0] == 1
    assert rule_search.summary({"typ": figures()})[0] == 0


def test_a_lasting_orbit_is_seen_after_a_step():
    # the first rules lock into a hi and lo2 orbit after a full step at typ
    # once the taps lag vout as on the extracted core
    plant = loop.make_plant("typ")
    first = loop.Design(n_i=2, guard=2, hi_hold=0, take_back=0, back_twice=False,
                        hi_move="half_min3", lag_hi=1.5, lag_lo=1.5, lag_lo1=1.5, lag_lo2=1.5)
    chosen = loop.Design(lag_hi=1.5, lag_lo=1.5, lag_lo1=1.5, lag_lo2=1.5)
    assert rule_search.histories_of(plant, first) > 80.0
    assert rule_search.histories_of(plant, chosen) < 40.0
