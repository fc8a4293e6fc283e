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
RING_WIDTH  = 0.40

PITCH       = GAP + GATE_LENGTH
RAIL_MIDDLE = (RAIL_BOTTOM + RAIL_TOP) / 2
PAD_MIDDLE  = (PAD_BOTTOM + PAD_TOP) / 2

# Matched row: dummy, two devices of two fingers each, dummy
GATES = ["rail", "a", "a", "b", "b", "rail"]
SIDES = ["rail", "rail", "da", "rail", "db", "rail", "rail"]

X_ROW = db.DCplxTrans(1, 0,  False, 0.0, 0.0)
Y_ROW = db.DCplxTrans(1, 90, False, 8.0, 0.0)
RING  = db.DBox(-1.5, -1.5, 10.0, 6.0)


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


def draw_row(drawing, gates=GATES, sides=SIDES, open_sides=(), routes=None,
             implant="nsd"):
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
        x = side_centre(index)
        if index not in open_sides:
            for y in CONT_ROWS:
                drawing.square("cont", x, y, CONT)
        top = RAIL_BOTTOM if net == "rail" else WIDTH - STRAP_INSET
        drawing.box("metal1", x - STRIP / 2, STRAP_INSET, x + STRIP / 2, top)

    # Gates
    for index, net in enumerate(gates):
        x     = gate_centre(index)
        left  = x - GATE_LENGTH / 2
        right = x + GATE_LENGTH / 2
        route = routes.get(index)

        if net == "rail" and route is None:
            drawing.box("gatpoly", left, -ENDCAP, right, RAIL_TOP)
            drawing.square("gatpoly", x, RAIL_MIDDLE, PAD)
            drawing.square("cont", x, RAIL_MIDDLE, CONT)
            continue

        drawing.box("gatpoly", left, PAD_BOTTOM, right, WIDTH + ENDCAP)
        drawing.square("gatpoly", x, PAD_MIDDLE, PAD)
        drawing.square("cont", x, PAD_MIDDLE, CONT)
        drawing.square("metal1", x, PAD_MIDDLE, PAD)

        # Neighbouring fingers of one device share a gate strap
        if index + 1 < len(gates) and gates[index + 1] == net and net != "rail":
            drawing.box("metal1", x, PAD_BOTTOM, gate_centre(index + 1), PAD_TOP)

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


def cases():
    return {
        "all_dummies":   two_rows("ALL_DUMMIES", ring=True),
        "left_missing":  two_rows("LEFT_MISSING", x_row={"gates": ["x"] + GATES[1:]}),
        "right_missing": two_rows("RIGHT_MISSING", x_row={"gates": GATES[:-1] + ["x"]}),
        "top_missing":   two_rows("TOP_MISSING", y_row={"gates": GATES[:-1] + ["x"]}),
        "via_metal2":    two_rows("VIA_METAL2", x_row={"routes": {5: "metal2"}}),
        "via_metal4":    two_rows("VIA_METAL4", x_row={"routes": {0: "metal4"}}),
        "via_open":      two_rows("VIA_OPEN", x_row={"routes": {5: "metal2_open"}}),
        "floating_side": two_rows("FLOATING_SIDE", x_row={"open_sides": (0,)}),
        "single_dummy":  one_row("SINGLE_DUMMY", gates=["rail"], sides=["rail", "rail"]),
        "single_device": one_row("SINGLE_DEVICE", gates=["a"], sides=["rail", "da"]),
        "no_rows":       ring_only("NO_ROWS"),
        "placed":        placed("PLACED"),
        "no_cell":       db.Layout(),
    }


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

if __name__ == "__main__":
    sys.exit(write_cases("dummy_rows.py", cases, sys.argv[1:]))
