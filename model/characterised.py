#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characterised.py         corner parameters from the model bench
# ---------------------------------------------------------------------------

import argparse
import json
import math
import shlex
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import switch_table  # noqa: E402
from loop import C_OUT_F, TABLE, Design, Plant, SwitchTable, read_table  # noqa: E402

KEYS        = ("corner", "vdd_v", "temp_c", "c_out_factor", "switch_rows", "t_decide_ns",
               "t_logic_ns", "trip_error_v", "noise_v", "offset_sigma_v", "source")
COMPARATORS = ("hi", "lo", "lo1", "lo2")
QUANTITIES  = ("current_ma", "delay_on_ns", "delay_off_ns", "cap_on_ff", "cap_off_ff")
TOLERANCE   = 1e-9


class CharacterisationError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def number(value, where, positive=False, non_negative=False):
    # bool is an int in Python, and a true/false in the file is a fault
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CharacterisationError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise CharacterisationError(f"{where} is {value!r}, not a finite number")
    if positive and value <= 0:
        raise CharacterisationError(f"{where} is {value!r}, must be above 0")
    if non_negative and value < 0:
        raise CharacterisationError(f"{where} is {value!r}, must not be negative")
    return value


def refuse_constant(token):
    # json reads NaN and Infinity unless told otherwise
    raise CharacterisationError(f"{token} is not a finite number")


def check(data, name):
    if not isinstance(data, dict):
        raise CharacterisationError(f"{name}: the file holds no JSON object")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise CharacterisationError(f"{name}: missing key {', '.join(missing)}")
    extra = sorted(set(data) - set(KEYS))
    if extra:
        raise CharacterisationError(f"{name}: unknown key {', '.join(extra)}")

    # corner and its locked conditions
    corner = data["corner"]
    if corner not in switch_table.CORNERS:
        raise CharacterisationError(f"{name}: corner {corner!r} is not one of "
                                    f"{', '.join(switch_table.CORNERS)}")
    _, vdd, temp, _, _, carea = switch_table.CORNERS[corner]
    for key, locked in (("vdd_v", vdd), ("temp_c", temp), ("c_out_factor", carea)):
        value = number(data[key], f"{name}: {key}")
        if abs(value - locked) > TOLERANCE:
            raise CharacterisationError(f"{name}: {key} is {value} but corner {corner} "
                                        f"has {locked}")

    # comparator figures
    number(data["t_decide_ns"], f"{name}: t_decide_ns", positive=True)
    number(data["t_logic_ns"], f"{name}: t_logic_ns", positive=True)
    number(data["noise_v"], f"{name}: noise_v", non_negative=True)
    number(data["offset_sigma_v"], f"{name}: offset_sigma_v", non_negative=True)
    errors = data["trip_error_v"]
    if not isinstance(errors, dict) or sorted(errors) != sorted(COMPARATORS):
        raise CharacterisationError(f"{name}: trip_error_v must hold exactly "
                                    f"{', '.join(COMPARATORS)}")
    for comparator in COMPARATORS:
        number(errors[comparator], f"{name}: trip_error_v.{comparator}")
    if not isinstance(data["source"], dict) or not data["source"]:
        raise CharacterisationError(f"{name}: source must be a JSON object naming the bench")

    # switch rows, then the table they make
    rows = data["switch_rows"]
    if not isinstance(rows, list) or not rows:
        raise CharacterisationError(f"{name}: switch_rows must be a non-empty list")
    for index, row in enumerate(rows):
        where = f"{name}: switch_rows[{index}]"
        if not isinstance(row, dict) or sorted(row) != sorted(switch_table.COLUMNS):
            raise CharacterisationError(f"{where} must hold exactly "
                                        f"{', '.join(switch_table.COLUMNS)}")
        if row["corner"] != corner:
            raise CharacterisationError(f"{where} is for corner {row['corner']!r}, "
                                        f"the file for {corner}")
        if row["quantity"] not in QUANTITIES:
            raise CharacterisationError(f"{where} has quantity {row['quantity']!r}")
        code = row["code"]
        if isinstance(code, bool) or not isinstance(code, int) or code < 1:
            raise CharacterisationError(f"{where} has code {code!r}, not a whole number above 0")
        for column in ("vin_v", "vout_v", "value"):
            number(row[column], f"{where}.{column}")
    try:
        SwitchTable(rows, corner)
    except ValueError as error:
        raise CharacterisationError(f"{name}: {error}") from None


def read(path, corner=None):
    """Characterisation of one corner, checked in full. `corner` names the one expected."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no characterisation file at {path}")
    try:
        data = json.loads(path.read_text(), parse_constant=refuse_constant)
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"{path}: not valid JSON, {error}") from None
    except CharacterisationError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    check(data, path)
    if corner is not None and data["corner"] != corner:
        raise CharacterisationError(f"{path} is for corner {data['corner']}, not {corner}")
    return data


# ---------------------------------------------------------------------------
# Plant and design
# ---------------------------------------------------------------------------
def plant(data):
    return Plant(name=data["corner"], vdd=data["vdd_v"], c_out=C_OUT_F * data["c_out_factor"],
                 table=SwitchTable(data["switch_rows"], data["corner"]))


def design(data, base=Design()):
    """base with the corner's trip errors as offsets, its decision time, its
    controller delay and its noise."""
    errors = data["trip_error_v"]
    return replace(base, offset_hi=errors["hi"], offset_lo=errors["lo"],
                   offset_lo1=errors["lo1"], offset_lo2=errors["lo2"],
                   t_decide=data["t_decide_ns"], t_logic=data["t_logic_ns"],
                   noise_v=data["noise_v"])


# ---------------------------------------------------------------------------
# Test case from the switch table
# ---------------------------------------------------------------------------
def example(rows, corner, t_decide_ns, trip_error_v, noise_v, offset_sigma_v, command, note=None,
            t_logic_ns=Design().t_logic):
    _, vdd, temp, _, _, carea = switch_table.CORNERS[corner]
    switch_rows = [{"corner": row["corner"], "quantity": row["quantity"],
                    "code": int(row["code"]), "vin_v": float(row["vin_v"]),
                    "vout_v": float(row["vout_v"]), "value": float(row["value"])}
                   for row in rows if row["corner"] == corner]
    source = {
        "bench": "none, test case",
        "generator": command,
        "switch_rows": f"model/switch_table.csv, corner {corner} "
                       "(switch cell alone in ngspice, python3 model/switch_table.py)",
        "comparator": "figures given on the generator's command line, "
                      "not measured by the model bench",
    }
    if note:
        source["note"] = note
    return {
        "corner": corner, "vdd_v": vdd, "temp_c": temp, "c_out_factor": carea,
        "switch_rows": switch_rows,
        "t_decide_ns": t_decide_ns,
        "t_logic_ns": t_logic_ns,
        "trip_error_v": dict(zip(COMPARATORS, trip_error_v)),
        "noise_v": noise_v,
        "offset_sigma_v": offset_sigma_v,
        "source": source,
    }


def dump(data):
    """JSON with one switch row a line."""
    items = []
    for key, value in data.items():
        if key == "switch_rows":
            rows = ",\n  ".join(json.dumps(row) for row in value)
            items.append(f' "{key}": [\n  {rows}\n ]')
        else:
            items.append(f" {json.dumps(key)}: {json.dumps(value, indent=None)}")
    return "{\n" + ",\n".join(items) + "\n}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterised corner parameters")
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check", help="read every file and print its figures")
    checking.add_argument("files", nargs="+")
    making = commands.add_parser("example", help="write a test case from the switch table")
    making.add_argument("--corner", required=True, choices=tuple(switch_table.CORNERS))
    making.add_argument("--t-decide-ns", type=float, required=True)
    making.add_argument("--trip-error-v", type=float, nargs=4, required=True,
                        metavar=("HI", "LO", "LO1", "LO2"))
    making.add_argument("--noise-v", type=float, required=True)
    making.add_argument("--offset-sigma-v", type=float, required=True)
    making.add_argument("--note", help="added to the source")
    making.add_argument("--table", default=str(TABLE))
    making.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    if args.command == "example":
        command = "python3 model/characterised.py " + shlex.join(
            sys.argv[1:] if argv is None else argv)
        data = example(read_table(args.table), args.corner, args.t_decide_ns,
                       args.trip_error_v, args.noise_v, args.offset_sigma_v, command, args.note)
        check(data, args.out)
        Path(args.out).write_text(dump(data))
        return 0

    for path in args.files:
        data = read(path)
        built = plant(data)
        corner = data["corner"]
        print(f"{corner}.file = {path}")
        print(f"{corner}.unit_ma_0v9 = {1e3 * built.unit(0.9):.4g}")
        print(f"{corner}.t_decide_ns = {data['t_decide_ns']:.4g}")
        print(f"{corner}.t_logic_ns = {data['t_logic_ns']:.4g}")
        for comparator in COMPARATORS:
            print(f"{corner}.trip_error_{comparator}_mv = "
                  f"{1e3 * data['trip_error_v'][comparator]:.4g}")
        print(f"{corner}.noise_mv = {1e3 * data['noise_v']:.4g}")
        print(f"{corner}.offset_sigma_mv = {1e3 * data['offset_sigma_v']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
