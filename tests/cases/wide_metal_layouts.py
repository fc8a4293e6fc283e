# ----------------------------------------------------------------------
# wide_metal_layouts.py
# Test input layouts of the wide-metal space check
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

LENGTH        = 2.00
LONG          = 5.00
NEIGHBOUR     = 0.20
TOP_NEIGHBOUR = 2.00

# Start of a stepped neighbour along its line
STEP_BOTTOM   = 0.40

# Second pair of the two-violation cases
OFFSET        = 10.00

# Placement of the failing cell in the hierarchical case
PLACE_X       = 20.00
PLACE_Y       = 10.00


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

# Line and neighbour to its right
def draw_pair(drawing, layer, width, gap, run=LENGTH, length=None, neighbour=NEIGHBOUR):
    length = run if length is None else length
    drawing.box(layer, 0.0, 0.0, width, length)
    drawing.box(layer, width + gap, 0.0, width + gap + neighbour, run)


def pair(name, layer, width, gap, **options):
    layout, cell = new_layout(name)
    draw_pair(Drawing(layout, cell), layer, width, gap, **options)
    return layout


def two_pairs(name, first, second):
    layout, cell = new_layout(name)
    for index, (layer, width, gap) in enumerate((first, second)):
        draw_pair(Drawing(layout, cell, index * OFFSET), layer, width, gap)
    return layout


# ----------------------------------------------------------------------
# Special cases
# ----------------------------------------------------------------------

def merged_line(name):
    layout, cell = new_layout(name)
    drawing = Drawing(layout, cell)
    drawing.box("metal1", 0.00, 0.0, 0.25, LENGTH)
    drawing.box("metal1", 0.25, 0.0, 0.50, LENGTH)
    drawing.box("metal1", 0.71, 0.0, 0.71 + NEIGHBOUR, LENGTH)
    return layout


def notch(name):
    layout, cell = new_layout(name)
    drawing = Drawing(layout, cell)
    drawing.box("metal1", 0.0, 0.00, 0.50, 1.21)
    drawing.box("metal1", 0.0, 0.00, 3.00, 0.50)
    drawing.box("metal1", 0.0, 0.71, 3.00, 1.21)
    return layout


def layers_apart(name):
    layout, cell = new_layout(name)
    drawing = Drawing(layout, cell)
    drawing.box("metal1", 0.00, 0.0, 0.50, LENGTH)
    drawing.box("metal2", 0.60, 0.0, 0.60 + NEIGHBOUR, LENGTH)
    return layout


def placed(name):
    layout, top = new_layout(name)
    good = layout.create_cell("GOOD")
    bad  = layout.create_cell("BAD")
    draw_pair(Drawing(layout, good), "metal1", 0.50, 0.22)
    draw_pair(Drawing(layout, bad), "metal1", 0.50, 0.21)

    top.insert(db.DCellInstArray(good.cell_index(), db.DTrans(0.0, 0.0)))
    top.insert(db.DCellInstArray(bad.cell_index(), db.DTrans(PLACE_X, PLACE_Y)))
    return layout


def two_tops(name):
    layout, first = new_layout(name)
    second = layout.create_cell("OTHER")
    draw_pair(Drawing(layout, first), "metal1", 0.50, 0.21)
    draw_pair(Drawing(layout, second), "metal1", 0.50, 0.22)
    return layout


def no_metal(name):
    layout, cell = new_layout(name)
    Drawing(layout, cell).box("activ", 0.0, 0.0, 1.0, 1.0)
    return layout


# ----------------------------------------------------------------------
# Stepped neighbours
# ----------------------------------------------------------------------

# Line and a neighbour to its right in steps of one polygon, each step
# at its own gap and over its own length, upwards from STEP_BOTTOM
def draw_steps(drawing, layer, width, gaps, lengths, length, neighbour_first):
    right  = width + min(gaps) + NEIGHBOUR
    bottom = STEP_BOTTOM
    steps  = []
    for gap, step in zip(gaps, lengths):
        steps.append((width + gap, bottom, right, bottom + step))
        bottom += step

    line = [(0.0, 0.0, width, length)]
    for box in (steps + line if neighbour_first else line + steps):
        drawing.box(layer, *box)


def steps(name, layer, width, gaps, lengths, length=LENGTH, left=False, neighbour_first=False):
    layout, cell = new_layout(name)
    trans = db.DTrans.M90 if left else db.DTrans()
    draw_steps(Drawing(layout, cell, trans=trans), layer, width, gaps, lengths, length, neighbour_first)
    return layout


# Two neighbours of 0.6 um apart from each other, 1.2 um in all
def steps_apart(name):
    layout, cell = new_layout(name)
    drawing = Drawing(layout, cell)
    drawing.box("metal1", 0.00, 0.0, 0.50, 3.0)
    drawing.box("metal1", 0.71, 0.4, 0.71 + NEIGHBOUR, 1.0)
    drawing.box("metal1", 0.71, 1.3, 0.71 + NEIGHBOUR, 1.9)
    return layout


# Line drawn in two steps of 0.50 and 0.505 um beside a straight
# neighbour, which it faces at 0.215 and 0.21 um over 0.6 um each
def stepped_line(name):
    layout, cell = new_layout(name)
    drawing = Drawing(layout, cell)
    drawing.box("metal1", 0.00, 0.0, 0.500, 1.0)
    drawing.box("metal1", 0.00, 1.0, 0.505, 2.0)
    drawing.box("metal1", 0.715, 0.4, 0.715 + NEIGHBOUR, 1.6)
    return layout


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def cases():
    table = {
        # Metal1 beside a line wider than 0.30 um
        "m1_wide_021":   pair("M1_WIDE_021", "metal1", 0.50, 0.21),
        "m1_wide_022":   pair("M1_WIDE_022", "metal1", 0.50, 0.22),
        "m1_limit_019":  pair("M1_LIMIT_019", "metal1", 0.30, 0.19),
        "m1_above_021":  pair("M1_ABOVE_021", "metal1", 0.305, 0.21),
        "m1_run_100":    pair("M1_RUN_100", "metal1", 0.50, 0.21, run=1.0, length=LONG),
        "m1_run_110":    pair("M1_RUN_110", "metal1", 0.50, 0.21, run=1.1, length=LONG),
        "m1_both_021":   pair("M1_BOTH_021", "metal1", 0.50, 0.21, neighbour=0.50),
        "m1_merged_021": merged_line("M1_MERGED_021"),
        "m1_notch_021":  notch("M1_NOTCH_021"),
        "layers_apart":  layers_apart("LAYERS_APART"),

        # Stepped neighbours and lines, the run taken as a whole
        "m1_stepped":        steps("M1_STEPPED", "metal1", 0.50, (0.21, 0.215), (0.60, 0.60)),
        "m1_steps_101":      steps("M1_STEPS_101", "metal1", 0.50, (0.21, 0.215), (0.50, 0.51)),
        "m1_steps_100":      steps("M1_STEPS_100", "metal1", 0.50, (0.21, 0.215), (0.50, 0.50)),
        "m1_steps_near_top": steps("M1_STEPS_NEAR_TOP", "metal1", 0.50, (0.215, 0.21), (0.50, 0.51)),
        "m1_steps_left":     steps("M1_STEPS_LEFT", "metal1", 0.50, (0.21, 0.215), (0.50, 0.51), left=True),
        "m1_steps_left_100": steps("M1_STEPS_LEFT_100", "metal1", 0.50, (0.21, 0.215), (0.50, 0.50),
                                   left=True),
        "m1_steps_drawn_first": steps("M1_STEPS_DRAWN_FIRST", "metal1", 0.50, (0.21, 0.215), (0.50, 0.51),
                                      neighbour_first=True),
        "m1_steps_apart":    steps_apart("M1_STEPS_APART"),
        "m1_stepped_line":   stepped_line("M1_STEPPED_LINE"),
        "m2_steps_101":      steps("M2_STEPS_101", "metal2", 0.40, (0.23, 0.235), (0.50, 0.51)),
        "m2_steps_100":      steps("M2_STEPS_100", "metal2", 0.40, (0.23, 0.235), (0.50, 0.50)),

        # Lines wider than 10 um over runs above 10 um
        "m1_big_059":       pair("M1_BIG_059", "metal1", 10.5, 0.59, run=11.0),
        "m1_big_060":       pair("M1_BIG_060", "metal1", 10.5, 0.60, run=11.0),
        "m1_big_short_059": pair("M1_BIG_SHORT_059", "metal1", 10.5, 0.59, run=9.5),
        "m1_big_short_021": pair("M1_BIG_SHORT_021", "metal1", 10.5, 0.21, run=9.5),
        "m1_big_limit_059": pair("M1_BIG_LIMIT_059", "metal1", 10.0, 0.59, run=11.0),
        "m3_big_059":       pair("M3_BIG_059", "metal3", 10.5, 0.59, run=11.0),

        # Lines just past 10 um beside stepped neighbours
        "m1_big_steps_1001":  steps("M1_BIG_STEPS_1001", "metal1", 10.01, (0.59, 0.595), (5.00, 5.01),
                                    length=11.0),
        "m1_big_steps_1000":  steps("M1_BIG_STEPS_1000", "metal1", 10.01, (0.59, 0.595), (5.00, 5.00),
                                    length=11.0),
        "m1_big_steps_width": steps("M1_BIG_STEPS_WIDTH", "metal1", 10.00, (0.59, 0.595), (5.00, 5.01),
                                    length=11.0),

        # TopMetal2 beside a line wider than 5 um over runs above 50 um
        "tm2_wide_49":  pair("TM2_WIDE_49", "topmetal2", 5.5, 4.9, run=55.0, neighbour=TOP_NEIGHBOUR),
        "tm2_wide_50":  pair("TM2_WIDE_50", "topmetal2", 5.5, 5.0, run=55.0, neighbour=TOP_NEIGHBOUR),
        "tm2_short_49": pair("TM2_SHORT_49", "topmetal2", 5.5, 4.9, run=45.0, neighbour=TOP_NEIGHBOUR),

        # Ordering of two violations
        "order_first":  two_pairs("ORDER_FIRST", ("metal1", 0.50, 0.19), ("metal1", 0.50, 0.21)),
        "order_second": two_pairs("ORDER_SECOND", ("metal1", 0.50, 0.21), ("metal1", 0.50, 0.19)),
        "order_layers": two_pairs("ORDER_LAYERS", ("metal1", 0.50, 0.21), ("metal2", 0.40, 0.22)),

        # Cells
        "placed":   placed("PLACED"),
        "two_tops": two_tops("TWO_TOPS"),
        "no_metal": no_metal("NO_METAL"),
        "no_cell":  db.Layout(),
    }

    # Metal2 to Metal5 beside a line wider than 0.39 um
    for number in range(2, 6):
        layer = f"metal{number}"
        table[f"m{number}_wide_023"]  = pair(f"M{number}_WIDE_023", layer, 0.40, 0.23)
        table[f"m{number}_wide_024"]  = pair(f"M{number}_WIDE_024", layer, 0.40, 0.24)
        table[f"m{number}_limit_023"] = pair(f"M{number}_LIMIT_023", layer, 0.39, 0.23)
    return table


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

if __name__ == "__main__":
    sys.exit(write_cases("wide_metal_layouts.py", cases, sys.argv[1:]))
