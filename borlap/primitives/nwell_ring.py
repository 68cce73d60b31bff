"""n+ tap ring in an n-well: around a PMOS group (filled) or at the edge of a deep n-well (hollow)."""

import klayout.db as db

from ..cell import Cell, new_layout
from ..devices import geometry as geo
from . import rings


def nwell_ring(inner_w=2.0, inner_h=2.0, ring_w=0.29, rows=1, filled=False, dnwell=False, out="build/prims"):
    """A closed n+ tap ring around a clear opening of inner_w x inner_h um, with port VDD.

    filled spreads the n-well over the opening; dnwell puts a deep n-well under a hollow ring.
    """
    # CHECK
    if filled and dnwell:
        raise ValueError("a deep n-well ring is hollow: filled and dnwell exclude each other")
    width, height, ring, rows = rings.check_ring("n", inner_w, inner_h, ring_w, rows, filled)
    name = rings.ring_name("n", inner_w, inner_h, ring_w, rows, filled, dnwell)

    # PLACE
    layout = new_layout()
    top = layout.create_cell(name)
    drawn = rings.draw_ring(top, "n", db.Box(0, 0, width, height), ring, rows, filled, dnwell)

    # PINS
    geo.label(top, "met1", "VDD", drawn.sides["bottom"])
    cell = Cell(name, layout, top, ["VDD"], [])
    if out is not None:
        cell.write(out)
    return cell
