"""Wires on met1 to met3 and via stacks between li and met4."""

import klayout.db as db

from ..tech import sky130 as tech
from . import geometry as geo
from .geometry import rect

STACK = ["li", "met1", "met2", "met3", "met4"]
VIA_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}


def least_width(metal):
    return tech.nm(tech.METALS[metal][1])


def wire(cell, metal, start, end, width=None):
    """A straight wire on metal from start to end (db-unit points on one axis), width defaulting to the least."""
    if metal not in tech.METALS:
        raise ValueError(f"no wire layer {metal!r}; use one of {', '.join(tech.METALS)}")
    width = least_width(metal) if width is None else width
    if width < least_width(metal):
        raise ValueError(f"width {width * tech.DBU:g} um is below {tech.METALS[metal][1]} ({least_width(metal) * tech.DBU:g} um)")
    (x0, y0), (x1, y1) = start, end
    if x0 != x1 and y0 != y1:
        raise ValueError("a wire runs along x or along y; draw a bend as two wires")
    half = geo.snap_up(width // 2)
    if y0 == y1:
        box = db.Box(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    else:
        box = db.Box(x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    return rect(cell, metal, box)


def via(cell, lower, upper, box, least_area=True):
    """Cuts between two neighbouring metals filling box, with both metals grown to enclose them. Returns the cut box.
    least_area=False leaves the pads at their enclosure, for a via that lands on a wire of its own metals."""
    cut = VIA_BETWEEN[(lower, upper)]
    _, _, _, below, below_one, above, above_one = tech.VIAS[cut]
    size = tech.nm(tech.CUTS[cut][1])
    if box.width() < size or box.height() < size:
        raise ValueError(f"a {cut} needs {size * tech.DBU:g} um, the box is {box.width() * tech.DBU:g} x {box.height() * tech.DBU:g} um")
    cuts = geo.cut_array(cell, cut, box, 0, 0)
    for metal, all_round, one_way in ((lower, below, below_one), (upper, above, above_one)):
        ring = tech.nm(all_round) if all_round else 0
        extra = tech.nm(one_way) if one_way else ring
        grown = geo.grow(cuts, extra, ring)
        if least_area:
            grown = geo.with_area(grown, tech.rule(tech.METALS[metal][3]))
        rect(cell, metal, grown)
    return cuts


def via_at(cell, lower, upper, x, y, least_area=False):
    """One least cut between two neighbouring metals centred at (x, y), snapped to the grid. Returns the cut box."""
    half = tech.nm(tech.CUTS[VIA_BETWEEN[(lower, upper)]][1]) // 2
    x, y = geo.snap_down(x), geo.snap_down(y)
    return via(cell, lower, upper, db.Box(x - half, y - half, x + half, y + half), least_area)


def via_stack(cell, lower, upper, box):
    """Vias from lower up to upper over box, e.g. via_stack(cell, "met1", "met3", box)."""
    start, stop = STACK.index(lower), STACK.index(upper)
    if stop <= start:
        raise ValueError(f"{upper} is not above {lower}")
    for low, high in zip(STACK[start:stop], STACK[start + 1:stop + 1]):
        via(cell, low, high, box)
