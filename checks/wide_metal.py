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

def line_key(edge):
    dx, dy = edge.dx(), edge.dy()
    divisor = math.gcd(abs(dx), abs(dy)) or 1
    a, b = dy // divisor, -dx // divisor
    if a < 0 or (a == 0 and b < 0):
        a, b = -a, -b
    return a, b, a * edge.p1.x + b * edge.p1.y


def direction_key(edge):
    divisor = math.gcd(abs(edge.dx()), abs(edge.dy())) or 1
    return edge.dx() // divisor, edge.dy() // divisor


def positions(edge, direction):
    length = math.hypot(*direction)
    return [(point.x * direction[0] + point.y * direction[1]) / length
            for point in (edge.p1, edge.p2)]


def cut(edge, direction, low, high):
    # Part of an edge between two positions along a direction
    start, end = positions(edge, direction)
    if start == end:
        return edge

    def point(position):
        share = (position - start) / (end - start)
        return db.Point(int(round(edge.p1.x + edge.dx() * share)),
                        int(round(edge.p1.y + edge.dy() * share)))

    return db.Edge(point(low), point(high))


def facing(piece, other, direction):
    # Stretch of the wide piece that other faces, and both facing parts
    piece_low, piece_high = sorted(positions(piece, direction))
    other_low, other_high = sorted(positions(other, direction))
    low  = max(piece_low, other_low)
    high = min(piece_high, other_high)
    if high <= low:
        return None
    return low, high, cut(piece, direction, low, high), cut(other, direction, low, high)


def covered(stretches):
    # Length of the union of stretches
    total = 0.0
    reach = -math.inf
    for low, high in sorted(stretches):
        low = max(low, reach)
        if high > low:
            total += high - low
            reach  = high
    return total


# Merged shape that holds an edge piece, and the direction of its edge
# there, which tells the side the shape faces
class Owners:
    def __init__(self, region):
        self.lines = collections.defaultdict(list)
        for index, polygon in enumerate(region.each()):
            for edge in polygon.each_edge():
                self.lines[line_key(edge)].append((index, edge))

    def __call__(self, piece):
        for index, edge in self.lines.get(line_key(piece), ()):
            if edge.contains(piece.p1) and edge.contains(piece.p2):
                return index, direction_key(edge)
        raise CheckError(f"edge {piece} lies on no merged shape")


# ----------------------------------------------------------------------
# Rule check
# ----------------------------------------------------------------------

Violation = collections.namedtuple("Violation", "order rule space run box")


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
    owners = Owners(metal)

    # Spaces and notches both count, and the check is shielded, so a
    # line behind a nearer neighbour is not measured through it.
    pairs = metal.space_check(space, False, db.Region.Projection, None, None, None)

    # Facing stretches per wide shape, edge direction and neighbour
    groups = collections.defaultdict(list)
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for piece in wide_pieces(edge, lines):
                wide, direction = owners(piece)
                match = facing(piece, other, direction)
                if match is not None:
                    groups[(wide, direction, owners(other)[0])].append(match)

    # Run of each neighbour as a whole
    found = {}
    for (wide, direction, neighbour), matches in groups.items():
        length = covered([(low, high) for low, high, piece, part in matches])
        if length <= run:
            continue

        # Two wide lines facing each other give one violation
        mirror = (neighbour, (-direction[0], -direction[1]), wide)
        key    = min((wide, direction, neighbour), mirror)
        box, distance, longest = found.get(key, (db.Box(), math.inf, 0.0))
        for low, high, piece, part in matches:
            box     += piece.bbox() + part.bbox()
            distance = min(distance, db.EdgePair(piece, part).distance())
        found[key] = (box, distance, max(longest, length))

    return [Violation(order, rule, distance * dbu, length * dbu, box)
            for box, distance, length in found.values()]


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
