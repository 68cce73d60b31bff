"""The references: VCM at VDDA/2 from two equal diode-connected nfets, and the bias sinks of the two OTAs from the
current that the user feeds into IBIAS, through a low-voltage cascode mirror."""

import sys
import types

import klayout.db as db

from ..cell import new_layout
from ..devices import geometry as geo
from ..devices import mim as capacitor
from ..devices import wires
from ..devices.geometry import rect
from ..primitives import rings
from ..primitives.isolated_nfet import RING, TO_NWELL_TAP, isolate
from ..tech import sky130 as tech
from . import route
from .place import Device, Pin, bank, command, finish, insert, supplied

NAME = "refs"
PORTS = ["VDDA", "VSSA", "VSUB", "IBIAS", "VCM", "IB1", "IB2"]

# DIVIDER: the lower nfet in the VSSA p-well, the upper one in a p-well pocket of its own tied to VCM (DR21). 1 x 8 um
# each, so that their mismatch moves VCM by about 1 mV for one sigma.
DIVIDER = dict(w=1.0, l=8.0)
UPPER = Device("MU", "nfet", DIVIDER["w"], DIVIDER["l"], 1, "VDDA", "VDDA", "VCM")
# MIRROR: units of 2/2 um at 1.25 uA, 8 on the input's 10 uA and 3 for each OTA's 3.75 uA; the cascodes are 2/1 um.
# The mirror gates are tied to the cascode's drain, the IBIAS pin (DR22). MK1 feeds 2.5 uA to a pfet mirror, which
# gives the same to MC, whose gate is the cascodes' bias VC. MK1 has no cascode, so that the loop of MK1, the pfets
# and MC starts from the input current alone.
UNIT = dict(w=2.0, l=2.0)
CASCODE = dict(w=2.0, l=1.0)
NMOS = [
    Device("MD", "nfet", DIVIDER["w"], DIVIDER["l"], 1, "VCM", "VCM", "VSSA"),
    Device("MC", "nfet", 1.0, 8.0, 1, "VC", "VC", "VSSA"),
    Device("MI2", "nfet", CASCODE["w"], CASCODE["l"], 8, "IBIAS", "VC", "x"),
    Device("MI1", "nfet", UNIT["w"], UNIT["l"], 8, "x", "IBIAS", "VSSA"),
    Device("MA1", "nfet", UNIT["w"], UNIT["l"], 3, "ya", "IBIAS", "VSSA"),
    Device("MB1", "nfet", UNIT["w"], UNIT["l"], 3, "yb", "IBIAS", "VSSA"),
    Device("MK1", "nfet", UNIT["w"], UNIT["l"], 2, "vbp", "IBIAS", "VSSA"),
    Device("MA2", "nfet", CASCODE["w"], CASCODE["l"], 3, "IB1", "VC", "ya"),
    Device("MB2", "nfet", CASCODE["w"], CASCODE["l"], 3, "IB2", "VC", "yb"),
]
PMOS = [
    Device("MPD", "pfet", 2.0, 2.0, 1, "vbp", "vbp", "VDDA"),
    Device("MPC", "pfet", 2.0, 2.0, 1, "VC", "vbp", "VDDA"),
]
DECOUPLING = 17.0  # side of each MiM plate on VCM, about 0.59 pF: one to VDDA, one to VSSA

TRACKS = ["VSSA", "x", "ya", "yb", "IBIAS", "VC", "vbp", "IB1", "IB2", "VCM", "VDDA", "VSUB"]
SUPPLY_TRACK = 600
GAP = 1500  # from each bank to the channel, and between banks side by side
MIM_STUB = 1500
MARGIN = tech.nm("dnwell.3") // 2  # from the deep n-well to the cell's boundary


def pocket(layout):
    """The upper nfet in a p-tap ring (VCM) fenced by an n-well ring (VDDA), both to be inside the cell's deep n-well."""
    cell, pins, ptap = bank(layout, f"{NAME}_pocket", "nfet", [UPPER], pitch=route.RISER_PITCH)
    fence = rings.draw_ring(cell, "n", geo.grow(ptap.outer, TO_NWELL_TAP), RING)
    pins += [Pin("VCM", "met1", ptap.sides["top"]), Pin("VDDA", "met1", fence.sides["top"])]
    return cell, pins


def refs(out="build/mod"):
    """The references' layout. Writes refs.gds into out unless out is None."""
    # PLACE: the nfet bank under the channel, the pfet bank and the pocket over it, beside each other
    layout = new_layout()
    top = layout.create_cell(NAME)
    nbank, npins = supplied(layout, f"{NAME}_nmos", "nfet", NMOS)
    pbank, ppins = supplied(layout, f"{NAME}_pmos", "pfet", PMOS)
    upper, upins = pocket(layout)
    channel = route.Channel(0, TRACKS, {"VDDA": SUPPLY_TRACK, "VSSA": SUPPLY_TRACK, "VSUB": SUPPLY_TRACK})
    pins = insert(top, nbank, 0, -GAP - nbank.bbox().height(), npins)
    x = nbank.bbox().width() + GAP
    pins += insert(top, pbank, x, channel.top + GAP, ppins)
    x += pbank.bbox().width() + GAP
    pins += insert(top, upper, x, channel.top + GAP, upins)

    # ISOLATION: one deep n-well under everything, its n-well ring on VDDA, a substrate ring on VSUB outside it, the
    # ring nwell.2a clear of the n-wells inside
    inside = types.SimpleNamespace(outer=geo.grow(top.bbox(), tech.nm("nwell.2a")))
    nwell, substrate = isolate(top, inside)
    pins += [Pin("VDDA", "met1", nwell.sides["top"]), Pin("VSUB", "met1", substrate.sides["top"]),
             Pin("VDDA", "met1", nwell.sides["bottom"]), Pin("VSUB", "met1", substrate.sides["bottom"])]

    # DECOUPLING: top plates on VCM through a met4 stub, bottom plates on VDDA and VSSA, beyond the rings
    plate = capacitor.mim(layout, DECOUPLING, DECOUPLING)
    keep_out = []
    x = substrate.outer.right + GAP
    for rail in ("VDDA", "VSSA"):
        y = -GAP - MIM_STUB - 2 * route.RISER - plate.met3.height()
        shift = db.Trans(x - plate.met3.left, y - plate.met3.bottom)
        top.insert(db.CellInstArray(plate.cell.cell_index(), shift))
        met3, capm, tab = shift * plate.met3, shift * plate.top, shift * plate.bottom
        keep_out.append((geo.grow(met3, tech.nm("capm.2b") - route.KEEP_CLEAR + route.RISER // 2), rail))
        x_via = geo.snap_down(capm.center().x)
        y_via = met3.top + MIM_STUB
        wires.wire(top, "met4", (x_via, capm.top), (x_via, y_via), tech.nm("m4.1") * 2)
        cut = wires.via_at(top, "met3", "met4", x_via, y_via)
        pins.append(Pin("VCM", "met3", geo.grow(cut, tech.nm("via3.4")), x_via))
        pins.append(Pin(rail, "met3", tab, geo.snap_down(tab.center().x)))
        x = met3.right + 2 * tech.nm("capm.2b")

    # ROUTE
    tracks = route.route(top, pins, channel, keep_out)

    # BOUNDARY: half of dnwell.3 around the deep n-well, so that cells placed edge to edge keep the rule
    boundary = top.bbox() + geo.grow(nwell.dnwell, MARGIN)
    rect(top, "prbndry", boundary)

    # PINS
    return finish(layout, top, tracks, PORTS, out)


def main(argv=None):
    return command(refs, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
