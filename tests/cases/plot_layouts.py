# ----------------------------------------------------------------------
# plot_layouts.py
# Test input layouts of the layout plot
# ----------------------------------------------------------------------

import os
import random
import sys

import klayout.db as db

# The bytecode cache is not written, because git does not ignore it
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import Drawing, new_layout, write_cases

# ----------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------

# Dense case: a grid of single-layer squares of random layers
DENSE_SIDE  = 100.0
DENSE_PITCH = 0.5
DENSE_SEED  = 7

DRAWN = ["nwell", "activ", "gatpoly", "metal1", "metal2", "metal3", "metal4", "metal5", "mim", "topmetal1"]


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

# Wide box of 60 x 3 um from (-2, 1), so the figure is as short as allowed
def wide(name):
    layout, top = new_layout(name)
    drawing = Drawing(layout, top)
    drawing.box("activ", -2.0, 1.0, 58.0, 4.0)
    drawing.box("metal1", 0.0, 2.0, 56.0, 3.0)
    return layout


# Tall box of 8 x 40 um, so the figure is as tall as allowed
def tall(name):
    layout, top = new_layout(name)
    Drawing(layout, top).box("metal2", 0.0, 0.0, 8.0, 40.0)
    return layout


# Two halves and a column of three units under an NWell of
# (-1, -1; 31, 8) um; the right half is turned by 180 degrees.
def placed(name):
    layout, top = new_layout(name)

    left = layout.create_cell("LEFT_HALF")
    drawing = Drawing(layout, left)
    drawing.box("activ", 0.0, 0.0, 10.0, 6.0)
    drawing.box("gatpoly", 4.0, -0.5, 6.0, 6.5)
    drawing.box("metal1", 0.0, 0.0, 10.0, 1.0)

    right = layout.create_cell("RIGHT_HALF")
    drawing = Drawing(layout, right)
    drawing.box("metal3", 0.0, 0.0, 14.0, 6.0)
    drawing.box("metal5", 0.5, 0.5, 13.5, 5.5)
    drawing.box("mim", 1.0, 1.0, 13.0, 5.0)

    unit = layout.create_cell("UNIT")
    drawing = Drawing(layout, unit)
    drawing.box("topmetal1", 0.0, 0.0, 2.0, 2.0)
    drawing.box("metal4", 0.2, 0.2, 1.8, 1.8)

    Drawing(layout, top).box("nwell", -1.0, -1.0, 31.0, 8.0)
    top.insert(db.DCellInstArray(left.cell_index(), db.DTrans(0.0, 0.5)))
    top.insert(db.DCellInstArray(right.cell_index(), db.DTrans(db.DTrans.R180, 26.0, 7.0)))
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(28.0, 0.0),
                                 db.DVector(0.0, 2.5), db.DVector(2.5, 0.0), 3, 1))
    return layout


def two_tops(name):
    layout, top = new_layout(name)
    Drawing(layout, top).box("metal1", 0.0, 0.0, 5.0, 5.0)
    other = layout.create_cell("SECOND")
    Drawing(layout, other).box("metal1", 0.0, 0.0, 3.0, 3.0)
    return layout


def empty(name):
    layout, _ = new_layout(name)
    return layout


# Contacts and implant only, none of them a drawn layer of the plot
def undrawn(name):
    layout, top = new_layout(name)
    drawing = Drawing(layout, top)
    drawing.box("psd", 0.0, 0.0, 4.0, 4.0)
    drawing.square("cont", 2.0, 2.0, 0.16)
    return layout


# Random squares that fill the PNG with detail past its size limit
def dense(name):
    layout, top = new_layout(name)
    drawing = Drawing(layout, top)
    chooser = random.Random(DENSE_SEED)
    count = int(round(DENSE_SIDE / DENSE_PITCH))
    for row in range(count):
        for column in range(count):
            layer = chooser.choice(DRAWN + [None])
            if layer is not None:
                x, y = column * DENSE_PITCH, row * DENSE_PITCH
                drawing.box(layer, x, y, x + DENSE_PITCH / 2, y + DENSE_PITCH / 2)
    return layout


def cases():
    return {
        "plot_wide":     wide("PLOT_WIDE"),
        "plot_tall":     tall("PLOT_TALL"),
        "plot_placed":   placed("FLOOR"),
        "plot_two_tops": two_tops("FIRST"),
        "plot_empty":    empty("EMPTY"),
        "plot_undrawn":  undrawn("UNDRAWN"),
        "plot_dense":    dense("PLOT_DENSE"),
        "plot_no_cell":  db.Layout(),
    }


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

if __name__ == "__main__":
    sys.exit(write_cases("plot_layouts.py", cases, sys.argv[1:]))
