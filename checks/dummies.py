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
# Rows
# ----------------------------------------------------------------------

def is_dummy(netlist, gatpoly, diffusion, gate, row_sides):
    gate_net = net_of(netlist, gatpoly, gate)
    touching = list(row_sides.interacting(db.Region(gate)).each())
    if len(touching) < 2:
        return False
    return all(net_of(netlist, diffusion, side) == gate_net for side in touching)


def row_axis(row, centers):
    if len(centers) >= 2:
        spread_x = max(c.x for c in centers) - min(c.x for c in centers)
        spread_y = max(c.y for c in centers) - min(c.y for c in centers)
        return "x" if spread_x >= spread_y else "y"
    box = row.bbox()
    return "x" if box.width() >= box.height() else "y"


def judge(flat, cell, selection):
    dbu    = flat.dbu
    activ  = db.Region(cell.begin_shapes_rec(layer_index(flat, "activ"))).merged()
    poly   = db.Region(cell.begin_shapes_rec(layer_index(flat, "gatpoly"))).merged()
    gates  = (activ & poly).merged()
    sides  = (activ - poly).merged()

    netlist, gatpoly, diffusion = extract(flat, cell)

    # Nets come from the whole top cell even when only placements are
    # judged, so a dummy tied in the parent cell still counts as a dummy.
    rows = activ if selection is None else activ.overlapping(selection)
    rows = sorted(rows.each(), key=lambda row: (row.bbox().left, row.bbox().bottom))

    results = []
    for row in rows:
        row_region = db.Region(row)
        row_gates  = list(gates.overlapping(row_region).each())
        if not row_gates:
            continue
        row_sides = sides.overlapping(row_region)

        # The axis follows the spread of the gate centres rather than the
        # Activ outline, because a row of a few wide fingers is taller than long.
        centers = [gate.bbox().center() for gate in row_gates]
        axis    = row_axis(row, centers)
        order   = sorted(range(len(row_gates)),
                         key=lambda i: centers[i].x if axis == "x" else centers[i].y)
        first, last = row_gates[order[0]], row_gates[order[-1]]

        failed = []
        if not is_dummy(netlist, gatpoly, diffusion, first, row_sides):
            failed.append(ENDS[axis][0])
        if not is_dummy(netlist, gatpoly, diffusion, last, row_sides):
            failed.append(ENDS[axis][1])

        results.append((box_text(row.bbox(), dbu), len(row_gates), axis, failed))

    return results


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def report(results):
    for box, count, axis, failed in results:
        status = "ok" if not failed else "fails at " + " and ".join(failed)
        print(f"row {box} um, {plural(count, 'gate')} along {axis}: {status}")

    if not results:
        print("dummies: FAIL no diffusion row with a gate to judge")
        return 1

    failing = [result for result in results if result[3]]
    if not failing:
        print(f"dummies: PASS ({len(results)} rows)")
        return 0

    for box, count, axis, failed in failing:
        if len(failed) == 1:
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
