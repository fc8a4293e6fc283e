# ----------------------------------------------------------------------
# results_table.py
# Worst figure of every row at every corner
# ----------------------------------------------------------------------

import argparse
import csv
import math
import sys
import tomllib


class TableError(Exception):
    pass


# ----------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------

# Rows of the specification in file order, with their limits
def read_rows(paths):
    rows = []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}")
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise TableError(f"row {spec.get('name')} in {path} has no limit")
            rows.append(spec)
    corners = []
    for path in paths:
        with open(path, "rb") as handle:
            corners += [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not rows or not corners:
        raise TableError("no row or no corner in " + " ".join(paths))
    return rows, corners


# Values by row and corner, from a values.csv of signoff. A row of a
# cell's area has one value for the layout, filed under LAYOUT.
LAYOUT = "layout"


def is_area(spec):
    return str(spec.get("figure", "")).endswith(".area_um2")


def read_values(path, corners, rows=()):
    areas = {spec["name"] for spec in rows if is_area(spec)}
    values = {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path} does not start with the header of a values table")
        for number, line in enumerate(reader, start=2):
            if len(line) != 5:
                raise TableError(f"{path} line {number}: {len(line)} fields, not 5")
            row, where, value, unit, netlist = line
            corner = where.split()[0] if where.strip() else ""
            if row in areas and where.startswith("the bounding box of "):
                corner = LAYOUT
            elif corner not in corners:
                raise TableError(f"{path} line {number}: unknown corner in '{where}'")
            try:
                number_value = float(value)
            except ValueError:
                raise TableError(f"{path} line {number}: value '{value}' is not a number")
            if not math.isfinite(number_value):
                raise TableError(f"{path} line {number}: value '{value}' is not finite")
            values.setdefault(row, {}).setdefault(corner, []).append(number_value)
    return values


# ----------------------------------------------------------------------
# Worst figures
# ----------------------------------------------------------------------

# The figure nearest to or past the limit: the greatest against a lone
# max, the least against a lone min, and both ends against both
def worst(spec, figures):
    if "min" in spec and "max" in spec:
        return [min(figures), max(figures)]
    if "max" in spec:
        return [max(figures)]
    return [min(figures)]


def cell(spec, figures):
    if not figures:
        return "not run"
    return " to ".join(f"{value:.4g}" for value in worst(spec, figures))


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "max" in spec:
        text = f"at most {spec['max']:g}"
    else:
        text = f"at least {spec['min']:g}"
    return f"{text} {unit}".strip()


def table(rows, corners, values):
    header = ["Row", "Limit"] + corners
    lines = [header]
    areas = []
    for spec in rows:
        by_corner = values.get(spec["name"], {})
        if not by_corner:
            continue
        if is_area(spec):
            areas.append(f"{spec['name']}: {cell(spec, by_corner.get(LAYOUT, []))} ({limit_text(spec)}), "
                         f"bounding box of the layout")
            continue
        lines.append([spec["name"], limit_text(spec)] + [cell(spec, by_corner.get(c, [])) for c in corners])
    if len(lines) == 1:
        raise TableError("no row of the specification has a value")

    widths = [max(len(line[k]) for line in lines) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    for line in lines[1:]:
        out.append("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())
    out.append(rule)
    return "\n".join(out + areas)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="results_table.py")
    parser.add_argument("values")
    parser.add_argument("limits", nargs="+")
    options = parser.parse_args(argv)
    try:
        rows, corners = read_rows(options.limits)
        print(table(rows, corners, read_values(options.values, corners, rows)))
    except TableError as error:
        print(f"results_table: ERROR {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
