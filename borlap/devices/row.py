"""A row of transistor fingers in one or more diffusion segments, gates joined by bars chosen per run."""

import dataclasses

import klayout.db as db

from ..tech import sky130 as tech
from . import geometry as geo
from . import mos as mosfet
from .geometry import rect

SEGMENT_GAP = tech.nm("difftap.3")


@dataclasses.dataclass
class Row:
    """A drawn row. Boxes are kept in the row cell's frame and given in the top cell's by shift."""

    kind: str
    w: float
    l: float
    cell: db.Cell
    shift: db.Trans
    gates: list  # poly of each finger over the diffusion, left to right
    columns: list  # met1 of each column, left to right

    @property
    def height(self):
        return geo.to_dbu(self.w)

    @property
    def bottom(self):
        return (self.shift * db.Point(0, 0)).y

    @property
    def middle(self):
        return geo.snap_down(self.bottom + self.height // 2)

    def column(self, index):
        return self.shift * self.columns[index]

    def bar(self, first, last, side, toward=None):
        """A poly bar over fingers first to last on side (top or bottom); returns its met1 in the top frame."""
        left, right = self.gates[first].left, self.gates[last].right
        w_units = self.height
        reach = mosfet.BAR_GAP + mosfet.BAR_HEIGHT
        for box in self.gates[first:last + 1]:
            if side == "top":
                rect(self.cell, "poly", (box.left, w_units, box.right, w_units + reach))
            else:
                rect(self.cell, "poly", (box.left, -reach, box.right, 0))
        return self.shift * mosfet.gate_bar(self.cell, left, right, w_units, side, toward=toward)


def segment_length(fingers, l_units):
    return mosfet.fingers_from(0, fingers, l_units)[0]


def row(top, name, kind, w, l, segments, x=0, y=0, pitch=None):
    """Fingers of w x l in segments (a finger count each), one diffusion per segment, placed at (x, y) in top.
    Every finger has a contacted column on either side, and neighbouring fingers of a segment share one.
    Segments follow each other difftap.3 apart, or are centred in slots of pitch."""
    w_units, l_units = mosfet.check_size(kind, w, l)
    cell = top.layout().create_cell(name)
    gates, columns, diffusions = [], [], []  # diffusions: one box per segment

    # SEGMENTS
    start = 0
    for index, fingers in enumerate(segments):
        fingers = mosfet.check_fingers(fingers)
        length = segment_length(fingers, l_units)
        if pitch is not None:
            if length + SEGMENT_GAP > pitch:
                raise ValueError(f"a segment of {length * tech.DBU:g} um does not fit a slot of {pitch * tech.DBU:g} um with difftap.3")
            start = index * pitch + geo.snap_down((pitch - length) // 2)
        diff = rect(cell, "diff", (start, 0, start + length, w_units))
        diffusions.append(diff)
        _, lefts, xs = mosfet.fingers_from(start, fingers, l_units)
        for column_x in xs:
            columns.append(mosfet.column(cell, db.Box(column_x, 0, column_x + tech.nm("licon.1"), w_units)))
        for left in lefts:
            gates.append(rect(cell, "poly", (left, -tech.nm("poly.8"), left + l_units, w_units + tech.nm("poly.8"))))
        start = diff.right + SEGMENT_GAP

    # One implant and one well over all segments, to avoid nsd.2 and nwell.2a between them
    extent = db.Box(diffusions[0].left, 0, diffusions[-1].right, w_units)
    rect(cell, "nsdm" if kind == "nfet" else "psdm", geo.grow(extent, tech.nm("nsd.5a")))
    if kind == "pfet":
        rect(cell, "nwell", geo.grow(extent, tech.nm("difftap.8")))

    shift = db.Trans(x, y)
    top.insert(db.CellInstArray(cell.cell_index(), shift))
    return Row(kind, w, l, cell, shift, gates, columns)
