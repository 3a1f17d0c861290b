# ----------------------------------------------------------------------
# compare_limits.py   specification against the locked limits
# ----------------------------------------------------------------------

import json
import math
import re
import sys
import tomllib

SAME, DIFFERENT, ERROR = 0, 1, 2

RELATIVE_TOLERANCE = 1e-9

# row, field of the specification, unit of the row, unit in SI
MAXIMA = (
    ("settle",          "settle_window",          "ns",     1e-9),
    ("static_error",    "limits.static_error",    "mV",     1e-3),
    ("noise",           "limits.noise",           "uV rms", 1e-6),
    ("supply_current",  "limits.supply_current",  "uA",     1e-6),
    ("area",            "limits.area",            "um2",    1e-12),
    ("settle_in_phase", "limits.settle_in_phase", "mV",     1e-3),
    ("startup",         "limits.startup",         "cycles", 1.0),
)

SPEC_FIELDS = ("load", "clock", "settle_window", "corners", "design_corners", "limits")

YIELD_ROW = "settle_yield"
YIELD_FIELD = "limits.settle_yield"

CORNER_FIELDS = ("process", "vdd", "temp", "res", "cap")
NUMBER_FIELDS = ("vdd", "temp")

SUFFIXES = {
    "":    0,
    "f":   -15,
    "p":   -12,
    "n":   -9,
    "u":   -6,
    "m":   -3,
    "k":   3,
    "meg": 6,
    "g":   9,
    "t":   12,
}

SPICE_NUMBER = re.compile(r"([+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+))(?:[eE]([+-]?[0-9]+))?(.*)")


class CompareError(Exception):
    pass


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_json(path):
    try:
        if path == "-":
            text = sys.stdin.read()
        else:
            with open(path, encoding="utf-8") as stream:
                text = stream.read()
    except OSError as error:
        raise CompareError(f"{path}: cannot be read: {error.strerror}") from None
    try:
        spec = json.loads(text)
    except json.JSONDecodeError as error:
        raise CompareError(f"{path}: unreadable JSON: {error}") from None
    if not isinstance(spec, dict):
        raise CompareError(f"{path}: JSON does not hold an object")
    return spec


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise CompareError(f"{path}: cannot be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path}: unreadable TOML: {error}") from None


def field(record, key, where):
    if not isinstance(record, dict) or key not in record:
        raise CompareError(f"{where}: field {key} is missing")
    return record[key]


def number(record, key, where):
    value = field(record, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CompareError(f"{where}: field {key} is not a number")
    return float(value)


def spec_value(spec, dotted):
    record = spec
    parts = dotted.split(".")
    for part in parts[:-1]:
        record = field(record, part, "specification")
    return number(record, parts[-1], "specification")


def spice_number(text, where):
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    match = SPICE_NUMBER.fullmatch(str(text))
    if match is None or match.group(3).lower() not in SUFFIXES:
        raise CompareError(f"{where}: {text!r} is not a SPICE number")
    mantissa, own, suffix = match.groups()
    exponent = SUFFIXES[suffix.lower()] + int(own or 0)
    return float(f"{mantissa}e{exponent}")


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def same(a, b):
    if isinstance(a, float) and isinstance(b, float):
        return math.isclose(a, b, rel_tol=RELATIVE_TOLERANCE, abs_tol=0.0)
    return a == b


def shown(value):
    if value is None:
        return "nothing"
    if isinstance(value, float):
        return f"{value:.10g}"
    return str(value)


def corner_fields(corner, where):
    name = field(corner, "name", where)
    values = {}
    for key in CORNER_FIELDS:
        if key in NUMBER_FIELDS:
            values[key] = number(corner, key, where)
        else:
            values[key] = corner.get(key) if isinstance(corner, dict) else None
    return name, values


def compare_corners(spec, limits):
    corners = field(spec, "corners", "specification")
    locked = field(limits, "corner", "limits")
    if not isinstance(corners, list) or not isinstance(locked, list):
        raise CompareError("corners are not a list")

    differences = []
    if len(corners) != len(locked):
        differences.append(f"corners: {len(corners)} in the specification, {len(locked)} in the limits")

    for index, (ours, theirs) in enumerate(zip(corners, locked), start=1):
        name, values = corner_fields(ours, f"specification corner {index}")
        locked_name, locked_values = corner_fields(theirs, f"limits corner {index}")
        if name != locked_name:
            differences.append(f"corner {index} {name}: named {locked_name} in the limits")
        for key in CORNER_FIELDS:
            if not same(values[key], locked_values[key]):
                differences.append(
                    f"corner {index} {name}: {key} {shown(values[key])} in the specification,"
                    f" {shown(locked_values[key])} in the limits")
    return differences


def compare_conditions(spec, row, name):
    if "at" not in row:
        return []
    at = row["at"]
    differences = []
    for key, spec_key in (("cload", "load"), ("fclk", "clock")):
        text = field(at, key, f"row {name} at")
        locked = spice_number(text, f"row {name} at {key}")
        ours = spec_value(spec, spec_key)
        if not same(ours, locked):
            differences.append(f"row {name}: at {key} {text} against {spec_key} {shown(ours)}")
    return differences


def compare_rows(spec, limits):
    rows = field(limits, "spec", "limits")
    if not isinstance(rows, list):
        raise CompareError("limits: spec rows are not a list")
    maxima = {row: (key, unit, scale) for row, key, unit, scale in MAXIMA}

    differences = []
    covered = set()
    seen = set()
    for index, row in enumerate(rows, start=1):
        name = field(row, "name", f"limits row {index}")
        if name in seen:
            differences.append(f"row {name}: given twice in the limits")
        seen.add(name)

        if name in maxima:
            key, unit, scale = maxima[name]
            covered.add(key)
            locked = number(row, "max", f"row {name}")
            locked_unit = field(row, "unit", f"row {name}")
            if locked_unit != unit:
                differences.append(f"row {name}: unit {locked_unit}, expected {unit}")
            ours = spec_value(spec, key)
            if not same(ours / scale, locked):
                differences.append(
                    f"row {name}: max {shown(locked)} {unit} against {key} {shown(ours / scale)} {unit}")
        elif name == YIELD_ROW:
            covered.add(YIELD_FIELD)
            locked = number(row, "min", f"row {name}")
            ours = spec_value(spec, YIELD_FIELD)
            if not same(ours, locked):
                differences.append(
                    f"row {name}: min {shown(locked)} against {YIELD_FIELD} {shown(ours)}")
            # The method judges at every corner where the yield is
            # sampled, and may judge at more.
            locked_corners = field(row, "corners", f"row {name}")
            design_corners = field(spec, "design_corners", "specification")
            left_out = [corner for corner in locked_corners if corner not in design_corners]
            if left_out:
                differences.append(
                    f"row {name}: corners {' '.join(map(str, locked_corners))}"
                    f" against design_corners {' '.join(map(str, design_corners))},"
                    f" without {' '.join(map(str, left_out))}")
        else:
            differences.append(f"row {name}: no counterpart in the specification")
            continue
        differences += compare_conditions(spec, row, name)

    # spec limits without a row
    limits_of_spec = field(spec, "limits", "specification")
    if not isinstance(limits_of_spec, dict):
        raise CompareError("specification: limits are not an object")
    expected = ["settle_window"] + [f"limits.{key}" for key in limits_of_spec]
    for key in expected:
        if key not in covered:
            differences.append(f"{key}: no row in the limits")
    return differences, len(rows)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        raise CompareError("usage: compare_limits.py SPEC_JSON LIMITS_TOML")
    spec = read_json(arguments[0])
    limits = read_toml(arguments[1])
    for key in SPEC_FIELDS:
        field(spec, key, "specification")

    differences = compare_corners(spec, limits)
    row_differences, row_count = compare_rows(spec, limits)
    differences += row_differences

    for line in differences:
        print(line)
    if differences:
        return DIFFERENT
    print(f"specification matches {arguments[1]}: {len(spec['corners'])} corners, {row_count} rows")
    return SAME


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CompareError as error:
        print(f"compare_limits.py: {error}", file=sys.stderr)
        sys.exit(ERROR)
    except Exception as error:
        print(f"compare_limits.py: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(ERROR)
