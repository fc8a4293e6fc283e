# ----------------------------------------------------------------------
# wide_metal.py
# Metal space beside wide lines over long runs
# ----------------------------------------------------------------------

import collections
import math
import os
import sys

import klayout.db as db

# The bytecode cache is not written, because git does not ignore it
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from layout_input import CheckError, Shapes, arguments, box_text, load, main

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

LAYERS = {
    "metal1":    ("Metal1",    8,   0),
    "metal2":    ("Metal2",    10,  0),
    "metal3":    ("Metal3",    30,  0),
    "metal4":    ("Metal4",    50,  0),
    "metal5":    ("Metal5",    67,  0),
    "topmetal2": ("TopMetal2", 134, 0),
}

# ----------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------

# Name, layer, width above, space at least, run above
Rule = collections.namedtuple("Rule", "name layer width space run")

RULES = [
    Rule("M1.e",   "metal1",     0.30, 0.22,  1.0),
    Rule("M1.f",   "metal1",    10.00, 0.60, 10.0),
    Rule("M2.e",   "metal2",     0.39, 0.24,  1.0),
    Rule("M2.f",   "metal2",    10.00, 0.60, 10.0),
    Rule("M3.e",   "metal3",     0.39, 0.24,  1.0),
    Rule("M3.f",   "metal3",    10.00, 0.60, 10.0),
    Rule("M4.e",   "metal4",     0.39, 0.24,  1.0),
    Rule("M4.f",   "metal4",    10.00, 0.60, 10.0),
    Rule("M5.e",   "metal5",     0.39, 0.24,  1.0),
    Rule("M5.f",   "metal5",    10.00, 0.60, 10.0),
    Rule("TM2.bR", "topmetal2",  5.00, 5.00, 50.0),
]


def units(value, dbu):
    return int(round(value / dbu))


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def facing(piece, other):
    # Facing part of other and its length
    dx, dy = other.dx(), other.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return None
    ux, uy = dx / length, dy / length

    def along(point):
        return (point.x - other.p1.x) * ux + (point.y - other.p1.y) * uy

    low  = max(0.0, min(along(piece.p1), along(piece.p2)))
    high = min(length, max(along(piece.p1), along(piece.p2)))
    if high <= low:
        return None

    def point(t):
        return db.Point(int(round(other.p1.x + ux * t)), int(round(other.p1.y + uy * t)))

    return db.Edge(point(low), point(high)), high - low


# ----------------------------------------------------------------------
# Rule check
# ----------------------------------------------------------------------

Violation = collections.namedtuple("Violation", "order rule space run box")


def line_key(edge):
    dx, dy = edge.dx(), edge.dy()
    divisor = math.gcd(abs(dx), abs(dy)) or 1
    a, b = dy // divisor, -dx // divisor
    if a < 0 or (a == 0 and b < 0):
        a, b = -a, -b
    return a, b, a * edge.p1.x + b * edge.p1.y


def wide_lines(metal, width):
    # Opening by half the width keeps the parts wider than the width,
    # and a part exactly as wide shrinks to nothing, so the limit is strict.
    wide  = metal.sized(-(width // 2)).sized(width // 2)
    lines = collections.defaultdict(list)
    for edge in (metal.edges() & wide.edges()).each():
        lines[line_key(edge)].append(edge)
    return lines


def wide_pieces(edge, lines):
    candidates = lines.get(line_key(edge))
    if not candidates:
        return []
    return list((db.Edges([edge]) & db.Edges(candidates)).each())


def judge_rule(order, rule, metal, dbu):
    width = units(rule.width, dbu)
    space = units(rule.space, dbu)
    run   = units(rule.run, dbu)
    if width % 2:
        raise CheckError(f"database unit {dbu} um cannot halve the {rule.name} width {rule.width} um")

    lines = wide_lines(metal, width)
    if not lines:
        return []

    # Spaces and notches both count, and the check is shielded, so a
    # line behind a nearer neighbour is not measured through it.
    pairs = metal.space_check(space, False, db.Region.Projection, None, run + 1, None)

    violations = []
    for pair in pairs.each():
        # Wide stretches over a long run
        found = []
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for piece in wide_pieces(edge, lines):
                match = facing(piece, other)
                if match is not None and match[1] > run:
                    found.append((piece, match[0], match[1]))
        if not found:
            continue

        # Marker, space and run
        box      = db.Box()
        distance = None
        longest  = 0.0
        for piece, part, length in found:
            box     += piece.bbox() + part.bbox()
            gap      = db.EdgePair(piece, part).distance()
            distance = gap if distance is None else min(distance, gap)
            longest  = max(longest, length)
        violations.append(Violation(order, rule, distance * dbu, longest * dbu, box))
    return violations


def judge(regions, dbu):
    violations = []
    for order, rule in enumerate(RULES):
        if not regions[rule.layer].is_empty():
            violations += judge_rule(order, rule, regions[rule.layer], dbu)

    # Worst first: smallest space against its limit, then rule, then place
    violations.sort(key=lambda violation: (violation.space / violation.rule.space, violation.order,
                                         violation.box.bottom, violation.box.left))
    return violations


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def violation_text(violation, dbu):
    rule = violation.rule
    return (f"{LAYERS[rule.layer][0]} {rule.name} space {violation.space:.3f} um "
            f"< {rule.space:.3f} um (width > {rule.width:.2f} um, "
            f"run {violation.run:.3f} um > {rule.run:.1f} um) "
            f"at {box_text(violation.box, dbu)} um")


def report(regions, dbu):
    # Layers and merged shapes
    layers = sum(1 for region in regions.values() if not region.is_empty())
    shapes = sum(region.count() for region in regions.values())
    if layers == 0:
        print("wide_metal: FAIL no metal to judge")
        return 1

    violations = judge(regions, dbu)
    if not violations:
        print(f"wide_metal: PASS ({layers} layers, {shapes} shapes)")
        return 0

    for violation in violations:
        print(f"wide_metal: FAIL {violation_text(violation, dbu)}")
    print(f"wide_metal: FAIL ({len(violations)} violations, {layers} layers, {shapes} shapes)")
    return 1


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def run(argv):
    options = arguments("wide_metal.py").parse_args(argv)

    layout, cell = load(options.layout, options.cell)
    print(f"judging cell {cell.name}")
    return report(Shapes(layout, cell, LAYERS).region, layout.dbu)


if __name__ == "__main__":
    sys.exit(main("wide_metal", run))
