"""A bootstrapped nfet sampling switch whose boosted pfets sit on an island of their own."""

import sys

import klayout.db as db

from ..cell import new_layout
from ..devices import geometry as geo
from ..devices import mim as capacitor
from ..devices import wires
from ..devices.geometry import rect
from ..primitives.island import island
from ..primitives.isolated_nfet import isolate
from ..tech import sky130 as tech
from . import route
from .place import Device, Pin, bank, command, finish, insert, place

NAME = "bootstrap_switch"
PORTS = ["VDDA", "VSSA", "VSUB", "IN", "OUT", "PHI", "PHIB"]

# The main switch, the bottom-plate charge and turn-off devices, all in the cell's own isolated p-well
NMOS = [
    Device("MS", "nfet", 6.0, 0.15, 1, "OUT", "G", "IN"),
    Device("MB", "nfet", 0.42, 0.15, 1, "CB", "G", "IN"),
    Device("MCB", "nfet", 1.0, 0.15, 1, "CB", "PHIB", "VSSA"),
    Device("MPL1", "nfet", 0.42, 0.5, 1, "PG", "PHI", "CB"),
    Device("MPL2", "nfet", 0.42, 0.15, 1, "PG", "G", "CB"),
    Device("MOC", "nfet", 1.0, 0.15, 1, "G", "VDDA", "X"),
    Device("MOFF", "nfet", 1.0, 0.15, 1, "X", "PHIB", "VSSA"),
]
# The boosted pfets, bodies on CT: the charge device, the pfet that carries CT to the gate, and PG's pull-up
ISLAND = dict(w=0.42, l=0.15, fingers=1, count=3)
ISLAND_NETS = {"D1": "VDDA", "G1": "G", "S1": "CT", "D2": "G", "G2": "PG", "S2": "CT",
               "D3": "PG", "G3": "PHI", "S3": "VDDA", "B": "CT", "VSUB": "VSUB"}
BOOST = 11.0  # side of the boost capacitor's plate, about 0.25 pF

TRACKS = ["VSSA", "PHIB", "PHI", "IN", "OUT", "VSUB", "X", "CB", "PG", "G", "CT", "VDDA"]
SUPPLY_TRACK = 600
GAP = 1500  # from each row to the channel, and between the island and the capacitor
MIM_STUB = 1500  # met4 from the plate to the via3 of its top-plate riser, beyond capm.2b
MARGIN = tech.nm("dnwell.3") // 2  # from every deep n-well to the cell's boundary
NARROW = 1000


def bootstrap_switch(out="build/mod"):
    """The switch's layout. Writes bootstrap_switch.gds and the island's views into out unless out is None."""
    # PLACE
    layout = new_layout()
    top = layout.create_cell(NAME)
    boosted = island(**ISLAND, out=out)
    nbank, npins, pring = bank(layout, f"{NAME}_nmos", "nfet", NMOS, pitch=route.RISER_PITCH)
    nwell, substrate = isolate(nbank, pring)
    npins += [Pin("VSSA", "met1", pring.sides["top"]), Pin("VDDA", "met1", nwell.sides["top"]),
              Pin("VSUB", "met1", substrate.sides["top"])]
    plate = capacitor.mim(layout, BOOST, BOOST)

    channel = route.Channel(0, TRACKS, {"VDDA": SUPPLY_TRACK, "VSSA": SUPPLY_TRACK, "VSUB": SUPPLY_TRACK})
    pins = insert(top, nbank, 0, -GAP - nbank.bbox().height(), npins)
    lower_dnwell = top.bbox(geo.layer(layout, "dnwell"))

    # The island's deep n-well keeps dnwell.3 from the bank's, whatever the channel's height
    island_dnwell = boosted.top.bbox(geo.layer(boosted.layout, "dnwell"))
    below = island_dnwell.bottom - boosted.top.bbox().bottom
    y_island = max(channel.top + GAP, lower_dnwell.top + tech.nm("dnwell.3") - below)
    # Beside the bank rather than over it, so that the island's risers cross no riser of the bank
    placed, found = place(top, boosted, nbank.bbox().width() + GAP, y_island, ISLAND_NETS)
    # A column or tab has one place for its riser, so it is fixed ahead of the ring sides that have many
    pins += [Pin(pin.net, pin.metal, pin.box, pin.box.center().x) if pin.box.width() < NARROW else pin for pin in found]
    keep_out = [(box, None) for box in placed.keep_out]

    # BOOST CAPACITOR: bottom plate CB on its met3 tab, top plate CT through a met4 stub below the plate
    y_plate = y_island + MIM_STUB + 2 * route.RISER
    x_plate = placed.box.right + GAP
    shift = db.Trans(x_plate - plate.met3.left, y_plate - plate.met3.bottom)
    top.insert(db.CellInstArray(plate.cell.cell_index(), shift))
    met3, capm, tab = shift * plate.met3, shift * plate.top, shift * plate.bottom
    keep_out.append((geo.grow(met3, tech.nm("capm.2b") - route.KEEP_CLEAR + route.RISER // 2), "CB"))
    x_via = geo.snap_down(capm.center().x)
    y_via = met3.bottom - MIM_STUB
    wires.wire(top, "met4", (x_via, capm.bottom), (x_via, y_via), tech.nm("m4.1") * 2)
    cut = wires.via_at(top, "met3", "met4", x_via, y_via)
    pins.append(Pin("CT", "met3", geo.grow(cut, tech.nm("via3.4")), x_via))
    pins.append(Pin("CB", "met3", tab, geo.snap_down(tab.center().x)))

    # ROUTE
    tracks = route.route(top, pins, channel, keep_out)

    # BOUNDARY: half of dnwell.3 around every deep n-well, so that cells placed edge to edge keep the rule
    wells = db.Region(top.begin_shapes_rec(geo.layer(layout, "dnwell"))).merged()
    boundary = top.bbox()
    for well in wells.each():
        boundary += geo.grow(well.bbox(), MARGIN)
    rect(top, "prbndry", boundary)

    # PINS
    return finish(layout, top, tracks, PORTS, out)


def main(argv=None):
    return command(bootstrap_switch, __doc__, argv)

if __name__ == "__main__":
    sys.exit(main())
