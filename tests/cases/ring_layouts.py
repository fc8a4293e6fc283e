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

from drawing import LAYERS, Drawing, new_layout, write_cases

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

# Rows of the two window tie and the L ring
UPPER_ROW   = 4.00
MIDDLE_BAR  = 2.30
L_ROW       = 4.00
L_TURN_X    = 4.32
L_TURN_Y    = 3.00
L_RIGHT     = 8.24
L_TOP       = 6.40

# Overlap of the corner bars that join along a short edge
REACH       = 0.01

# Corner cut of the octagonal ring, along each axis
CHAMFER     = 0.50

# Single device as the kit's generator draws a 3.5/1 sg13_hv_nmos, one
# gate across its diffusion, and the pitch of such cells in a block
KIT_WIDTH     = 3.50
KIT_LENGTH    = 1.00
KIT_DIFFUSION = 0.34
KIT_ENDCAP    = 0.37
KIT_OXIDE     = 0.27
KIT_STRIP     = 0.26
KIT_PITCH     = 6.00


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


# Tie drawn as bars, each with contacts along its length unless bare,
# under a strap of the same bars unless other strap bars are given
def draw_bars(drawing, bars, bare=(), strap=None):
    centre = RING_WIDTH / 2
    for index, bar in enumerate(bars):
        drawing.box("activ", bar.left, bar.bottom, bar.right, bar.top)
        implant = bar.enlarged(IMPLANT, IMPLANT)
        drawing.box("psd", implant.left, implant.bottom, implant.right, implant.top)
        if index in bare:
            continue
        if bar.width() >= bar.height():
            for x in steps(bar.left + centre, bar.right - centre):
                drawing.square("cont", x, bar.center().y, CONT)
        else:
            for y in steps(bar.bottom + centre, bar.top - centre):
                drawing.square("cont", bar.center().x, y, CONT)

    for bar in bars if strap is None else strap:
        drawing.box("metal1", bar.left, bar.bottom, bar.right, bar.top)


def kit_box():
    return db.DBox(0.0, 0.0, 2 * KIT_DIFFUSION + KIT_LENGTH, KIT_WIDTH)


# Kit device without a tie of its own: source and drain contacts under
# Metal1, thick gate oxide, and pSD and NWell for a PMOS
def draw_kit_device(drawing, device="n"):
    box = kit_box()
    drawing.box("activ", box.left, box.bottom, box.right, box.top)
    drawing.box("gatpoly", KIT_DIFFUSION, -KIT_ENDCAP, KIT_DIFFUSION + KIT_LENGTH, KIT_WIDTH + KIT_ENDCAP)
    oxide = box.enlarged(KIT_OXIDE, KIT_OXIDE + KIT_ENDCAP)
    drawing.box("thickgateox", oxide.left, oxide.bottom, oxide.right, oxide.top)
    if device == "p":
        implant = box.enlarged(IMPLANT, IMPLANT)
        drawing.box("psd", implant.left, implant.bottom, implant.right, implant.top)
        nwell = box.enlarged(WELL, WELL)
        drawing.box("nwell", nwell.left, nwell.bottom, nwell.right, nwell.top)

    # Source and drain
    for x in (KIT_DIFFUSION / 2, box.right - KIT_DIFFUSION / 2):
        drawing.box("metal1", x - KIT_STRIP / 2, box.bottom, x + KIT_STRIP / 2, box.top)
        for y in steps(box.bottom + CONT, box.top - CONT):
            drawing.square("cont", x, y, CONT)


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


# Two rows in the two windows of one tie with a middle bar, under a
# strap of the same bars, one cut at the upper window, or an outer frame
def two_windows(name, bare=(), strap="bars"):
    layout, cell = new_layout(name)
    draw_row(Drawing(layout, cell))
    draw_row(Drawing(layout, cell, 0.0, UPPER_ROW))

    outer  = ring_hole(row_box()).enlarged(RING_WIDTH, RING_WIDTH)
    outer  = db.DBox(outer.left, outer.bottom, outer.right, UPPER_ROW + outer.top)
    inner  = outer.enlarged(-RING_WIDTH, -RING_WIDTH)
    middle = MIDDLE_BAR + RING_WIDTH
    bars = {
        "bottom":      db.DBox(outer.left,  outer.bottom, outer.right, inner.bottom),
        "top":         db.DBox(outer.left,  inner.top,    outer.right, outer.top),
        "left":        db.DBox(outer.left,  inner.bottom, inner.left,  inner.top),
        "lower right": db.DBox(inner.right, inner.bottom, outer.right, MIDDLE_BAR),
        "upper right": db.DBox(inner.right, middle,       outer.right, inner.top),
        "middle":      db.DBox(outer.left,  MIDDLE_BAR,   outer.right, middle),
    }

    upper = bars["upper right"]
    cut   = (upper.bottom + upper.top) / 2
    kept  = [bar for bar in bars.values() if bar is not upper]
    straps = {
        "bars":  list(bars.values()),
        "cut":   kept + [db.DBox(upper.left, upper.bottom,  upper.right, cut - CUT / 2),
                         db.DBox(upper.left, cut + CUT / 2, upper.right, upper.top)],
        "frame": [bars["bottom"], bars["top"], bars["left"],
                  db.DBox(inner.right, inner.bottom, outer.right, inner.top)],
    }

    names = list(bars)
    draw_bars(Drawing(layout, cell), list(bars.values()),
              bare=[names.index(side) for side in bare], strap=straps[strap])
    return layout


# Four bars around a ring hole, meeting at its corners at a point or
# reaching past them
def frame_bars(outer, inner, reach):
    return [
        db.DBox(inner.left - reach, outer.bottom, inner.right + reach, inner.bottom),
        db.DBox(inner.left - reach, inner.top,    inner.right + reach, outer.top),
        db.DBox(outer.left,         inner.bottom, inner.left,          inner.top),
        db.DBox(inner.right,        inner.bottom, outer.right,         inner.top),
    ]


# Tie bars around one row, meeting at the corners as frame_bars draws
# them or solid except for one corner point, under a strap of the same
# bars, a closed strap or a strap meeting at corner points
def corner_bars(name, reach=0.0, strap="bars", one_corner=False):
    layout, cell = new_layout(name)
    draw_row(Drawing(layout, cell))

    outer = ring_hole(row_box()).enlarged(RING_WIDTH, RING_WIDTH)
    inner = outer.enlarged(-RING_WIDTH, -RING_WIDTH)
    bars  = frame_bars(outer, inner, reach)
    if one_corner:
        bars = [
            db.DBox(outer.left,  outer.bottom, inner.right, inner.bottom),
            db.DBox(outer.left,  inner.top,    inner.right, outer.top),
            db.DBox(outer.left,  inner.bottom, inner.left,  inner.top),
            db.DBox(inner.right, outer.bottom, outer.right, inner.top),
        ]

    straps = {
        "bars":    None,
        "closed":  frame_bars(outer, inner, RING_WIDTH),
        "corners": frame_bars(outer, inner, 0.0),
    }
    draw_bars(Drawing(layout, cell), bars, strap=straps[strap])
    return layout


# L ring with one row in each arm, its inner corner bars bare or not
def l_ring(name, bare=()):
    layout, cell = new_layout(name)
    draw_row(Drawing(layout, cell, L_ROW, 0.0))
    draw_row(Drawing(layout, cell, 0.0, L_ROW))

    outer = ring_hole(row_box()).enlarged(RING_WIDTH, RING_WIDTH)
    left  = outer.left
    low   = outer.bottom
    inner = L_TURN_X - RING_WIDTH
    step  = L_TURN_Y - RING_WIDTH
    bars = {
        "bottom":      db.DBox(left,                 low,                L_RIGHT,           low + RING_WIDTH),
        "right":       db.DBox(L_RIGHT - RING_WIDTH, low,                L_RIGHT,           L_TURN_Y),
        "inner top":   db.DBox(inner,                step,               L_RIGHT,           L_TURN_Y),
        "inner right": db.DBox(inner,                step,               L_TURN_X,          L_TOP),
        "top":         db.DBox(left,                 L_TOP - RING_WIDTH, L_TURN_X,          L_TOP),
        "left":        db.DBox(left,                 low,                left + RING_WIDTH, L_TOP),
    }
    names = list(bars)
    draw_bars(Drawing(layout, cell), list(bars.values()),
              bare=[names.index(side) for side in bare])
    return layout


# Octagonal ring around one row, with or without contacts on its
# slanted corner bars
def octagon(name, slanted_contacts=True):
    layout, cell = new_layout(name)
    draw_row(Drawing(layout, cell))

    hole   = ring_hole(row_box())
    points = [
        (hole.left + CHAMFER,  hole.bottom),
        (hole.right - CHAMFER, hole.bottom),
        (hole.right,           hole.bottom + CHAMFER),
        (hole.right,           hole.top - CHAMFER),
        (hole.right - CHAMFER, hole.top),
        (hole.left + CHAMFER,  hole.top),
        (hole.left,            hole.top - CHAMFER),
        (hole.left,            hole.bottom + CHAMFER),
    ]
    inner = db.Region(db.DPolygon([db.DPoint(x, y) for x, y in points]).to_itype(layout.dbu))
    width = round(RING_WIDTH / layout.dbu)
    tie   = inner.sized(width) - inner
    for layer, grown in (("activ", 0), ("metal1", 0), ("psd", round(IMPLANT / layout.dbu))):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(tie.sized(grown) if grown else tie)

    # Contacts along the straight bars, then one on each slanted bar
    drawing = Drawing(layout, cell)
    centre  = RING_WIDTH / 2
    for x in steps(hole.left + CHAMFER, hole.right - CHAMFER):
        drawing.square("cont", x, hole.bottom - centre, CONT)
        drawing.square("cont", x, hole.top + centre, CONT)
    for y in steps(hole.bottom + CHAMFER, hole.top - CHAMFER):
        drawing.square("cont", hole.left - centre, y, CONT)
        drawing.square("cont", hole.right + centre, y, CONT)
    if not slanted_contacts:
        return layout

    inset   = CHAMFER / 2 - centre / 2 ** 0.5
    corners = [
        (hole.left,  hole.bottom, 1,  1),
        (hole.right, hole.bottom, -1, 1),
        (hole.left,  hole.top,    1,  -1),
        (hole.right, hole.top,    -1, -1),
    ]
    for x, y, sign_x, sign_y in corners:
        drawing.square("cont", x + sign_x * inset, y + sign_y * inset, CONT)
    return layout


# Block of kit device cells side by side inside one outer ring, as the
# clamped mirror places them: each device in a cell with its own ring,
# or with none, or with an open one
def kit_block(name, cells, device="n", outer="p"):
    layout, top = new_layout(name)
    tie  = "p" if device == "n" else "n"
    well = None if device == "n" else "box"
    for index, (cell_name, ring) in enumerate(cells):
        cell = layout.create_cell(cell_name)
        draw_kit_device(Drawing(layout, cell), device)
        if ring is not None:
            draw_ring(Drawing(layout, cell), kit_box(), tie=tie, well=well, **ring)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(index * KIT_PITCH, 0.0)))

    # Outer ring around every cell
    edge   = RING_SPACE + RING_WIDTH
    around = db.DBox(-edge, -edge, (len(cells) - 1) * KIT_PITCH + kit_box().right + edge,
                     KIT_WIDTH + edge)
    draw_ring(Drawing(layout, top), around, tie=outer, well=None if outer == "p" else "box")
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
        "two_windows":     two_windows("TWO_WINDOWS"),
        "windows_middle":  two_windows("WINDOWS_MIDDLE", bare=["middle"]),
        "windows_lower":   two_windows("WINDOWS_LOWER", bare=["lower right"]),
        "windows_strap":   two_windows("WINDOWS_STRAP", strap="cut"),
        "windows_frame":   two_windows("WINDOWS_FRAME", strap="frame"),
        "corner_bars":     corner_bars("CORNER_BARS"),
        "corner_closed":   corner_bars("CORNER_CLOSED", strap="closed"),
        "corner_one":      corner_bars("CORNER_ONE", one_corner=True),
        "corner_reach":    corner_bars("CORNER_REACH", reach=REACH),
        "corner_strap":    corner_bars("CORNER_STRAP", reach=RING_WIDTH, strap="corners"),
        "l_ring":          l_ring("L_RING"),
        "l_ring_bare":     l_ring("L_RING_BARE", bare=["inner top", "inner right"]),
        "l_ring_right":    l_ring("L_RING_RIGHT", bare=["inner right"]),
        "octagon":         octagon("OCTAGON"),
        "octagon_bare":    octagon("OCTAGON_BARE", slanted_contacts=False),
        "kit_nmos":        kit_block("KIT_NMOS_BLOCK", [("KIT_NMOS", {}), ("KIT_NMOS_BARE", None),
                                                        ("KIT_NMOS_OPEN", {"gap": True})]),
        "kit_pmos":        kit_block("KIT_PMOS_BLOCK", [("KIT_PMOS", {}), ("KIT_PMOS_BARE", None)],
                                     device="p", outer="n"),
        "kit_pmos_p_ring": kit_block("KIT_PMOS_P_RING", [("KIT_PMOS", {}), ("KIT_PMOS_BARE", None)],
                                     device="p", outer="p"),
        "no_cell":         db.Layout(),
    }


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

if __name__ == "__main__":
    sys.exit(write_cases("ring_layouts.py", cases, sys.argv[1:]))
