#!/usr/bin/env python3
# ----------------------------------------------------------------------
# clamped_mirror_layout.py
# Layout and floorplan of a cell from its GDS
# ----------------------------------------------------------------------

# Called as: python3 doc/plots/clamped_mirror_layout.py LAYOUT.gds OUTPUT.png --title TEXT [--cell NAME] [--no-outlines]

import argparse
import os
import sys

# The bytecode cache is not written, because git does not ignore it
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import packed_png

# ----------------------------------------------------------------------
# Contents
# ----------------------------------------------------------------------

# Drawn layers of IHP SG13G2, bottom to top: name, GDS layer and datatype, colour
LAYERS = [
    ("NWell",     31,  0, "#a0a0a0"),
    ("Activ",     1,   0, "#2ca02c"),
    ("GatPoly",   5,   0, "#d62728"),
    ("Metal1",    8,   0, "#1f77b4"),
    ("Metal2",    10,  0, "#ff7f0e"),
    ("Metal3",    30,  0, "#9467bd"),
    ("Metal4",    50,  0, "#17becf"),
    ("Metal5",    67,  0, "#bcbd22"),
    ("MIM",       36,  0, "#8c564b"),
    ("TopMetal1", 126, 0, "#e377c2"),
]

# First record of a GDS stream: HEADER, 6 bytes long
GDS_HEADER = b"\x00\x06\x00\x02"

FILL_ALPHA  = 0.35
WIDTH_PX    = 900
SHORTEST_PX = 200
TALLEST_PX  = 900
DPI         = 100
COLOURS     = 64
LARGEST_PNG = 200_000

# Margins around the axes (px)
LEFT_PX   = 70
RIGHT_PX  = 120
BOTTOM_PX = 45
TOP_PX    = 45
TITLE_PX  = 8


class Refusal(Exception):
    pass


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read(path, name):
    """The layout and the cell to draw."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise Refusal(f"no file {path}")
    with open(path, "rb") as handle:
        if handle.read(len(GDS_HEADER)) != GDS_HEADER:
            raise Refusal(f"{path} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        first = str(problem).splitlines()[0] if str(problem) else "no reason given"
        raise Refusal(f"{path} cannot be read as GDS: {first}")

    if name is not None:
        if not layout.has_cell(name):
            raise Refusal(f"{path} has no cell {name}")
        cell = layout.cell(name)
    else:
        tops = layout.top_cells()
        if not tops:
            raise Refusal(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise Refusal(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise Refusal(f"cell {cell.name} of {path} is empty")
    return layout, cell


def shapes(layout, cell):
    """Merged polygons in um of every drawn layer that holds shapes, bottom to top."""
    import klayout.db as db

    drawn = []
    for name, number, datatype, colour in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        polygons = [polygon.to_dtype(layout.dbu) for polygon in region.each()]
        drawn.append((name, colour, polygons))
    if not drawn:
        listed = ", ".join(name for name, *_ in LAYERS)
        raise Refusal(f"cell {cell.name} has no shape on a drawn layer ({listed})")
    return drawn


def outlines(layout, cell):
    """Name and box in um of every placed subcell, one per array element."""
    placed = []
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        box = child.bbox()
        if box.empty():
            continue
        for trans in instance.cell_inst.each_cplx_trans():
            placed.append((child.name, box.transformed(trans).to_dtype(layout.dbu)))
    return placed


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def contour(points):
    """Vertices and codes of one closed contour."""
    from matplotlib.path import Path

    vertices = [(point.x, point.y) for point in points]
    vertices.append(vertices[0])
    codes = [Path.MOVETO] + [Path.LINETO] * (len(vertices) - 2) + [Path.CLOSEPOLY]
    return vertices, codes


def layer_path(polygons):
    """One path of every polygon of a layer; holes run against the hull, so they stay open."""
    from matplotlib.path import Path

    vertices, codes = [], []
    for polygon in polygons:
        contours = [polygon.each_point_hull()]
        contours += [polygon.each_point_hole(hole) for hole in range(polygon.holes())]
        for points in contours:
            more_vertices, more_codes = contour(points)
            vertices += more_vertices
            codes += more_codes
    return Path(vertices, codes)


def figure_height(width, height):
    """Figure height in px that gives the layout's own aspect, within the limits."""
    axes_width = WIDTH_PX - LEFT_PX - RIGHT_PX
    wanted = axes_width * height / width + BOTTOM_PX + TOP_PX
    return int(round(min(TALLEST_PX, max(SHORTEST_PX, wanted))))


def draw(cell, bounds, drawn, placed, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from matplotlib.colors import to_rgba
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch, PathPatch, Rectangle

    height_px = figure_height(bounds.width(), bounds.height())
    pyplot.rcParams.update({"font.size": 7})
    figure = pyplot.figure(figsize=(WIDTH_PX / DPI, height_px / DPI), dpi=DPI)
    axis = figure.add_axes([LEFT_PX / WIDTH_PX, BOTTOM_PX / height_px,
                            1 - (LEFT_PX + RIGHT_PX) / WIDTH_PX, 1 - (BOTTOM_PX + TOP_PX) / height_px])

    # layers
    handles = []
    for name, colour, polygons in drawn:
        face = to_rgba(colour, FILL_ALPHA)
        axis.add_patch(PathPatch(layer_path(polygons), facecolor=face, edgecolor=colour, linewidth=0.5))
        handles.append(Patch(facecolor=face, edgecolor=colour, linewidth=0.5, label=name))

    # subcell outlines
    for name, box in placed:
        axis.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), fill=False,
                                 edgecolor="black", linewidth=0.8, linestyle="--"))
        axis.text(box.center().x, box.center().y, name, ha="center", va="center", fontsize=6,
                  bbox={"facecolor": "white", "alpha": 0.7, "edgecolor": "none", "pad": 1})
    if placed:
        handles.append(Line2D([], [], color="black", linewidth=0.8, linestyle="--", label="subcell"))

    margin = 0.02 * max(bounds.width(), bounds.height())
    axis.set_xlim(bounds.left - margin, bounds.right + margin)
    axis.set_ylim(bounds.bottom - margin, bounds.top + margin)
    axis.set_aspect("equal", adjustable="box")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{cell.name}, {bounds.width():.3f} x {bounds.height():.3f} um", fontsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1), borderaxespad=0,
                fontsize=6, frameon=False)
    figure.suptitle(title, fontsize=7, y=1 - TITLE_PX / height_px, va="top")

    packed_png.save(figure, output, DPI, COLOURS, LARGEST_PNG, metadata={"Software": None})


def main(argv):
    parser = argparse.ArgumentParser(description="Layout and floorplan of a cell from its GDS")
    parser.add_argument("layout", help="GDS file of the layout")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True, help="figure title naming the run")
    parser.add_argument("--cell", help="cell to draw; default the single top cell")
    parser.add_argument("--no-outlines", action="store_true", help="leave out the outlines of placed subcells")
    arguments = parser.parse_args(argv)
    try:
        layout, cell = read(arguments.layout, arguments.cell)
        bounds = cell.dbbox()
        drawn = shapes(layout, cell)
        placed = [] if arguments.no_outlines else outlines(layout, cell)
        draw(cell, bounds, drawn, placed, arguments.output, arguments.title)
    except (Refusal, packed_png.TooLarge, OSError, ImportError) as problem:
        print(f"clamped_mirror_layout: ERROR {problem}", file=sys.stderr)
        return 2

    width, height = bounds.width(), bounds.height()
    print(f"cell {cell.name}: {width:.3f} x {height:.3f} um, area {width * height:.2f} um2")
    for name, box in placed:
        print(f"subcell {name}: ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um")
    print(f"layers: {', '.join(name for name, *_ in drawn)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
