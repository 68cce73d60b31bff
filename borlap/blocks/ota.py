"""The modulator's fully differential two-stage Miller OTA, drawn on the matched primitives."""

import sys

import klayout.db as db

from ..cell import new_layout
from ..devices import geometry as geo
from ..devices import mim as capacitor
from ..devices import wires
from ..primitives.diff_pair import diff_pair
from ..tech import sky130 as tech
from . import route
from .place import Device, Pin, command, finish, insert, place, supplied

NAME = "ota"
PORTS = ["VDDA", "VSSA", "INP", "INN", "OUTP", "OUTN", "CMFB", "VBCM", "VCMI", "IBIAS"]

# MATCHED PAIRS: per finger w x l (um), fingers per device
INPUT = dict(kind="pfet", w=8.75, l=1.0, fingers=8, pattern="ABBA/BAAB")  # the signed-off pair_offset cell
LOAD = dict(kind="nfet", w=3.5, l=2.0, fingers=4, pattern="ABBA")
SINK = dict(kind="nfet", w=5.0, l=0.5, fingers=4, pattern="ABBA")
SOURCE = dict(kind="pfet", w=10.0, l=1.0, fingers=4, pattern="ABBA")  # fixed half on IBIAS, CMFB half on CMFB
MILLER = 15.0  # side of each Miller capacitor's plate, about 0.46 pF

# SINGLE DEVICES: every replica is one finger of the device it copies
PMOS = [
    Device("MT", "pfet", 7.5, 1.0, 8, "s", "IBIAS", "VDDA"),
    Device("MB1", "pfet", 7.5, 1.0, 1, "IBIAS", "IBIAS", "VDDA"),
    Device("MTR", "pfet", 7.5, 1.0, 1, "sr2", "IBIAS", "VDDA"),
    Device("MPB", "pfet", 7.5, 1.0, 1, "vb", "IBIAS", "VDDA"),
    Device("MIR", "pfet", 8.75, 1.0, 2, "gr", "VSSA", "sr2"),
    Device("MPR", "pfet", 8.75, 1.0, 2, "VCMI", "VCMI", "sr"),
    Device("MH", "pfet", 0.42, 1.0, 1, "sr", "VCMI", "VDDA"),
    Device("M6R", "pfet", 10.0, 1.0, 1, "VBCM", "IBIAS", "VDDA"),
    Device("M7R", "pfet", 10.0, 1.0, 1, "VBCM", "VBCM", "VDDA"),
]
NMOS = [
    Device("M3R", "nfet", 3.5, 2.0, 1, "gr", "gr", "VSSA"),
    Device("MSR", "nfet", 3.5, 2.0, 1, "VCMI", "gr", "VSSA"),
    Device("M5R", "nfet", 5.0, 0.5, 1, "VBCM", "gr", "VSSA"),
    Device("MAB", "nfet", 3.5, 2.0, 1, "va", "va", "VSSA"),
    Device("MBB", "nfet", 5.0, 0.5, 1, "vb", "vb", "va"),
    Device("MRA", "nfet", 0.42, 6.5, 1, "x1a", "VDDA", "g"),
    Device("MRB", "nfet", 0.42, 6.5, 1, "x1b", "VDDA", "g"),
    Device("MZA", "nfet", 11.0, 0.5, 1, "x1a", "vb", "za"),
    Device("MZB", "nfet", 11.0, 0.5, 1, "x1b", "vb", "zb"),
]

# Tracks from the bottom of the channel up: the nfets' nets low, the pfets' high
TRACKS = ["VSSA", "va", "g", "gr", "vb", "za", "zb", "x1a", "x1b", "OUTN", "OUTP", "VBCM", "VCMI", "sr",
          "sr2", "s", "INN", "INP", "CMFB", "IBIAS", "VDDA"]
SUPPLY_TRACK = 800
GAP = 2000  # between placed cells, and from each row to the channel
MIM_STUB = 1500  # met4 from a Miller plate's met3 to the via3 of its top-plate riser, beyond capm.2b


def ota(out="build/mod"):
    """The OTA's layout. Writes ota.gds and the views of the primitives it places into out unless out is None."""
    # PLACE
    layout = new_layout()
    top = layout.create_cell(NAME)
    source = diff_pair(**SOURCE, out=out)
    pairs = {
        "input": (diff_pair(**INPUT, out=out), {"DA": "x1a", "DB": "x1b", "GA": "INP", "GB": "INN", "S": "s", "B": "VDDA"}),
        "load": (diff_pair(**LOAD, out=out), {"DA": "x1a", "DB": "x1b", "GA": "g", "GB": "g", "S": "VSSA", "B": "VSSA"}),
        "sink": (diff_pair(**SINK, out=out), {"DA": "OUTP", "DB": "OUTN", "GA": "x1a", "GB": "x1b", "S": "VSSA", "B": "VSSA"}),
        "fixed": (source, {"DA": "OUTP", "DB": "OUTN", "GA": "IBIAS", "GB": "IBIAS", "S": "VDDA", "B": "VDDA"}),
        "cmfb": (source, {"DA": "OUTP", "DB": "OUTN", "GA": "CMFB", "GB": "CMFB", "S": "VDDA", "B": "VDDA"}),
    }
    pbank, ppins = supplied(layout, "ota_pmos", "pfet", PMOS, pitch=None)
    nbank, npins = supplied(layout, "ota_nmos", "nfet", NMOS, pitch=None)
    miller = capacitor.mim(layout, MILLER, MILLER)

    channel = route.Channel(0, TRACKS, {"VDDA": SUPPLY_TRACK, "VSSA": SUPPLY_TRACK})
    upper, lower = channel.top + GAP, -GAP
    pins, keep_out = [], []
    # The two banks' risers have fixed places, so the banks sit at opposite ends of their rows
    x = 0
    pins += insert(top, nbank, x, lower - nbank.bbox().height(), npins)
    x = nbank.bbox().width() + GAP
    for key in ("sink", "load"):
        generated, nets = pairs[key]
        placed, found = place(top, generated, x, lower - generated.top.bbox().height(), nets)
        pins += found
        keep_out += [(box, None) for box in placed.keep_out]
        x = placed.box.right + GAP
    x_lower = x
    x = 0
    for key in ("fixed", "cmfb", "input"):
        generated, nets = pairs[key]
        placed, found = place(top, generated, x, upper, nets)
        pins += found
        keep_out += [(box, None) for box in placed.keep_out]
        x = placed.box.right + GAP
    x = max(x, nbank.bbox().width() + GAP)
    pins += insert(top, pbank, x, upper, ppins)
    x_miller = max(x_lower, x + pbank.bbox().width() + GAP)

    # MILLER CAPACITORS: bottom plate to the output, top plate through a met4 stub to the nulling resistor
    for output, node, above in (("OUTP", "za", True), ("OUTN", "zb", False)):
        plate_side = miller.met3.height()
        y = upper + MIM_STUB + 2 * route.RISER if above else lower - MIM_STUB - 2 * route.RISER - plate_side
        shift = db.Trans(x_miller - miller.met3.left + (0 if above else 2 * route.RISER_PITCH), y - miller.met3.bottom)
        top.insert(db.CellInstArray(miller.cell.cell_index(), shift))
        met3, plate, tab = shift * miller.met3, shift * miller.top, shift * miller.bottom
        keep_out.append((geo.grow(met3, tech.nm("capm.2b") - route.KEEP_CLEAR + route.RISER // 2), output))
        x_via = geo.snap_down(plate.center().x + (0 if above else 2 * route.RISER_PITCH))  # the two top-plate risers cross both tracks
        y_via = met3.bottom - MIM_STUB if above else met3.top + MIM_STUB
        edge = plate.bottom if above else plate.top
        wires.wire(top, "met4", (x_via, edge), (x_via, y_via), tech.nm("m4.1") * 2)
        cut = wires.via_at(top, "met3", "met4", x_via, y_via)
        pins.append(Pin(node, "met3", geo.grow(cut, tech.nm("via3.4")), x_via))
        pins.append(Pin(output, "met3", tab, geo.snap_down(tab.center().x)))

    # ROUTE
    tracks = route.route(top, pins, channel, keep_out)

    # PINS
    return finish(layout, top, tracks, PORTS, out)


def main(argv=None):
    return command(ota, __doc__, argv)

if __name__ == "__main__":
    sys.exit(main())
