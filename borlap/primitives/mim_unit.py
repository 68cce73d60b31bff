"""One cap_mim_m3_1 unit with its plates brought out: top on met4, bottom down to met1."""

import klayout.db as db

from ..cell import Cell, new_layout
from ..devices import geometry as geo
from ..devices import mim as capacitor
from ..devices import wires

PORTS = ["TOP", "BOT"]


def mim_unit(w=10.0, l=10.0, out="build/prims"):
    """A w x l um MiM capacitor cell. The bottom plate's tab carries a via stack to a met1 pin."""
    # CHECK
    capacitor.check_size(w, l)
    name = f"mim_unit_w{capacitor.tag(w)}_l{capacitor.tag(l)}"

    # PLACE
    layout = new_layout()
    top = layout.create_cell(name)
    unit = capacitor.mim(layout, w, l)
    top.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans()))

    # ROUTE
    tab = unit.bottom
    landing = db.Box(tab.left + 100, tab.center().y - 300, tab.right - 100, tab.center().y + 300)
    landing = db.Box(geo.snap_down(landing.left), geo.snap_down(landing.bottom), geo.snap_down(landing.right), geo.snap_down(landing.top))
    wires.via_stack(top, "met1", "met3", landing)

    # PINS
    geo.label(top, "met4", "TOP", unit.top)
    geo.label(top, "met1", "BOT", landing)
    cell = Cell(name, layout, top, PORTS, unit.spice("C1", "TOP", "BOT"), {"TOP": "left", "BOT": "left"})
    if out is not None:
        cell.write(out)
    return cell
