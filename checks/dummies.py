# ----------------------------------------------------------------------
# dummies.py
# Dummy devices at both ends of every row
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db

# The bytecode cache is not written, because git does not ignore it
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from layout_input import CheckError, arguments, box_text, load, main

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

LAYERS = {
    "activ":   (1,  0),
    "gatpoly": (5,  0),
    "cont":    (6,  0),
    "metal1":  (8,  0),
    "via1":    (19, 0),
    "metal2":  (10, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
    "via3":    (49, 0),
    "metal4":  (50, 0),
}

# Contact and via stack, bottom to top
STACK = ["cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4"]

ENDS = {
    "x": ("left",   "right"),
    "y": ("bottom", "top"),
}

# Its --cell picks placements inside the single top cell, so the message
# offers no choice of top cell.
SEVERAL_TOPS = "more than one top cell in {path}: {names}"


# ----------------------------------------------------------------------
# Layout input
# ----------------------------------------------------------------------

def layer_index(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(db.LayerInfo(number, datatype))


def flatten(layout, top):
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell(top.name)
    for name in LAYERS:
        shapes = db.Region(db.RecursiveShapeIterator(layout, top, layer_index(layout, name)))
        cell.shapes(layer_index(flat, name)).insert(shapes)
    return flat, cell


def placements(layout, top, name):
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"no cell {name} in the layout")
    if cell.cell_index() == top.cell_index():
        return 1, None
    if cell.cell_index() not in top.called_cells():
        raise CheckError(f"cell {name} is not placed inside {top.name}")

    instances = db.RecursiveInstanceIterator(layout, top)
    instances.targets = [cell.cell_index()]
    count = sum(1 for _ in instances.each())

    # Activ of the placed cell only, in top cell coordinates
    shapes = db.RecursiveShapeIterator(layout, top, layer_index(layout, "activ"))
    shapes.unselect_all_cells()
    shapes.select_cells([cell.cell_index()])
    return count, db.Region(shapes)


# ----------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------

def extract(flat, cell):
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    netlist.threads = 1

    layers = {name: netlist.make_layer(layer_index(flat, name), name) for name in LAYERS}
    diffusion = layers["activ"] - layers["gatpoly"]
    netlist.register(diffusion, "diffusion")

    # Intra-layer connections
    for name in ["gatpoly"] + STACK:
        netlist.connect(layers[name])
    netlist.connect(diffusion)

    # Contacts and vias
    netlist.connect(layers["gatpoly"], layers["cont"])
    netlist.connect(diffusion, layers["cont"])
    for lower, upper in zip(STACK, STACK[1:]):
        netlist.connect(layers[lower], layers[upper])

    netlist.extract_netlist()
    return netlist, layers["gatpoly"], diffusion


def interior_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def net_of(netlist, layer, polygon):
    # Probing also sees shapes of connected layers at the point, which
    # are then connected to the polygon anyway, so the net is the same.
    net = netlist.probe_net(layer, interior_point(polygon))
    if net is None:
        return ("floating", str(polygon))
    return net.cluster_id


# ----------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------

OPPOSITE = {"left": "right", "right": "left", "bottom": "top", "top": "bottom"}
BEYOND   = {
    "left":   lambda box, gate: box.right  <= gate.left,
    "right":  lambda box, gate: box.left   >= gate.right,
    "bottom": lambda box, gate: box.top    <= gate.bottom,
    "top":    lambda box, gate: box.bottom >= gate.top,
}


class Gate:
    def __init__(self, polygon, pieces):
        self.polygon = polygon
        self.box     = polygon.bbox()
        self.sides   = {side: set() for side in OPPOSITE}
        self.slanted = False
        self.pieces  = set()

        # Side of the gate on which each diffusion piece borders it
        outline = db.Edges(polygon)
        for index, piece in enumerate(pieces):
            for edge in outline & db.Edges(piece):
                if edge.is_degenerate():
                    continue
                x = (edge.p1.x + edge.p2.x) // 2
                y = (edge.p1.y + edge.p2.y) // 2
                if edge.dx() == 0:
                    side = "left" if polygon.inside(db.Point(x + 1, y)) else "right"
                elif edge.dy() == 0:
                    side = "bottom" if polygon.inside(db.Point(x, y + 1)) else "top"
                else:
                    self.slanted = True
                    side = None
                if side is not None:
                    self.sides[side].add(index)
                self.pieces.add(index)

        present = {side for side in OPPOSITE if self.sides[side]}
        if self.slanted or not present:
            self.axis = None
        elif present <= set(ENDS["x"]):
            self.axis = "x"
        elif present <= set(ENDS["y"]):
            self.axis = "y"
        else:
            self.axis = None

    # Extent across the channel, which is the width of its line of diffusion
    def band(self):
        if self.axis == "x":
            return self.box.bottom, self.box.top
        return self.box.left, self.box.right

    def centre(self, dbu):
        centre = self.box.center()
        return f"({centre.x * dbu:.3f},{centre.y * dbu:.3f})"


def crossing(gate, other):
    if gate.axis == "x":
        gate, other = other, gate
    left, right = gate.band()
    bottom, top = other.band()
    return db.Box(left, bottom, right, top)


# A row goes on from a gate to a neighbour on the same line of diffusion, or
# turns a corner to a gate whose line crosses it inside the shared piece.
# Parallel rows joined by a strap stay apart, so each keeps its own ends.
def joined(gate, side, other, pieces):
    shared = gate.sides[side] & other.pieces
    if not shared or gate.axis is None or other.axis is None:
        return False

    if other.axis == gate.axis:
        low, high = gate.band()
        other_low, other_high = other.band()
        facing = shared & other.sides[OPPOSITE[side]]
        return bool(facing) and min(high, other_high) > max(low, other_low)

    corner = crossing(gate, other)
    if not BEYOND[side](corner, gate.box):
        return False
    for index in shared:
        if not (db.Region(corner) - db.Region(pieces[index])).is_empty():
            continue
        for other_side in ENDS[other.axis]:
            if index in other.sides[other_side] and BEYOND[other_side](corner, other.box):
                return True
    return False


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

# A dummy holds no channel between two nets: its diffusion on both sides
# lies on one net. Its gate must reach a diffusion somewhere (the rail's
# ties or that same net), so a gate left on a strap of its own fails.
def is_dummy(netlist, gatpoly, diffusion, gate, row_sides):
    touching = list(row_sides.interacting(db.Region(gate)).each())
    if len(touching) < 2:
        return False
    if len({net_of(netlist, diffusion, side) for side in touching}) != 1:
        return False
    net = netlist.probe_net(gatpoly, interior_point(gate))
    if net is None:
        return False
    return not netlist.shapes_of_net(net, diffusion, True).is_empty()


def chains(gates, pieces):
    parent = list(range(len(gates)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    # Open sides of each gate
    ends = []
    for i, gate in enumerate(gates):
        if gate.axis is None:
            ends.append(list(OPPOSITE))
            continue
        open_sides = []
        for side in ENDS[gate.axis]:
            neighbours = [j for j, other in enumerate(gates)
                          if j != i and joined(gate, side, other, pieces)]
            for j in neighbours:
                parent[root(j)] = root(i)
            if not neighbours:
                open_sides.append(side)
        ends.append(open_sides)

    # Rows and their gates from left to right, then bottom to top
    groups = {}
    for i in sorted(range(len(gates)), key=lambda i: (gates[i].box.left, gates[i].box.bottom)):
        groups.setdefault(root(i), []).append(i)
    return list(groups.values()), ends


def judge(flat, cell, selection):
    dbu    = flat.dbu
    activ  = db.Region(cell.begin_shapes_rec(layer_index(flat, "activ"))).merged()
    poly   = db.Region(cell.begin_shapes_rec(layer_index(flat, "gatpoly"))).merged()
    gates  = (activ & poly).merged()
    sides  = (activ - poly).merged()

    netlist, gatpoly, diffusion = extract(flat, cell)

    # Nets come from the whole top cell even when only placements are
    # judged, so a dummy tied in the parent cell still counts as a dummy.
    polygons = activ if selection is None else activ.overlapping(selection)
    polygons = sorted(polygons.each(),
                      key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))

    results = []
    for polygon in polygons:
        region = db.Region(polygon)
        shapes = list(gates.overlapping(region).each())
        if not shapes:
            continue
        row_sides  = sides.overlapping(region)
        pieces     = list(row_sides.each())
        members    = [Gate(shape, pieces) for shape in shapes]
        rows, ends = chains(members, pieces)

        for row in rows:
            axes     = sorted({members[i].axis for i in row if members[i].axis is not None})
            regular  = all(members[i].axis is not None for i in row)
            straight = len(rows) == 1 and len(axes) == 1 and regular
            closed   = not any(ends[i] for i in row)

            # Ends named by side on a lone straight row, else by gate
            failed = ["closed"] if closed else []
            for i in row:
                if not ends[i]:
                    continue
                if is_dummy(netlist, gatpoly, diffusion, members[i].polygon, row_sides):
                    continue
                if straight:
                    failed.extend(side for side in ends[i] if side not in failed)
                else:
                    failed.append(members[i].centre(dbu))
            if straight:
                failed.sort(key=ENDS[axes[0]].index)

            box = polygon.bbox()
            if len(rows) > 1:
                box = db.Box()
                for i in row:
                    box += members[i].box

            shape = "closed" if closed else "straight" if straight else "bent"
            along = " and ".join(axes) if axes else "no axis"
            results.append((box_text(box, dbu), len(row), along, shape, failed))

    return results


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def report(results):
    for box, count, along, shape, failed in results:
        if not failed:
            status = "ok"
        elif shape == "closed":
            status = "fails, closed without ends"
        elif shape == "straight":
            status = "fails at " + " and ".join(failed)
        else:
            status = "fails at end gate" + ("s " if len(failed) > 1 else " ") + ", ".join(failed)
        print(f"row {box} um, {plural(count, 'gate')} along {along}: {status}")

    if not results:
        print("dummies: FAIL no diffusion row with a gate to judge")
        return 1

    failing = [result for result in results if result[4]]
    if not failing:
        print(f"dummies: PASS ({len(results)} rows)")
        return 0

    # A closed loop of gates has no end to hold a dummy, so it cannot pass.
    for box, count, along, shape, failed in failing:
        if shape == "closed":
            print(f"dummies: FAIL row {box} um is closed and has no end for a dummy")
        elif shape == "bent":
            for centre in failed:
                print(f"dummies: FAIL end gate at {centre} um is not a dummy")
        elif len(failed) == 1:
            print(f"dummies: FAIL row {box} um, {failed[0]} end is not a dummy")
        else:
            print(f"dummies: FAIL row {box} um, {' and '.join(failed)} ends are not dummies")
    print(f"dummies: FAIL ({len(failing)} of {len(results)} rows)")
    return 1


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def run(argv):
    options = arguments("dummies.py").parse_args(argv)

    layout, top = load(options.layout, several=SEVERAL_TOPS)
    selection = None
    if options.cell is not None:
        count, selection = placements(layout, top, options.cell)
    if selection is None:
        print(f"judging top cell {top.name}")
    else:
        print(f"judging {plural(count, 'placement')} of {options.cell} in {top.name}")

    flat, cell = flatten(layout, top)
    return report(judge(flat, cell, selection))


if __name__ == "__main__":
    sys.exit(main("dummies", run))
