# ----------------------------------------------------------------------
# rings.py
# Closed tie rings around every matched array
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db

# The bytecode cache is not written, because git does not ignore it
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from layout_input import CheckError, Shapes, arguments, load, main

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

LAYERS = {
    "activ":   ("Activ",   1,  0),
    "gatpoly": ("GatPoly", 5,  0),
    "cont":    ("Cont",    6,  0),
    "metal1":  ("Metal1",  8,  0),
    "psd":     ("pSD",     14, 0),
    "nwell":   ("NWell",   31, 0),
}

# Labels of Metal1 on any datatype
METAL1_NUMBER = 8

SIDES = ("bottom", "top", "left", "right")

KINDS = {
    "substrate": "p+ substrate ring",
    "well":      "n+ well ring",
    "p_in_well": "p+ ring in NWell",
    "n_outside": "n+ ring outside NWell",
    "mixed":     "tie ring of mixed implant or well",
}

WANTED = {
    "NMOS": "substrate",
    "PMOS": "well",
}

NEEDS = {
    "NMOS": "needs a p+ substrate ring",
    "PMOS": "needs an n+ well ring",
}


# ----------------------------------------------------------------------
# Layout input
# ----------------------------------------------------------------------

# Shapes and Metal1 labels
class LabelledShapes(Shapes):
    def __init__(self, layout, cell):
        super().__init__(layout, cell, LAYERS)
        self.labels = db.Texts()
        for index in layout.layer_indexes():
            if layout.get_info(index).layer == METAL1_NUMBER:
                self.labels += db.Texts(cell.begin_shapes_rec(index))


# ----------------------------------------------------------------------
# Tie rings
# ----------------------------------------------------------------------

def well_index(wells, region):
    for index, well in enumerate(wells):
        if (region - db.Region(well)).is_empty():
            return index
    return None


class Tie:
    def __init__(self, shapes, wells, polygon):
        self.polygon = polygon
        self.region  = db.Region(polygon)
        self.box     = polygon.bbox()
        self.holes   = polygon.holes()
        self.kind    = self.classify(shapes)
        self.well    = well_index(wells, self.region)
        if self.holes != 1:
            return

        self.hole   = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        self.bare   = self.bare_sides(shapes)
        self.strap  = self.strap_closed(shapes)
        self.metal1 = shapes["metal1"].interacting(self.region)

    def classify(self, shapes):
        psd   = shapes["psd"]
        nwell = shapes["nwell"]
        under_psd  = (self.region - psd).is_empty()
        clear_psd  = (self.region & psd).is_empty()
        in_well    = (self.region - nwell).is_empty()
        clear_well = (self.region & nwell).is_empty()

        if under_psd and clear_well:
            return "substrate"
        if clear_psd and in_well:
            return "well"
        if under_psd and in_well:
            return "p_in_well"
        if clear_psd and clear_well:
            return "n_outside"
        return "mixed"

    def bare_sides(self, shapes):
        outer = self.box
        inner = self.hole.bbox()
        bands = {
            "bottom": db.Box(inner.left,  outer.bottom, inner.right, inner.bottom),
            "top":    db.Box(inner.left,  inner.top,    inner.right, outer.top),
            "left":   db.Box(outer.left,  inner.bottom, inner.left,  inner.top),
            "right":  db.Box(inner.right, inner.bottom, outer.right, inner.top),
        }

        # Corner contacts belong to no side
        contacts = shapes["cont"] & self.region
        return [side for side in SIDES if (contacts & db.Region(bands[side])).is_empty()]

    def strap_closed(self, shapes):
        over = (shapes["metal1"] & self.region).merged()
        for polygon in over.each():
            for index in range(polygon.holes()):
                hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
                if (self.hole - hole).is_empty():
                    return True
        return False

    def closed(self):
        return self.holes == 1

    def faults(self):
        faults = [f"no contacts on the {side} side" for side in self.bare]
        if not self.strap:
            faults.append("no Metal1 strap")
        return faults

    def encloses(self, region):
        return self.closed() and (region - self.hole).is_empty()

    def surrounds(self, box):
        return not self.closed() and self.box.contains(box.p1) and self.box.contains(box.p2)

    def title(self, shapes):
        return f"{KINDS[self.kind]} {shapes.box_text(self.box)} um"


# ----------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------

def array_type(shapes, region):
    nwell = shapes["nwell"]
    if (region & nwell).is_empty():
        return "NMOS"
    if (region - nwell).is_empty():
        return "PMOS"
    return None


def judge_array(shapes, wells, ties, polygon):
    region = db.Region(polygon)
    kind   = array_type(shapes, region)
    if kind is None:
        return "partly in NWell", None, ["straddles the NWell edge"]

    wanted = WANTED[kind]
    well   = well_index(wells, region) if kind == "PMOS" else None
    around = [tie for tie in ties if tie.encloses(region)]
    around.sort(key=lambda tie: tie.hole.area())

    # Innermost faulty ring is the one reported
    reported = None
    for tie in around:
        faults = tie.faults()
        if tie.kind != wanted:
            faults.insert(0, f"wrong type ({KINDS[tie.kind]}, {kind} {NEEDS[kind]})")
        elif kind == "PMOS" and tie.well != well:
            faults.insert(0, "wrong type (n+ well ring in another NWell)")
        if not faults:
            return kind, tie, []
        if reported is None:
            reported = faults

    if reported is not None:
        return kind, None, reported

    box = polygon.bbox()
    opened = [tie for tie in ties if tie.surrounds(box)]
    if any(tie.holes == 0 for tie in opened):
        return kind, None, ["ring open"]
    if opened:
        return kind, None, [f"ring open (tie with {opened[0].holes} holes)"]
    return kind, None, ["no ring"]


def survey(shapes):
    activ = shapes["activ"]
    gates = (activ & shapes["gatpoly"]).merged()
    wells = list(shapes["nwell"].each())

    arrays = []
    ties   = []
    for polygon in activ.each():
        count = gates.overlapping(db.Region(polygon)).count()
        if count:
            arrays.append((polygon, count))
        else:
            ties.append(Tie(shapes, wells, polygon))
    arrays.sort(key=lambda item: (item[0].bbox().left, item[0].bbox().bottom))
    return arrays, ties, wells


# ----------------------------------------------------------------------
# Normal mode
# ----------------------------------------------------------------------

def judge(shapes):
    arrays, ties, wells = survey(shapes)
    failing = []
    for polygon, count in arrays:
        kind, tie, faults = judge_array(shapes, wells, ties, polygon)
        box = shapes.box_text(polygon.bbox())
        if faults:
            failing.append((box, kind, faults))
            print(f"array {box} um, {kind}, {count} gates: {'; '.join(faults)}")
        else:
            print(f"array {box} um, {kind}, {count} gates: ok in {tie.title(shapes)}")

    if not arrays:
        print("rings: FAIL no array to judge")
        return 1
    if not failing:
        print(f"rings: PASS ({len(arrays)} arrays)")
        return 0

    for box, kind, faults in failing:
        print(f"rings: FAIL array {box} um, {kind}: {'; '.join(faults)}")
    print(f"rings: FAIL ({len(failing)} of {len(arrays)} arrays)")
    return 1


# ----------------------------------------------------------------------
# Lone ring mode
# ----------------------------------------------------------------------

def label_faults(shapes, tie, port):
    named  = [text for text in shapes.labels.each() if text.string == port]
    others = sorted({text.string for text in shapes.labels.each() if text.string != port})
    if not named:
        found = f"Metal1 labels found: {' '.join(others)}" if others else "no Metal1 label at all"
        return [f"no Metal1 label {port} ({found})"]

    for text in named:
        point = text.position()
        if any(polygon.inside(point) for polygon in tie.metal1.each()):
            return []
    return [f"label {port} lies off the ring's Metal1"]


def judge_lone(shapes, port):
    arrays, ties, wells = survey(shapes)
    faults = []
    if arrays:
        boxes = " ".join(shapes.box_text(polygon.bbox()) for polygon, count in arrays)
        noun  = "array" if len(arrays) == 1 else "arrays"
        faults.append(f"holds {len(arrays)} {noun} {boxes} um, a lone ring holds none")

    closed = [tie for tie in ties if tie.closed() and tie.kind in ("substrate", "well")]
    wrong  = [tie for tie in ties if tie.closed() and tie.kind not in ("substrate", "well")]
    opened = [tie for tie in ties if not tie.closed()]
    for tie in ties:
        state = "closed" if tie.closed() else f"{tie.holes} holes"
        print(f"tie {shapes.box_text(tie.box)} um, {KINDS[tie.kind]}, {state}")

    if len(closed) > 1:
        faults.append(f"{len(closed)} closed tie rings, a lone ring has one")
    elif not closed and wrong:
        faults.append(f"wrong type ({KINDS[wrong[0].kind]})")
    elif not closed and opened:
        faults.append("ring open")
    elif not closed:
        faults.append("no ring")
    else:
        tie = closed[0]
        faults += tie.faults()
        faults += label_faults(shapes, tie, port)

    if not faults:
        print(f"rings: PASS (lone ring {port})")
        return 0
    for fault in faults:
        print(f"rings: FAIL lone ring {port}: {fault}")
    print(f"rings: FAIL (lone ring {port})")
    return 1


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def run(argv):
    parser = arguments("rings.py")
    parser.add_argument("--lone", metavar="PORT")
    options = parser.parse_args(argv)
    if options.lone is not None and not options.lone:
        raise CheckError("--lone needs a port name")

    layout, cell = load(options.layout, options.cell)
    shapes = LabelledShapes(layout, cell)
    print(f"judging cell {cell.name} flattened")
    if shapes.absent:
        print(f"layers absent: {', '.join(shapes.absent)}")

    if options.lone is not None:
        return judge_lone(shapes, options.lone)
    return judge(shapes)


if __name__ == "__main__":
    sys.exit(main("rings", run))
