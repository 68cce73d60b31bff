"""Guard rings: a p+ tap ring on the p-well or substrate, and an n+ tap ring in an n-well ring."""

import dataclasses

import klayout.db as db

from ..devices import geometry as geo
from ..devices import taps
from ..devices.geometry import rect
from ..devices.mos import check_fingers, tag
from ..tech import sky130 as tech

# Least clear opening inside the tap: the implant's hole must keep nsd.2, the n-well's nwell.2a.
LEAST_INNER = {"p": tech.nm("nsd.2") + 2 * tech.nm("nsd.5a"), "n": tech.nm("nwell.2a") + 2 * tech.nm("difftap.10"),
               "n_filled": tech.nm("nsd.2") + 2 * tech.nm("nsd.5a")}


@dataclasses.dataclass
class Ring:
    """A drawn ring, its boxes in db units in the frame of the cell it was drawn into."""

    kind: str
    inner: db.Box
    outer: db.Box  # the tap's outer edge
    sides: dict  # met1 box of each side
    extent: db.Box  # everything drawn, wells included
    well: db.Box = None  # the n-well's outer edge
    dnwell: db.Box = None


def check_ring(kind, inner_w, inner_h, ring_w, rows, filled=False):
    rows = check_fingers(rows, "rows")
    width, height, ring = (geo.to_dbu(value, what) for value, what in ((inner_w, "inner_w"), (inner_h, "inner_h"), (ring_w, "ring_w")))
    least = taps.least_width(rows)
    if ring < least:
        raise ValueError(f"ring_w = {ring_w} um is too narrow for {rows} contact row{'s' * (rows > 1)}: "
                         f"licon.1, licon.2 and licon.5a need {least * tech.DBU:g} um")
    key = "n_filled" if kind == "n" and filled else kind
    rule = "nwell.2a" if key == "n" else "nsd.2"
    if min(width, height) < LEAST_INNER[key]:
        raise ValueError(f"inner {inner_w} x {inner_h} um is below {LEAST_INNER[key] * tech.DBU:g} um, where the ring's hole would break {rule}")
    return width, height, ring, rows


def draw_ring(cell, kind, inner, ring, rows=1, filled=False, dnwell=False):
    """Draw a ring of width ring with rows of contacts around inner (db units) into cell."""
    outer = geo.grow(inner, ring)
    sides = taps.ring(cell, kind, outer, ring, rows)
    extent = geo.grow(outer, tech.nm("nsd.5a"))
    found = Ring(kind, inner, outer, sides, extent)
    if kind == "n":
        enclosure = tech.nm("difftap.10")
        hole = geo.grow(inner, -enclosure)
        least = tech.nm("nwell.5a") + tech.nm("nwell.6") if dnwell else tech.nm("nwell.1")
        outside = max(enclosure, least - ring - enclosure)
        well = geo.grow(outer, outside)
        if filled:
            rect(cell, "nwell", well)
        else:
            for side in taps.ring_sides(well, (well.width() - hole.width()) // 2).values():
                rect(cell, "nwell", side)
        found.well, found.extent = well, well
        if dnwell:
            found.dnwell = rect(cell, "dnwell", geo.grow(well, -tech.nm("nwell.5a")))
    return found


def ring_name(kind, inner_w, inner_h, ring_w, rows, filled=False, dnwell=False):
    base = {"p": "ptap_ring", "n": "nwell_ring"}[kind]
    return f"{base}_w{tag(inner_w)}_h{tag(inner_h)}_r{tag(ring_w)}_c{rows}" + "_filled" * filled + "_dnw" * dnwell
