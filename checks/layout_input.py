# ----------------------------------------------------------------------
# layout_input.py
# Layout reading and error reports of the own checks
# ----------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db

# Name of a top cell among several, unless a check words it otherwise
SEVERAL_TOPS = "more than one top cell in {path} ({names}), choose one with --cell"


class CheckError(Exception):
    pass


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


def arguments(program):
    parser = Arguments(prog=program, add_help=False)
    parser.add_argument("layout")
    parser.add_argument("--cell")
    return parser


# ----------------------------------------------------------------------
# Layout input
# ----------------------------------------------------------------------

def load(path, name=None, several=SEVERAL_TOPS):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"no cell {name} in {path}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"no top cell in {path}")
    if len(tops) > 1:
        names = " ".join(sorted(cell.name for cell in tops))
        raise CheckError(several.format(path=path, names=names))
    return layout, tops[0]


def box_text(box, dbu):
    return (f"({box.left * dbu:.3f},{box.bottom * dbu:.3f};"
            f"{box.right * dbu:.3f},{box.top * dbu:.3f})")


# Flattened merged shapes per layer
class Shapes:
    def __init__(self, layout, cell, layers):
        self.dbu    = layout.dbu
        self.absent = []
        self.region = {}
        for key, (title, number, datatype) in layers.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                self.absent.append(f"{title} {number}/{datatype}")
                self.region[key] = db.Region()
            else:
                self.region[key] = db.Region(cell.begin_shapes_rec(index)).merged()

    def __getitem__(self, key):
        return self.region[key]

    def box_text(self, box):
        return box_text(box, self.dbu)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(check, run):
    try:
        return run(sys.argv[1:])
    except CheckError as error:
        print(f"{check}: ERROR {error}")
    except Exception as error:
        print(f"{check}: ERROR {type(error).__name__}: {error}")
    return 2
