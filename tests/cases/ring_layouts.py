# ----------------------------------------------------------------------
# ring_layouts.py
# Test input layouts of the tie ring check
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
CONT        = 0.16
IMPLANT     = 0.18
WELL        = 0.31

FINGERS     = 4
PITCH       = GAP + GATE_LENGTH
LENGTH      = FINGERS * PITCH + GAP

RING_WIDTH  = 0.40
RING_SPACE  = 1.00
CONT_PITCH  = 0.50
CUT         = 0.30

# Second array of the two array cases
OFFSET      = 8.00

# Placement of the row cell in the hierarchical case
PLACE_X     = 5.00
PLACE_Y     = 3.00


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def row_box():
    return db.DBox(0.0, 0.0, LENGTH, WIDTH)


def draw_row(drawing, device="n", well=True, contacts=True):
    box = row_box()
    drawing.box("activ", box.left, box.bottom, box.right, box.top)
    implant = box.enlarged(IMPLANT, IMPLANT)
    drawing.box("nsd" if device == "n" else "psd",
                implant.left, implant.bottom, implant.right, implant.top)
    if device == "p" and well:
        nwell = box.enlarged(WELL, WELL)
        drawing.box("nwell", nwell.left, nwell.bottom, nwell.right, nwell.top)

    # Gates and diffusion contacts
    for index in range(FINGERS):
        left = index * PITCH + GAP
        drawing.box("gatpoly", left, -ENDCAP, left + GATE_LENGTH, WIDTH + ENDCAP)
    for index in range(FINGERS + 1 if contacts else 0):
        x = index * PITCH + GAP / 2
        drawing.square("cont", x, WIDTH / 2, CONT)


def band(drawing, layer, outer, inner, cut=None):
    drawing.box(layer, outer.left,  outer.bottom, outer.right, inner.bottom)
    drawing.box(layer, outer.left,  inner.top,    outer.right, outer.top)
    drawing.box(layer, outer.left,  inner.bottom, inner.left,  inner.top)
    if cut is None:
        drawing.box(layer, inner.right, inner.bottom, outer.right, inner.top)
        return
    drawing.box(layer, inner.right, inner.bottom, outer.right, cut[0])
    drawing.box(layer, inner.right, cut[1],       outer.right, inner.top)


def ring_hole(around):
    return around.enlarged(RING_SPACE, RING_SPACE)


def draw_ring(drawing, around, tie="p", well="box", gap=False, strap_cut=False,
              bare_side=None, contacts=True):
    inner  = ring_hole(around)
    outer  = inner.enlarged(RING_WIDTH, RING_WIDTH)
    middle = (inner.bottom + inner.top) / 2
    cut    = (middle - CUT / 2, middle + CUT / 2)

    # Tie diffusion and strap
    band(drawing, "activ", outer, inner, cut if gap else None)
    band(drawing, "metal1", outer, inner, cut if gap or strap_cut else None)

    # Implant and well
    implant = "psd" if tie == "p" else "nsd"
    band(drawing, implant, outer.enlarged(IMPLANT, IMPLANT), inner.enlarged(-IMPLANT, -IMPLANT))
    if well == "box":
        nwell = outer.enlarged(WELL, WELL)
        drawing.box("nwell", nwell.left, nwell.bottom, nwell.right, nwell.top)
    elif well == "band":
        band(drawing, "nwell", outer.enlarged(WELL, WELL), inner.enlarged(-WELL, -WELL))

    # Tie contacts along the ring
    if not contacts:
        return
    centre = RING_WIDTH / 2
    for x in steps(outer.left + centre, outer.right - centre):
        drawing.square("cont", x, outer.bottom + centre, CONT)
        drawing.square("cont", x, outer.top - centre, CONT)
    for y in steps(outer.bottom + centre, outer.top - centre):
        if inner.bottom < y < inner.top:
            if gap and cut[0] - CONT < y < cut[1] + CONT:
                continue
            if bare_side == "left":
                drawing.square("cont", outer.right - centre, y, CONT)
                continue
        drawing.square("cont", outer.left + centre, y, CONT)
        drawing.square("cont", outer.right - centre, y, CONT)


def steps(first, last):
    count = int((last - first) / CONT_PITCH)
    pitch = (last - first) / count
    return [first + index * pitch for index in range(count + 1)]


def label_point(around):
    outer = ring_hole(around).enlarged(RING_WIDTH, RING_WIDTH)
    return (outer.left + outer.right) / 2, outer.bottom + RING_WIDTH / 2


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def nmos(name, ring=None, beside=False):
    ring = ring or {}
    layout, cell = new_layout(name)
    draw_row(Drawing(layout, cell), contacts=ring.get("contacts", True))
    around = row_box()
    if beside:
        around = around.moved(LENGTH + 2 * (RING_SPACE + RING_WIDTH) + 1.0, 0.0)
    draw_ring(Drawing(layout, cell), around, tie="p", well=None, **ring)
    return layout


def pmos(name, tie="n", well="box", row_well=False):
    layout, cell = new_layout(name)
    draw_row(Drawing(layout, cell), device="p", well=row_well)
    draw_ring(Drawing(layout, cell), row_box(), tie=tie, well=well)
    return layout


def straddling(name):
    layout, cell = new_layout(name)
    draw_row(Drawing(layout, cell), device="p", well=False)
    drawing = Drawing(layout, cell)
    drawing.box("nwell", -WELL, -WELL, LENGTH / 2, WIDTH + WELL)
    draw_ring(drawing, row_box(), tie="p", well=None)
    return layout


def two_arrays(name, outside_first):
    layout, cell = new_layout(name)
    inside_x, outside_x = (OFFSET, 0.0) if outside_first else (0.0, OFFSET)
    if outside_first:
        draw_row(Drawing(layout, cell, outside_x))
    inside = Drawing(layout, cell, inside_x)
    draw_row(inside)
    draw_ring(inside, row_box(), tie="p", well=None)
    if not outside_first:
        draw_row(Drawing(layout, cell, outside_x))
    return layout


def lone(name, label=None, tie="p", at=None):
    layout, cell = new_layout(name)
    drawing = Drawing(layout, cell)
    draw_ring(drawing, row_box(), tie=tie, well="box" if tie == "n" else None)
    if label is not None:
        x, y = at if at is not None else label_point(row_box())
        drawing.label(label, x, y)
    return layout


def placed(name):
    layout, top = new_layout(name)
    row  = layout.create_cell("ROW")
    ring = layout.create_cell("RING")
    draw_row(Drawing(layout, row))
    draw_ring(Drawing(layout, ring), row_box(), tie="p", well=None)
    top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(PLACE_X, PLACE_Y)))
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(PLACE_X, PLACE_Y)))

    # Second top cell, so the top is chosen by name
    other = layout.create_cell("OPEN")
    draw_row(Drawing(layout, other))
    draw_ring(Drawing(layout, other), row_box(), tie="p", well=None, gap=True)
    return layout


def cases():
    return {
        "nmos_ring":       nmos("NMOS_RING"),
        "nmos_ring_open":  nmos("NMOS_RING_OPEN", ring={"gap": True}),
        "nmos_beside":     nmos("NMOS_BESIDE", beside=True),
        "strap_cut":       nmos("STRAP_CUT", ring={"strap_cut": True}),
        "left_bare":       nmos("LEFT_BARE", ring={"bare_side": "left"}),
        "no_cont":         nmos("NO_CONT", ring={"contacts": False}),
        "pmos_ring":       pmos("PMOS_RING"),
        "pmos_p_ring":     pmos("PMOS_P_RING", tie="p", well=None, row_well=True),
        "pmos_other_well": pmos("PMOS_OTHER_WELL", well="band", row_well=True),
        "pmos_straddling": straddling("PMOS_STRADDLING"),
        "outside_first":   two_arrays("OUTSIDE_FIRST", True),
        "outside_second":  two_arrays("OUTSIDE_SECOND", False),
        "lone_ring":       lone("LONE_RING", label="B"),
        "lone_well_ring":  lone("LONE_WELL_RING", label="B", tie="n"),
        "lone_unlabelled": lone("LONE_UNLABELLED"),
        "lone_other":      lone("LONE_OTHER", label="A"),
        "lone_off":        lone("LONE_OFF", label="B", at=(LENGTH / 2, WIDTH / 2)),
        "placed":          placed("PLACED"),
        "no_cell":         db.Layout(),
    }


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

if __name__ == "__main__":
    sys.exit(write_cases("ring_layouts.py", cases, sys.argv[1:]))
