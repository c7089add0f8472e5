# ---------------------------------------------------------------------------
# test_compare.py          loop model against a transistor run
# ---------------------------------------------------------------------------

import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import compare  # noqa: E402
import loop     # noqa: E402


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------
def raw_text(names, rows, binary):
    head = ("Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
            + "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names)))
    if binary:
        values = [x for row in rows for x in row]
        return head.encode() + b"Binary:\n" + struct.pack(f"<{len(values)}d", *values)
    body = "".join(f" {k}\t{row[0]:.9e}\n" + "".join(f"\t{x:.9e}\n" for x in row[1:])
                   for k, row in enumerate(rows))
    return (head + "Values:\n" + body).encode()


ROWS = [(0.0, 0.9, 0.0), (1e-9, 0.91, 1.2), (2e-9, 0.92, 0.0)]


@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_is_read(tmp_path, binary):
    path = tmp_path / "out.raw"
    path.write_bytes(raw_text(["time", "v(vout)", "v(xdut.clk_g)"], ROWS, binary))
    vectors = compare.read_raw(path)
    assert sorted(vectors) == ["time", "vout", "xdut.clk_g"]
    assert list(vectors["vout"]) == pytest.approx([0.9, 0.91, 0.92])
    assert list(vectors["time"]) == pytest.approx([0.0, 1e-9, 2e-9])


@pytest.mark.parametrize("binary", [True, False])
def test_cut_raw_file_fails(tmp_path, binary):
    path = tmp_path / "out.raw"
    path.write_bytes(raw_text(["time", "v(vout)", "v(xdut.clk_g)"], ROWS, binary)[:-20])
    with pytest.raises(compare.CompareError):
        compare.read_raw(path)


def test_file_that_is_not_raw_fails(tmp_path):
    path = tmp_path / "out.raw"
    path.write_text("model bench: 1 to 16 mA step\n.end\n")
    with pytest.raises(compare.CompareError):
        compare.read_raw(path)


# ---------------------------------------------------------------------------
# Captures
# ---------------------------------------------------------------------------
def synthetic_run(edges=6, codes=(0, 3, 3, 9, 4, 4), lo=(1, 1, 0, 0, 1, 1), vdd=1.2):
    """clk_g rising 0.25 ns after each source edge, decisions latched 0.5 ns
    after a sample, on[] moving 0.5 ns after a capture, vout a ramp."""
    times = np.arange(0.0, 2.5 * edges + 2.5, 0.01)
    phase = (times - 0.25) % 2.5
    vectors = {"time": times * 1e-9,
               "vout": 0.9 + 0.001 * times,
               "xdut.clk_g": np.where((phase < 1.25) & (times >= 0.25), vdd, 0.0)}
    for name in compare.DECISIONS:
        level = np.zeros_like(times)
        if name == "lo":
            for k, value in enumerate(lo):
                level[times >= 0.25 + 2.5 * k + 0.5] = vdd * value
        vectors[f"xdut.{name}"] = level
    for bit in range(loop.CODES):
        level = np.zeros_like(times)
        for k, code in enumerate(codes):
            level[times >= 0.25 + 2.5 * k + 0.5] = vdd if bit < code else 0.0
        vectors[f"xdut.on{bit}"] = level
    return vectors


def test_captures_of_a_known_run():
    captures = compare.transistor_captures(synthetic_run(), 1.2)
    assert [c.index for c in captures] == [0, 1, 2, 3, 4, 5]
    assert [c.time for c in captures] == pytest.approx([0.25 + 2.5 * k for k in range(6)],
                                                       abs=0.011)
    assert [c.code for c in captures] == [0, 3, 3, 9, 4, 4]
    assert [c.lo for c in captures] == [1, 1, 0, 0, 1, 1]
    assert [c.decisions for c in captures[:3]] == [".L..", ".L..", "...."]
    assert captures[2].vout == pytest.approx(0.9 + 0.001 * 5.25, abs=2e-5)


def test_captures_need_every_saved_node():
    vectors = synthetic_run()
    del vectors["xdut.on7"]
    with pytest.raises(compare.CompareError, match="on7"):
        compare.transistor_captures(vectors, 1.2)


def test_rising_edges_at_half_swing():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    clock = np.array([0.0, 1.2, 0.0, 0.6, 1.2])
    assert list(compare.rising_edges(times, clock, 0.6)) == pytest.approx([0.5, 3.0])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def test_window_of_a_triangle():
    times = [0.0, 10.0, 20.0, 30.0, 40.0]
    volts = [0.86, 0.94, 0.86, 0.94, 0.86]
    figures = compare.window_figures(times, volts, 0.0, 40.0)
    assert figures["pp"] == pytest.approx(0.08)
    assert figures["mean"] == pytest.approx(0.90)
    part = compare.window_figures(times, volts, 5.0, 10.0)
    assert part["pp"] == pytest.approx(0.04)
    assert part["mean"] == pytest.approx(0.92)


def test_window_outside_the_run_fails():
    with pytest.raises(compare.CompareError):
        compare.window_figures([0.0, 10.0], [0.9, 0.91], 5.0, 20.0)


def test_agreement_pairs_captures_by_edge():
    def capture(index, vout, lo, code):
        return compare.Capture(index, 2.5 * index, vout, 0, lo, 0, 0, code)

    transistor = [capture(k, 0.90, k % 2, k) for k in range(10)]
    model = [capture(k, 0.91, k % 2, k if k < 6 else 0) for k in range(2, 12)]
    counts, pairs = compare.agreement(transistor, model, 5.0, 22.5)
    assert counts["edges"] == 8 and len(pairs) == 8
    assert counts["same_decisions"] == 8
    assert counts["same_code"] == 4
    assert counts["vout_rms"] == pytest.approx(0.01)
    with pytest.raises(compare.CompareError):
        compare.agreement(transistor, model, 40.0, 50.0)


# ---------------------------------------------------------------------------
# Hand-run decks
# ---------------------------------------------------------------------------
DECK = """title
.save v(vout)
.tran 250p 230n
.control
run
meas tran low min v(vout) from=100n to=230n
set filetype=ascii
write vout.raw v(vout)
.endc
.end
"""


def test_widened_deck_saves_the_decisions_and_runs_on():
    text = compare.widen(DECK, 600.0)
    assert ".tran 250p 600n" in text
    assert "meas tran low min v(vout) from=100n to=600n" in text
    assert "set filetype=binary" in text
    for node in ("v(xdut.clk_g)", "v(xdut.lo2)", "v(xdut.on23)", "v(xdut.xsense.t_0)"):
        assert node in text.split(".save", 1)[1].splitlines()[0]
    assert "write out.raw v(vout)" in text


@pytest.mark.parametrize("text", [DECK.replace(".save v(vout)\n", ""),
                                  DECK.replace(".save v(vout)\n", ".save v(vout)\n.save v(vin)\n")])
def test_deck_without_one_save_line_fails(text):
    with pytest.raises(compare.CompareError):
        compare.widen(text)


def test_every_case_keeps_its_window_inside_the_run():
    for case in compare.CASES.values():
        start, stop = case.window_ns
        assert case.en_ns < start < stop <= case.stop_ns
