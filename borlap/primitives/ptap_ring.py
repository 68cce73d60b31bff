"""p+ tap ring, tied to the p-well or substrate under it."""

import klayout.db as db

from ..cell import Cell, new_layout
from ..devices import geometry as geo
from . import rings


def ptap_ring(inner_w=2.0, inner_h=2.0, ring_w=0.29, rows=1, out="build/prims"):
    """A closed p+ tap ring around a clear opening of inner_w x inner_h um, with port VSS."""
    # CHECK
    width, height, ring, rows = rings.check_ring("p", inner_w, inner_h, ring_w, rows)
    name = rings.ring_name("p", inner_w, inner_h, ring_w, rows)

    # PLACE
    layout = new_layout()
    top = layout.create_cell(name)
    drawn = rings.draw_ring(top, "p", db.Box(0, 0, width, height), ring, rows)

    # PINS
    geo.label(top, "met1", "VSS", drawn.sides["bottom"])
    cell = Cell(name, layout, top, ["VSS"], [])
    if out is not None:
        cell.write(out)
    return cell
