# Small layouts with known answers for layout/rules.py

import json

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

CELL = "rm_case"


class Drawing:
    def __init__(self, cell=CELL):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
        return self

    def tie(self, x0, y0, x1, y1):
        self.box("Activ", x0, y0, x1, y1)
        return self.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)

    def n_active(self, x0, y0, x1, y1):
        return self.box("Activ", x0, y0, x1, y1)

    def base(self):
        """A tied N+ strip 1 um from its tie and a narrow Metal1 strip, clear of every case."""
        self.tie(-53, 0, -52, 1)
        self.n_active(-51.5, 0, -51, 1)
        return self.box("Metal1", -53, -2, -51, -1.8)

    def write(self, path):
        self.layout.write(str(path))
        return path


# latch-up

def tie_strip(gap):
    """N+ whose far end lies gap um beyond a tie, level with it."""
    drawing = Drawing().box("Metal1", 0, -2, 2, -1.8)
    drawing.tie(0, 0, 2, 2)
    return drawing.n_active(3, 0.5, 2 + gap, 1.5)


def tie_diagonal():
    """Far corner (15, 8) against tie corner (2, 2), sqrt(13 * 13 + 6 * 6) um off both axes."""
    drawing = Drawing().box("Metal1", 0, -2, 2, -1.8)
    drawing.tie(0, 0, 2, 2)
    return drawing.n_active(12, 6, 15, 8)


def between_ties(span):
    """N+ strip between two ties span um apart, farthest at the middle."""
    drawing = Drawing().box("Metal1", 0, -2, 2, -1.8)
    drawing.tie(0, 0, 2, 2)
    drawing.tie(2 + span, 0, 4 + span, 2)
    return drawing.n_active(3, 0.5, 1 + span, 1.5)


def two_strips(left, right):
    """N+ strips on both sides of one tie, their far ends left and right um from it."""
    drawing = Drawing().box("Metal1", 0, -2, 2, -1.8)
    drawing.tie(0, 0, 2, 2)
    drawing.n_active(-left, 0.5, -1, 1.5)
    return drawing.n_active(3, 0.5, 2 + right, 1.5)


def well_cases():
    """N+ in an NWell is no FET, and P+ in an NWell is no tie."""
    drawing = Drawing().box("Metal1", 0, -2, 2, -1.8)
    drawing.tie(0, 0, 2, 2)
    drawing.n_active(3, 0.5, 14, 1.5)
    drawing.box("NWell", 30, -1, 80, 3)
    drawing.n_active(40, 0.5, 79, 1.5)
    drawing.tie(-30, 0, -29, 2)
    drawing.box("NWell", -31, -1, -28, 3)
    return drawing.n_active(-27, 0.5, -25, 1.5)


def no_tie():
    drawing = Drawing().box("Metal1", 0, -2, 2, -1.8)
    return drawing.n_active(0, 0, 2, 2)


def no_n_active():
    drawing = Drawing().box("Metal1", 0, -2, 2, -1.8)
    return drawing.tie(0, 0, 2, 2)


# wide-line spacing

def line_pair(layer, width, space, run, length=None, neighbour=0.2, drawing=None, x=0.0):
    """A line of the given width and a neighbour space um above it over run um."""
    drawing = drawing or Drawing().base()
    length = length or max(run + 2, 4)
    drawing.box(layer, x, 0, x + length, width)
    return drawing.box(layer, x + 1, width + space, x + 1 + run, width + space + neighbour)


def two_pairs(layer, width, first, second, run):
    """Two wide lines with unequal neighbour spaces, first drawn on the left."""
    drawing = line_pair(layer, width, first, run)
    return line_pair(layer, width, second, run, drawing=drawing, x=20)


def notch(space):
    """A 0.5 um Metal1 line that folds back over itself space um away."""
    drawing = Drawing().base()
    drawing.box("Metal1", 0, 0, 6, 0.5)
    drawing.box("Metal1", 0, 0.5, 0.2, 0.5 + space + 0.2)
    return drawing.box("Metal1", 0, 0.5 + space, 4, 0.7 + space)


def inductor_line():
    """A wide TopMetal2 line under the inductor marker, 2 um from its neighbour."""
    drawing = line_pair("TopMetal2", 6, 2, 55, neighbour=2)
    return drawing.box("IND", -1, -1, 60, 7)


def empty_metal():
    drawing = Drawing()
    drawing.tie(0, 0, 2, 2)
    return drawing.n_active(3, 0, 4, 2)


# matched-group centroids

def gate_row(slots, pitch=1.5, lengths=None, shifts=None, row_y=0.0, drawing=None):
    """One device piece a slot letter, gate at the slot centre, with the boxes of each side."""
    drawing = drawing or Drawing().base()
    lengths = lengths or {}
    shifts = shifts or {}
    boxes = {}
    drawing.tie(-3, row_y, -2, row_y + 1)
    for slot, letter in enumerate(slots):
        centre = slot * pitch + shifts.get(slot, 0.0)
        half = lengths.get(slot, 0.2) / 2
        drawing.box("Activ", centre - 0.6, row_y, centre + 0.6, row_y + 1)
        drawing.box("GatPoly", centre - half, row_y - 0.2, centre + half, row_y + 1.2)
        boxes.setdefault(letter, []).append([centre - 0.6, row_y - 0.2, centre + 0.6, row_y + 1.2])
    return drawing, boxes


def group(name, boxes, swap=False):
    a, b = ("B", "A") if swap else ("A", "B")
    return {
        "name": name,
        "a": [f"X{name.upper()}{a}"],
        "b": [f"X{name.upper()}{b}"],
        "a_boxes": boxes[a],
        "b_boxes": boxes[b],
    }


def write_groups(path, groups, cell=CELL):
    path.write_text(json.dumps({"cell": cell, "groups": groups}, indent=1))
    return path
