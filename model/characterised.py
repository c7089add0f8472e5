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
from loop import C_OUT_F, PERIOD_NS, TABLE, Design, Plant, SwitchTable, read_table  # noqa: E402

KEYS        = ("corner", "vdd_v", "temp_c", "c_out_factor", "switch_rows", "t_decide_ns",
               "t_large_ns", "t_logic_ns", "t_clock_ns", "trip_error_v", "tap_lag_ns",
               "start_error_v", "t_start_ns", "sense_load_s", "noise_v", "offset_sigma_v",
               "source")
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

    # comparator and sense core figures
    number(data["t_decide_ns"], f"{name}: t_decide_ns", positive=True)
    number(data["t_large_ns"], f"{name}: t_large_ns", positive=True)
    if data["t_large_ns"] > data["t_decide_ns"]:
        raise CharacterisationError(f"{name}: t_large_ns is above t_decide_ns, so a larger "
                                    "overdrive would decide later")
    number(data["t_logic_ns"], f"{name}: t_logic_ns", positive=True)
    number(data["t_clock_ns"], f"{name}: t_clock_ns", non_negative=True)
    if data["t_clock_ns"] >= PERIOD_NS:
        raise CharacterisationError(f"{name}: t_clock_ns is a clock period or more")
    number(data["sense_load_s"], f"{name}: sense_load_s", non_negative=True)
    number(data["t_start_ns"], f"{name}: t_start_ns", non_negative=True)
    number(data["noise_v"], f"{name}: noise_v", non_negative=True)
    number(data["offset_sigma_v"], f"{name}: offset_sigma_v", non_negative=True)
    for key, sign in (("trip_error_v", {}), ("tap_lag_ns", {"non_negative": True}),
                      ("start_error_v", {})):
        values = data[key]
        if not isinstance(values, dict) or sorted(values) != sorted(COMPARATORS):
            raise CharacterisationError(f"{name}: {key} must hold exactly "
                                        f"{', '.join(COMPARATORS)}")
        for comparator in COMPARATORS:
            number(values[comparator], f"{name}: {key}.{comparator}", **sign)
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
                 table=SwitchTable(data["switch_rows"], data["corner"]),
                 g_sense=data["sense_load_s"])


def design(data, base=Design()):
    """base with the corner's trip errors as offsets, its decision times, tap
    lags, clock and controller delays and its noise."""
    errors, lags, starts = data["trip_error_v"], data["tap_lag_ns"], data["start_error_v"]
    return replace(base, offset_hi=errors["hi"], offset_lo=errors["lo"],
                   offset_lo1=errors["lo1"], offset_lo2=errors["lo2"],
                   lag_hi=lags["hi"], lag_lo=lags["lo"], lag_lo1=lags["lo1"],
                   lag_lo2=lags["lo2"], start_hi=starts["hi"], start_lo=starts["lo"],
                   start_lo1=starts["lo1"], start_lo2=starts["lo2"],
                   t_start=data["t_start_ns"], t_decide=data["t_decide_ns"],
                   t_large=data["t_large_ns"], t_logic=data["t_logic_ns"],
                   t_clock=data["t_clock_ns"], noise_v=data["noise_v"])


# ---------------------------------------------------------------------------
# Test case from the switch table
# ---------------------------------------------------------------------------
def example(rows, corner, t_decide_ns, trip_error_v, noise_v, offset_sigma_v, command, note=None,
            t_logic_ns=Design().t_logic, t_large_ns=None, tap_lag_ns=(0.0, 0.0, 0.0, 0.0),
            sense_load_s=0.0, t_clock_ns=0.0, start_error_v=(0.0, 0.0, 0.0, 0.0),
            t_start_ns=0.0):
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
        "t_large_ns": t_decide_ns if t_large_ns is None else t_large_ns,
        "t_logic_ns": t_logic_ns,
        "t_clock_ns": t_clock_ns,
        "trip_error_v": dict(zip(COMPARATORS, trip_error_v)),
        "tap_lag_ns": dict(zip(COMPARATORS, tap_lag_ns)),
        "start_error_v": dict(zip(COMPARATORS, start_error_v)),
        "t_start_ns": t_start_ns,
        "sense_load_s": sense_load_s,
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
    making.add_argument("--t-large-ns", type=float, required=True)
    making.add_argument("--t-clock-ns", type=float, required=True)
    making.add_argument("--tap-lag-ns", type=float, nargs=4, required=True,
                        metavar=("HI", "LO", "LO1", "LO2"))
    making.add_argument("--sense-load-s", type=float, required=True)
    making.add_argument("--start-error-v", type=float, nargs=4, required=True,
                        metavar=("HI", "LO", "LO1", "LO2"))
    making.add_argument("--t-start-ns", type=float, required=True)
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
                       args.trip_error_v, args.noise_v, args.offset_sigma_v, command, args.note,
                       t_large_ns=args.t_large_ns, tap_lag_ns=args.tap_lag_ns,
                       sense_load_s=args.sense_load_s, t_clock_ns=args.t_clock_ns,
                       start_error_v=args.start_error_v, t_start_ns=args.t_start_ns)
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
        print(f"{corner}.t_large_ns = {data['t_large_ns']:.4g}")
        print(f"{corner}.t_logic_ns = {data['t_logic_ns']:.4g}")
        print(f"{corner}.t_clock_ns = {data['t_clock_ns']:.4g}")
        print(f"{corner}.sense_load_ua_0v9 = {1e6 * 0.9 * data['sense_load_s']:.4g}")
        for comparator in COMPARATORS:
            print(f"{corner}.tap_lag_{comparator}_ns = {data['tap_lag_ns'][comparator]:.4g}")
            print(f"{corner}.start_error_{comparator}_mv = "
                  f"{1e3 * data['start_error_v'][comparator]:.4g}")
        print(f"{corner}.t_start_ns = {data['t_start_ns']:.4g}")
        for comparator in COMPARATORS:
            print(f"{corner}.trip_error_{comparator}_mv = "
                  f"{1e3 * data['trip_error_v'][comparator]:.4g}")
        print(f"{corner}.noise_mv = {1e3 * data['noise_v']:.4g}")
        print(f"{corner}.offset_sigma_mv = {1e3 * data['offset_sigma_v']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
