# ----------------------------------------------------------------------
# drawing.py
# Layers and drawing helpers of the test input layouts
# ----------------------------------------------------------------------

import os

import klayout.db as db

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

LAYERS = {
    "activ":       (1,   0),
    "gatpoly":     (5,   0),
    "cont":        (6,   0),
    "nsd":         (7,   0),
    "metal1":      (8,   0),
    "label1":      (8,   25),
    "metal2":      (10,  0),
    "psd":         (14,  0),
    "via1":        (19,  0),
    "via2":        (29,  0),
    "metal3":      (30,  0),
    "nwell":       (31,  0),
    "mim":         (36,  0),
    "thickgateox": (44,  0),
    "pwell_block": (46,  21),
    "via3":        (49,  0),
    "metal4":      (50,  0),
    "metal5":      (67,  0),
    "topmetal1":   (126, 0),
    "topmetal2":   (134, 0),
}


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

# Shapes in um, moved by x and y or by a whole transformation
class Drawing:
    def __init__(self, layout, cell, x=0.0, y=0.0, trans=None):
        self.layout = layout
        self.cell   = cell
        self.trans  = db.DTrans(x, y) if trans is None else trans

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top).transformed(self.trans))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, text, x, y):
        index = self.layout.layer(*LAYERS["label1"])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(x, y)).transformed(self.trans))


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

# Writes every case of a drawing script into one folder
def write_cases(program, cases, argv):
    if len(argv) != 1:
        print(f"usage: {program} FOLDER")
        return 2

    folder = argv[0]
    os.makedirs(folder, exist_ok=True)
    for name, layout in cases().items():
        path = os.path.join(folder, name + ".gds")
        layout.write(path)
        print(f"wrote {path}")
    return 0
