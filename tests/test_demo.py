# ---------------------------------------------------------------------------
# test_demo.py             deck, progress and figures of the demo
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import demo  # noqa: E402

CORE = """* stand-in for the extracted core
.subckt sense_core vout vref clk_g en vin vss hi lo lo1 lo2
R1 vout vss 1k
.ends sense_core
"""

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


@pytest.fixture
def deck(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(CORE)
    return demo.deck(netlist)


def test_deck_takes_the_core_from_the_extracted_netlist(deck, tmp_path):
    assert f".include {tmp_path / 'core.spice'}" in deck
    assert ".subckt sense_core" not in deck.lower()
    assert ".subckt maedro" in deck


def test_deck_runs_once_with_the_configured_options(deck):
    assert "method=gear" in deck
    control = deck[deck.index(".control"):]
    lines = control.split("\n")
    assert lines[1] == "run" and lines[4] == "quit"
    assert lines[3].split()[:4] == ["wrdata", "waveform.txt", "v(vout)", "v(xdut.on0)"]
    assert len(lines[3].split()) == 2 + 1 + 24


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(demo.DemoError):
        demo.deck(tmp_path / "none.spice")


def test_netlist_without_the_core_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(demo.DemoError):
        demo.deck(netlist)


def test_stop_time_of_the_bench(deck):
    assert demo.stop_time(deck) == pytest.approx(1590e-9)


def test_deck_without_tran_fails():
    with pytest.raises(demo.DemoError):
        demo.stop_time("* no analysis\n.end\n")

# ---------------------------------------------------------------------------
# Progress and figures
# ---------------------------------------------------------------------------


def test_progress_from_the_reference_value():
    assert demo.progress(" Reference value :  4.35000e-07\r", 870e-9) == pytest.approx(0.5)
    assert demo.progress(" Reference value :  9.00000e-07\r", 870e-9) == 1.0


def test_other_lines_give_no_progress():
    assert demo.progress("Reference value : nothing", 870e-9) is None
    assert demo.progress("wake_time_ns = 1.352e+02", 870e-9) is None


def test_figures_read_from_the_log():
    names = ["wake_time_ns", "wake_peak_v", "dc_error_2ma_mv", "dc_error_8ma_mv",
             "dc_error_16ma_mv", "ripple_1ma_mv", "ripple_8ma_mv", "ripple_16ma_mv",
             "ripple_worst_mv", "fast_shifts"]
    log = [f"{name:20s}=  {index + 0.5:.5e}" for index, name in enumerate(names)]
    found = demo.figures(log)
    assert list(found) == names
    assert found["dc_error_8ma_mv"] == pytest.approx(3.5)
    assert found["wake_peak_v"] == pytest.approx(1.5)


def test_failed_measure_fails():
    log = ["wake_time_ns        =   failed"]
    with pytest.raises(demo.DemoError):
        demo.figures(log)
