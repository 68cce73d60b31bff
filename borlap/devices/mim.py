"""cap_mim_m3_1: a capm top plate over a met3 bottom plate, the top plate taken up to met4."""

import dataclasses

import klayout.db as db

from ..tech import sky130 as tech
from . import geometry as geo
from .geometry import rect
from .mos import tag

TAB = 600  # met3 beyond the plate on the left, where the bottom plate is reached


@dataclasses.dataclass
class Mim:
    w: float
    l: float
    cell: db.Cell
    plate: db.Box  # capm
    top: db.Box  # met4 over the plate
    bottom: db.Box  # met3 tab clear of the plate
    met3: db.Box

    def spice(self, name, top, bottom):
        return [f"X{name} {top} {bottom} {tech.DEVICES['mim']} w={self.w:g} l={self.l:g}"]


def check_size(w, l):
    w_units, l_units = geo.to_dbu(w, "w"), geo.to_dbu(l, "l")
    for value, units, what in ((w, w_units, "w"), (l, l_units, "l")):
        if units < tech.nm("capm.1"):
            raise ValueError(f"{what} = {value} um is below capm.1, the least MiM plate side of {tech.rule('capm.1')} um")
    return w_units, l_units


def mim(layout, w, l):
    """A MiM unit of w x l um (the capm plate), reused where it exists in layout."""
    w_units, l_units = check_size(w, l)
    name = f"mim_w{tag(w)}_l{tag(l)}"
    existing = layout.cell(name)
    cell = existing or layout.create_cell(name)
    plate = db.Box(0, 0, w_units, l_units)
    enclosure = tech.nm("capm.3")
    met3 = db.Box(-enclosure - TAB, -enclosure, w_units + enclosure, l_units + enclosure)
    bottom = db.Box(met3.left, met3.bottom, -enclosure, met3.top)
    if existing is None:
        rect(cell, "capm", plate)
        rect(cell, "met3", met3)
        geo.cut_array(cell, "via3", plate, tech.nm("capm.4"), tech.nm("capm.4"))
        rect(cell, "met4", plate)
    return Mim(w, l, cell, plate, plate, bottom, met3)
