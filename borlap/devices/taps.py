"""Contacted substrate and well taps: straight strips and closed rings, each up to met1."""

import klayout.db as db

from ..tech import sky130 as tech
from . import geometry as geo
from .geometry import rect

# Cross-direction enclosure of a tap contact. The manual gives licon.7 only along the tap, so
# the diffusion's licon.5a is kept across it as well.
TAP_ENCLOSURE = tech.nm("licon.5a")


def least_width(rows):
    """Least tap width that holds rows of contacts."""
    return rows * tech.nm("licon.1") + (rows - 1) * tech.nm("licon.2") + 2 * TAP_ENCLOSURE


def implant_of(kind):
    return {"p": "psdm", "n": "nsdm"}[kind]


def strip(cell, kind, box):
    """A straight tap over box (db units), horizontal or upright. Returns its met1 box."""
    horizontal = box.width() >= box.height()
    across = box.height() if horizontal else box.width()
    if across < least_width(1):
        raise ValueError(f"a tap {across * tech.DBU:g} um wide has no room for a contact row (licon.1 with licon.5a)")
    rect(cell, "tap", box)
    rect(cell, implant_of(kind), geo.grow(box, tech.nm("nsd.5a")))
    along, cross = tech.nm("licon.7"), TAP_ENCLOSURE
    geo.cut_array(cell, "licon", box, *((along, cross) if horizontal else (cross, along)))
    rect(cell, "li", box)
    along, cross = tech.nm("m1.5"), tech.nm("m1.4")
    geo.cut_array(cell, "mcon", box, *((along, cross) if horizontal else (cross, along)))
    return rect(cell, "met1", box)


def ring_sides(outer, width):
    """The four sides of a ring: bottom and top full length, left and right between them."""
    left, bottom, right, top = outer.left, outer.bottom, outer.right, outer.top
    return {
        "bottom": db.Box(left, bottom, right, bottom + width),
        "top": db.Box(left, top - width, right, top),
        "left": db.Box(left, bottom + width, left + width, top - width),
        "right": db.Box(right - width, bottom + width, right, top - width),
    }


def ring(cell, kind, outer, width, rows=1):
    """A closed tap ring inside outer (db units), with rows of contacts all round. Returns the sides' met1 boxes."""
    sides = ring_sides(outer, width)
    implant = tech.nm("nsd.5a")
    for side in sides.values():
        rect(cell, "tap", side)
        rect(cell, "li", side)
        rect(cell, "met1", side)
    for side in ring_sides(geo.grow(outer, implant), width + 2 * implant).values():
        rect(cell, implant_of(kind), side)

    # CONTACTS
    for name, side in sides.items():
        horizontal = name in ("bottom", "top")
        # Left and right start one contact spacing clear of the rows in the top and bottom sides.
        along = tech.nm("licon.7") if horizontal else tech.nm("licon.2") - TAP_ENCLOSURE
        limit = {"most_rows": rows} if horizontal else {"most_columns": rows}
        geo.cut_array(cell, "licon", side, *((along, TAP_ENCLOSURE) if horizontal else (TAP_ENCLOSURE, along)), **limit)
        along = tech.nm("m1.5") if horizontal else tech.nm("ct.2") - tech.nm("m1.4")
        cross = tech.nm("m1.4")
        geo.cut_array(cell, "mcon", side, *((along, cross) if horizontal else (cross, along)), **limit)
    return sides
