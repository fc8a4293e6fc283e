# ----------------------------------------------------------------------
# dummy_rows.py
# Test input layouts of the dummy device check
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db

# The bytecode cache is not written, because git does not ignore it
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import Drawing, new_layout, write_cases

# ----------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------

GATE_LENGTH = 0.13
GAP         = 0.48
WIDTH       = 1.00
ENDCAP      = 0.18
PAD         = 0.30
CONT        = 0.16
VIA         = 0.19
STRIP       = 0.26
IMPLANT     = 0.18
WELL        = 0.31

RAIL_BOTTOM = 1.40
RAIL_TOP    = 1.70
PAD_BOTTOM  = -0.50
PAD_TOP     = -0.20

CONT_ROWS   = (0.30, 0.70)
STRAP_INSET = 0.15
BRIDGE      = 0.20
RING_WIDTH  = 0.40

PITCH       = GAP + GATE_LENGTH
RAIL_MIDDLE = (RAIL_BOTTOM + RAIL_TOP) / 2
PAD_MIDDLE  = (PAD_BOTTOM + PAD_TOP) / 2

# Matched row: dummy, two devices of two fingers each, dummy
GATES = ["rail", "a", "a", "b", "b", "rail"]
SIDES = ["rail", "rail", "da", "rail", "db", "rail", "rail"]

# Dummies with the gate on the rail and both sides on the drain beside
# them, and dummies whose outer side is on the rail and inner side apart
SIGNAL_SIDES = ["xa", "xa", "da", "rail", "db", "xb", "xb"]
RAIL_SOURCE  = ["rail", "xa", "da", "rail", "db", "xb", "rail"]

X_ROW = db.DCplxTrans(1, 0,  False, 0.0, 0.0)
Y_ROW = db.DCplxTrans(1, 90, False, 8.0, 0.0)
RING  = db.DBox(-1.5, -1.5, 10.0, 6.0)

# L row: a leg along x, then a leg along y from its far end, with the
# vertical leg drawn as the horizontal one turned about the corner
L_CORNER      = 7.0
L_TOP         = 7.2
L_ALONG       = (1.2, 2.4, 3.6, 4.8)
L_UP          = (2.4, 3.6, 4.8, 6.0)
L_GATES       = ["rail", "a", "a", "b"]
L_UPPER       = ["c", "d", "d", "rail"]
L_SIDES       = ["rail", "rail", "da", "rail"]
L_UPPER_SIDES = ["rail", "dc", "rail", "rail"]
L_VERTICAL    = db.DCplxTrans(1, 90, False, L_CORNER, 0.0)

ORIENTATIONS = {
    "r0":   db.DCplxTrans(1, 0,   False, 0.0, 0.0),
    "r90":  db.DCplxTrans(1, 90,  False, 0.0, 0.0),
    "r180": db.DCplxTrans(1, 180, False, 0.0, 0.0),
    "r270": db.DCplxTrans(1, 270, False, 0.0, 0.0),
    "m0":   db.DCplxTrans(1, 0,   True,  0.0, 0.0),
    "m45":  db.DCplxTrans(1, 90,  True,  0.0, 0.0),
    "m90":  db.DCplxTrans(1, 180, True,  0.0, 0.0),
    "m135": db.DCplxTrans(1, 270, True,  0.0, 0.0),
}

# Two rows, the upper one mirrored, joined by an Activ strap inside the
# first diffusion gap (a U) or the fourth one (an H)
UPPER_EDGE  = 4.0
UPPER_ROW   = db.DCplxTrans(1, 0, True, 0.0, UPPER_EDGE)
STRAP_WIDTH = 0.24
STRAP_INDEX = {"u": 0, "h": 3}

# Square loop of Activ with one gate on each side, each side drawn in the
# frame of a row whose outer edge is the loop's outer edge
LOOP   = 6.0
FRAMES = [
    db.DCplxTrans(1, 0,   False, 0.0,  0.0),
    db.DCplxTrans(1, 90,  False, LOOP, 0.0),
    db.DCplxTrans(1, 180, False, LOOP, LOOP),
    db.DCplxTrans(1, 270, False, 0.0,  LOOP),
]


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def gate_centre(index):
    return index * PITCH + GAP + GATE_LENGTH / 2


def side_centre(index):
    return index * PITCH + GAP / 2


def draw_stack(drawing, x, y):
    for metal, via in (("metal1", "via1"), ("metal2", "via2"), ("metal3", "via3")):
        drawing.square(metal, x, y, PAD)
        drawing.square(via, x, y, VIA)


def draw_side(drawing, x, net, contacted=True):
    if contacted:
        for y in CONT_ROWS:
            drawing.square("cont", x, y, CONT)
    top = RAIL_BOTTOM if net == "rail" else WIDTH - STRAP_INSET
    drawing.box("metal1", x - STRIP / 2, STRAP_INSET, x + STRIP / 2, top)


def draw_gate(drawing, x, net, route=None):
    left  = x - GATE_LENGTH / 2
    right = x + GATE_LENGTH / 2

    if net == "rail" and route is None:
        drawing.box("gatpoly", left, -ENDCAP, right, RAIL_TOP)
        drawing.square("gatpoly", x, RAIL_MIDDLE, PAD)
        drawing.square("cont", x, RAIL_MIDDLE, CONT)
        return

    drawing.box("gatpoly", left, PAD_BOTTOM, right, WIDTH + ENDCAP)
    drawing.square("gatpoly", x, PAD_MIDDLE, PAD)
    drawing.square("cont", x, PAD_MIDDLE, CONT)
    drawing.square("metal1", x, PAD_MIDDLE, PAD)

    # Rail reached from above Metal1 only
    if route == "metal2" or route == "metal2_open":
        drawing.square("via1", x, PAD_MIDDLE, VIA)
        drawing.box("metal2", x - PAD / 2, PAD_BOTTOM, x + PAD / 2, RAIL_TOP)
        if route == "metal2":
            drawing.square("via1", x, RAIL_MIDDLE, VIA)
    elif route == "metal4":
        draw_stack(drawing, x, PAD_MIDDLE)
        drawing.box("metal4", x - PAD / 2, PAD_BOTTOM, x + PAD / 2, RAIL_TOP)
        draw_stack(drawing, x, RAIL_MIDDLE)


def draw_row(drawing, gates=GATES, sides=SIDES, open_sides=(), routes=None,
             implant="nsd", bridges=()):
    routes = routes or {}
    length = len(gates) * PITCH + GAP

    # Diffusion and implant
    drawing.box("activ", 0.0, 0.0, length, WIDTH)
    drawing.box(implant, -IMPLANT, -IMPLANT, length + IMPLANT, WIDTH + IMPLANT)
    if implant == "psd":
        drawing.box("nwell", -WELL, -WELL, length + WELL, WIDTH + WELL)

    # Rail
    drawing.box("metal1", 0.0, RAIL_BOTTOM, length, RAIL_TOP)

    # Diffusion contacts and straps
    for index, net in enumerate(sides):
        draw_side(drawing, side_centre(index), net, index not in open_sides)

    # Sides joined across a gate by Metal1 over the channel
    for first, second in bridges:
        drawing.box("metal1", side_centre(first) - STRIP / 2, STRAP_INSET,
                    side_centre(second) + STRIP / 2, STRAP_INSET + BRIDGE)

    # Gates
    for index, net in enumerate(gates):
        draw_gate(drawing, gate_centre(index), net, routes.get(index))

        # Neighbouring fingers of one device share a gate strap
        if index + 1 < len(gates) and gates[index + 1] == net and net != "rail":
            drawing.box("metal1", gate_centre(index), PAD_BOTTOM, gate_centre(index + 1), PAD_TOP)


# Diffusion pieces between the gates of one leg, from start to end
def leg_sides(start, gates, end):
    edges = [start]
    for x in gates:
        edges += [x - GATE_LENGTH / 2, x + GATE_LENGTH / 2]
    edges.append(end)
    return [(edges[i] + edges[i + 1]) / 2 for i in range(0, len(edges), 2)]


def draw_leg(drawing, length, positions, gates, sides, rail_start):
    drawing.box("activ", 0.0, 0.0, length, WIDTH)
    drawing.box("nsd", -IMPLANT, -IMPLANT, length + IMPLANT, WIDTH + IMPLANT)
    drawing.box("metal1", rail_start, RAIL_BOTTOM, length, RAIL_TOP)
    for x, net in zip(positions, gates):
        draw_gate(drawing, x, net)
    for x, net in zip(leg_sides(rail_start, positions, length), sides):
        if net is not None:
            draw_side(drawing, x, net)


def draw_l_row(layout, cell, orientation, upper):
    horizontal = Drawing(layout, cell, trans=orientation)
    vertical   = Drawing(layout, cell, trans=orientation * L_VERTICAL)

    # The corner piece belongs to both legs and is contacted once
    corner = L_CORNER - WIDTH
    draw_leg(horizontal, corner, L_ALONG, L_GATES, L_SIDES, 0.0)
    horizontal.box("activ", corner, 0.0, L_CORNER, WIDTH)
    draw_side(horizontal, (L_ALONG[-1] + GATE_LENGTH / 2 + corner) / 2, "db")
    draw_leg(vertical, L_TOP, L_UP, upper, [None] + L_UPPER_SIDES, WIDTH)


def draw_frame(drawing, layer, outer, inner):
    drawing.box(layer, outer.left,  outer.bottom, outer.right, inner.bottom)
    drawing.box(layer, outer.left,  inner.top,    outer.right, outer.top)
    drawing.box(layer, outer.left,  outer.bottom, inner.left,  outer.top)
    drawing.box(layer, inner.right, outer.bottom, outer.right, outer.top)


def draw_ring(drawing, box):
    inner = box.enlarged(-RING_WIDTH, -RING_WIDTH)
    draw_frame(drawing, "activ", box, inner)
    draw_frame(drawing, "metal1", box, inner)
    draw_frame(drawing, "psd", box.enlarged(IMPLANT, IMPLANT), inner.enlarged(-IMPLANT, -IMPLANT))

    # Tie contacts along the ring
    middle = RING_WIDTH / 2
    x = box.left + middle
    while x < box.right - middle:
        drawing.square("cont", x, box.bottom + middle, CONT)
        drawing.square("cont", x, box.top - middle, CONT)
        x += 1.0
    y = box.bottom + middle + 1.0
    while y < box.top - middle - 0.5:
        drawing.square("cont", box.left + middle, y, CONT)
        drawing.square("cont", box.right - middle, y, CONT)
        y += 1.0


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def two_rows(name, x_row=None, y_row=None, ring=False):
    layout, cell = new_layout(name)
    draw_row(Drawing(layout, cell, trans=X_ROW), **(x_row or {}))
    draw_row(Drawing(layout, cell, trans=Y_ROW), implant="psd", **(y_row or {}))
    if ring:
        draw_ring(Drawing(layout, cell, trans=X_ROW), RING)
    return layout


def one_row(name, **row):
    layout, cell = new_layout(name)
    draw_row(Drawing(layout, cell, trans=X_ROW), **row)
    return layout


def ring_only(name):
    layout, cell = new_layout(name)
    draw_ring(Drawing(layout, cell, trans=X_ROW), RING)
    return layout


def placed(name):
    layout, top = new_layout(name)
    good = layout.create_cell("GOOD")
    bad  = layout.create_cell("BAD")
    draw_row(Drawing(layout, good, trans=X_ROW))
    draw_row(Drawing(layout, bad, trans=X_ROW), gates=["x"] + GATES[1:])

    top.insert(db.DCellInstArray(good.cell_index(), db.DTrans(0.0, 0.0)))
    top.insert(db.DCellInstArray(good.cell_index(), db.DTrans(db.DTrans.M0, 0.0, 4.0)))
    top.insert(db.DCellInstArray(bad.cell_index(), db.DTrans(10.0, 8.0)))
    return layout


def l_row(name, orientation, upper=L_UPPER):
    layout, cell = new_layout(name)
    draw_l_row(layout, cell, ORIENTATIONS[orientation], upper)
    return layout


def strapped(name, kind, lower=GATES, upper=GATES):
    layout, cell = new_layout(name)
    draw_row(Drawing(layout, cell, trans=X_ROW), gates=lower)
    draw_row(Drawing(layout, cell, trans=UPPER_ROW), gates=upper)

    # The strap sits inside a rail gap, so it touches no gate
    strap = Drawing(layout, cell, trans=X_ROW)
    left  = side_centre(STRAP_INDEX[kind]) - STRAP_WIDTH / 2
    right = left + STRAP_WIDTH
    strap.box("activ", left, WIDTH, right, UPPER_EDGE - WIDTH)
    strap.box("nsd", left - IMPLANT, WIDTH, right + IMPLANT, UPPER_EDGE - WIDTH)
    return layout


def loop(name):
    layout, cell = new_layout(name)
    outer = db.DBox(0.0, 0.0, LOOP, LOOP)
    draw_frame(Drawing(layout, cell), "activ", outer, outer.enlarged(-WIDTH, -WIDTH))
    for frame in FRAMES:
        draw_gate(Drawing(layout, cell, trans=frame), LOOP / 2, "a")
    return layout


def cases():
    layouts = {
        "all_dummies":   two_rows("ALL_DUMMIES", ring=True),
        "left_missing":  two_rows("LEFT_MISSING", x_row={"gates": ["x"] + GATES[1:]}),
        "right_missing": two_rows("RIGHT_MISSING", x_row={"gates": GATES[:-1] + ["x"]}),
        "top_missing":   two_rows("TOP_MISSING", y_row={"gates": GATES[:-1] + ["x"]}),
        "via_metal2":    two_rows("VIA_METAL2", x_row={"routes": {5: "metal2"}}),
        "via_metal4":    two_rows("VIA_METAL4", x_row={"routes": {0: "metal4"}}),
        "via_open":      two_rows("VIA_OPEN", x_row={"routes": {5: "metal2_open"}}),
        "floating_side": two_rows("FLOATING_SIDE", x_row={"open_sides": (0,)}),
        "single_dummy":  one_row("SINGLE_DUMMY", gates=["rail"], sides=["rail", "rail"]),
        "signal_sides":  one_row("SIGNAL_SIDES", sides=SIGNAL_SIDES, bridges=((0, 1), (5, 6))),
        "signal_open":   one_row("SIGNAL_OPEN", sides=SIGNAL_SIDES, bridges=((0, 1),)),
        "rail_source":   one_row("RAIL_SOURCE", sides=RAIL_SOURCE),
        "single_device": one_row("SINGLE_DEVICE", gates=["a"], sides=["rail", "da"]),
        "no_rows":       ring_only("NO_ROWS"),
        "placed":        placed("PLACED"),
        "no_cell":       db.Layout(),
        "loop":          loop("LOOP"),
        "u_dummies":     strapped("U_DUMMIES", "u"),
        "u_lower_inner": strapped("U_LOWER_INNER", "u", lower=["x"] + GATES[1:]),
        "u_upper_inner": strapped("U_UPPER_INNER", "u", upper=["x"] + GATES[1:]),
        "h_lower_outer": strapped("H_LOWER_OUTER", "h", lower=GATES[:-1] + ["x"]),
        "h_upper_outer": strapped("H_UPPER_OUTER", "h", upper=GATES[:-1] + ["x"]),
    }

    # The L row in every orientation, with and without its far dummy
    for orientation in ORIENTATIONS:
        name = "l_row_" + orientation
        layouts[name] = l_row(name.upper(), orientation)
        name = "l_missing_" + orientation
        layouts[name] = l_row(name.upper(), orientation, upper=L_UPPER[:-1] + ["x"])
    return layouts


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

if __name__ == "__main__":
    sys.exit(write_cases("dummy_rows.py", cases, sys.argv[1:]))
