# ---------------------------------------------------------------------------
# test_characterised.py    reading of the characterisation files
# ---------------------------------------------------------------------------

import copy
import json
import shlex
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterised  # noqa: E402
import loop           # noqa: E402

from characterised import CharacterisationError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "characterisation_typ.json"


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
@pytest.fixture
def data():
    return json.loads(CASE.read_text())


def written(tmp_path, data, name="corner.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


# ---------------------------------------------------------------------------
# Test case
# ---------------------------------------------------------------------------
def test_case_builds_the_typ_plant():
    data = characterised.read(CASE)
    built = characterised.plant(data)
    table = loop.make_plant("typ", loop.read_table())
    assert (built.name, built.vdd, built.c_out) == (table.name, table.vdd, table.c_out)
    for vin in (1.1, 1.2, 1.3):
        for vout in (0.0, 0.45, 0.9):
            assert built.table.current(5, vin, vout) == table.table.current(5, vin, vout)
    assert (built.table.delay_on, built.table.cap_on) == (table.table.delay_on,
                                                          table.table.cap_on)


def test_case_sets_the_design():
    data = characterised.read(CASE)
    design = characterised.design(data, loop.Design(m=4))
    assert design.m == 4
    assert (design.offset_hi, design.offset_lo, design.offset_lo1, design.offset_lo2) == (
        -0.0015, 0.001, 0.0, 0.0005)
    assert design.t_decide == 0.436
    assert design.noise_v == 0.0004
    assert (design.lag_hi, design.lag_lo, design.lag_lo1, design.lag_lo2) == (
        1.751, 1.657, 1.499, 1.351)
    assert (design.start_hi, design.start_lo2, design.t_start) == (0.0183, 0.0225, 9.55)
    assert (design.t_large, design.t_clock) == (0.36, 0.2755)
    assert characterised.plant(data).g_sense == 0.0001001


def test_case_names_its_generator(data, tmp_path):
    assert "test case" in data["source"]["bench"]
    command = data["source"]["generator"]
    assert command.startswith("python3 model/characterised.py example ")

    # the same command, writing elsewhere, gives the same file
    arguments = shlex.split(command)[2:]
    arguments[arguments.index("--out") + 1] = str(tmp_path / "again.json")
    assert characterised.main(arguments) == 0
    again = json.loads((tmp_path / "again.json").read_text())
    for figures in (again, data):
        figures["source"].pop("generator")
    assert again == data


def test_check_prints_the_figures(capsys):
    assert characterised.main(["check", str(CASE)]) == 0
    assert "typ.unit_ma_0v9 = 2.092" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Faults
# ---------------------------------------------------------------------------
def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        characterised.read(tmp_path / "absent.json")


@pytest.mark.parametrize("key", characterised.KEYS)
def test_missing_key_raises(tmp_path, data, key):
    del data[key]
    with pytest.raises(CharacterisationError, match=key):
        characterised.read(written(tmp_path, data))


@pytest.mark.parametrize("path, value", [
    (("t_decide_ns",), "0.5"),
    (("t_decide_ns",), 0.0),
    (("noise_v",), -1e-4),
    (("noise_v",), None),
    (("vdd_v",), True),
    (("offset_sigma_v",), [0.0046]),
    (("trip_error_v", "lo"), "x"),
    (("tap_lag_ns", "lo"), -0.1),
    (("tap_lag_ns", "lo2"), "1.3"),
    (("t_large_ns",), 0.5),
    (("t_clock_ns",), 2.5),
    (("t_clock_ns",), -0.1),
    (("sense_load_s",), -1e-4),
    (("start_error_v", "hi"), None),
    (("t_start_ns",), -1.0),
    (("switch_rows", 10, "value"), None),
    (("switch_rows", 10, "code"), 1.5),
    (("switch_rows", 10, "quantity"), "current"),
    (("source",), {}),
])
def test_garbled_value_raises(tmp_path, data, path, value):
    target = data
    for step in path[:-1]:
        target = target[step]
    target[path[-1]] = value
    with pytest.raises(CharacterisationError):
        characterised.read(written(tmp_path, data))


@pytest.mark.parametrize("token", ["NaN", "Infinity", "-Infinity"])
def test_non_finite_token_raises(tmp_path, token):
    text = CASE.read_text().replace('"noise_v": 0.0004', f'"noise_v": {token}')
    assert token in text
    path = tmp_path / "corner.json"
    path.write_text(text)
    with pytest.raises(CharacterisationError, match="finite"):
        characterised.read(path)


def test_truncated_file_raises(tmp_path):
    path = tmp_path / "corner.json"
    path.write_text(CASE.read_text()[:2000])
    with pytest.raises(CharacterisationError, match="JSON"):
        characterised.read(path)


def test_unknown_key_raises(tmp_path, data):
    data["noise"] = 0.001
    with pytest.raises(CharacterisationError, match="unknown key noise"):
        characterised.read(written(tmp_path, data))


@pytest.mark.parametrize("key", ["trip_error_v", "tap_lag_ns", "start_error_v"])
def test_comparator_figures_need_every_comparator(tmp_path, data, key):
    del data[key]["lo2"]
    with pytest.raises(CharacterisationError, match=key):
        characterised.read(written(tmp_path, data))


def test_switch_rows_need_the_delays(tmp_path, data):
    data["switch_rows"] = [row for row in data["switch_rows"]
                           if row["quantity"] != "delay_off_ns"]
    with pytest.raises(CharacterisationError, match="delay_off_ns"):
        characterised.read(written(tmp_path, data))


def test_ragged_switch_grid_raises(tmp_path, data):
    del data["switch_rows"][5]
    with pytest.raises(CharacterisationError):
        characterised.read(written(tmp_path, data))


# ---------------------------------------------------------------------------
# Wrong corner
# ---------------------------------------------------------------------------
def test_unknown_corner_raises(tmp_path, data):
    data["corner"] = "nokit"
    with pytest.raises(CharacterisationError, match="nokit"):
        characterised.read(written(tmp_path, data))


@pytest.mark.parametrize("key, value", [("vdd_v", 1.08), ("temp_c", 125), ("c_out_factor", 1.1)])
def test_conditions_of_another_corner_raise(tmp_path, data, key, value):
    data[key] = value
    with pytest.raises(CharacterisationError, match=key):
        characterised.read(written(tmp_path, data))


def test_relabelled_corner_raises(tmp_path, data):
    # typ's rows and conditions under slow_hot's name
    data["corner"] = "slow_hot"
    with pytest.raises(CharacterisationError, match="slow_hot"):
        characterised.read(written(tmp_path, data))


def test_row_of_another_corner_raises(tmp_path, data):
    data["switch_rows"][0] = dict(data["switch_rows"][0], corner="fast_cold")
    with pytest.raises(CharacterisationError, match="fast_cold"):
        characterised.read(written(tmp_path, data))


def test_expected_corner_is_checked():
    assert characterised.read(CASE, corner="typ")["corner"] == "typ"
    with pytest.raises(CharacterisationError, match="not slow_cold"):
        characterised.read(CASE, corner="slow_cold")


def test_file_is_not_changed_by_reading(data):
    before = copy.deepcopy(data)
    characterised.plant(data)
    characterised.design(data)
    assert data == before
