"""The modulator's clocked comparator: a StrongARM latch, an SR latch of two NAND2 gates and the DOUT buffer."""

import sys

from ..cell import new_layout
from . import route
from .place import Device, command, finish, insert, supplied

NAME = "comparator"
PORTS = ["VDDA", "VSSA", "INP", "INN", "STROBE", "Y", "YB", "DOUT"]

# The tail current is set by ML, a long nfet with its gate on VDDA, so that the input pair's channel charge comes and
# goes over nanoseconds and the kickback stays small. MS only switches, so little charge is thrown at the strobe edges.
INPUT_NMOS = [
    Device("ML", "nfet", 0.42, 2.75, 1, "tail", "VDDA", "foot"),
    Device("MS", "nfet", 0.42, 0.15, 1, "foot", "STROBE", "VSSA"),
    Device("MIP", "nfet", 3.5, 0.5, 1, "xp", "INP", "tail"),
    Device("MIN", "nfet", 3.5, 0.5, 1, "xn", "INN", "tail"),
]
LATCH_NMOS = [
    Device("MNP", "nfet", 1.0, 0.15, 1, "lp", "ln", "xp"),
    Device("MNN", "nfet", 1.0, 0.15, 1, "ln", "lp", "xn"),
    # Each latch node drives the lower nfet of its NAND, whose channel is on whatever the held bit, so both nodes
    # see the same load and the held bit leaves no offset behind
    Device("MYB", "nfet", 0.84, 0.15, 1, "sy", "lp", "VSSA"),
    Device("MZB", "nfet", 0.84, 0.15, 1, "syb", "ln", "VSSA"),
]
LATCH_PMOS = [
    # Left alone, xp and xn charge through the cross-coupled nfets towards VDDA less a threshold, slowly, and keep the
    # last decision as a difference of up to a tenth of a volt; MEQ shorts them while STROBE is low
    Device("MEQ", "pfet", 0.42, 0.15, 1, "xp", "STROBE", "xn"),
    Device("MPP", "pfet", 1.0, 0.15, 1, "lp", "ln", "VDDA"),
    Device("MPN", "pfet", 1.0, 0.15, 1, "ln", "lp", "VDDA"),
    # The resets are long, so that they release the input pair's channel charge slowly
    Device("MRP", "pfet", 0.42, 1.0, 1, "lp", "STROBE", "VDDA"),
    Device("MRN", "pfet", 0.42, 1.0, 1, "ln", "STROBE", "VDDA"),
    Device("MYC", "pfet", 0.84, 0.15, 1, "Y", "lp", "VDDA"),
    Device("MZC", "pfet", 0.84, 0.15, 1, "YB", "ln", "VDDA"),
]
LOGIC_NMOS = [
    Device("MYA", "nfet", 0.84, 0.15, 1, "Y", "YB", "sy"),
    Device("MZA", "nfet", 0.84, 0.15, 1, "YB", "Y", "syb"),
    Device("MBN1", "nfet", 0.42, 0.15, 1, "mid", "Y", "VSSA"),
    Device("MBN2", "nfet", 1.0, 0.15, 1, "DOUT", "mid", "VSSA"),
]
LOGIC_PMOS = [
    Device("MYD", "pfet", 0.84, 0.15, 1, "Y", "YB", "VDDA"),
    Device("MZD", "pfet", 0.84, 0.15, 1, "YB", "Y", "VDDA"),
    Device("MBP1", "pfet", 0.84, 0.15, 1, "mid", "Y", "VDDA"),
    Device("MBP2", "pfet", 2.0, 0.15, 1, "DOUT", "mid", "VDDA"),
]
NMOS = INPUT_NMOS + LATCH_NMOS + LOGIC_NMOS
PMOS = LATCH_PMOS + LOGIC_PMOS

# Tracks from the bottom of the channel up. lp and ln each lie between a net that is still during the decision (DOUT,
# Y) and the source node of their own side (xp, xn), so that both see the same coupling.
TRACKS = ["INP", "INN", "VSSA", "foot", "tail", "sy", "syb", "mid", "DOUT", "lp", "xp", "xn", "ln", "Y", "YB", "STROBE",
          "VDDA"]
SUPPLY_TRACK = 600
GAP = 700  # from each bank to the channel, and between banks side by side
# The latch's pfets sit over its nfets to keep lp and ln short. Their risers have fixed places, so the pfet bank is
# shifted by the middle of the range of offsets (4.64 to 5.58 um) at which every riser has room; route() raises where a
# change of the tables takes that range away.
LATCH_SHIFT = 5110


def comparator(out="build/mod"):
    """The comparator's layout. Writes comparator.gds into out unless out is None."""
    # PLACE
    layout = new_layout()
    top = layout.create_cell(NAME)
    channel = route.Channel(0, TRACKS, {"VDDA": SUPPLY_TRACK, "VSSA": SUPPLY_TRACK})
    banks = {}
    for part, kind, devices in (("input_nmos", "nfet", INPUT_NMOS), ("latch_nmos", "nfet", LATCH_NMOS),
                                ("latch_pmos", "pfet", LATCH_PMOS), ("logic_nmos", "nfet", LOGIC_NMOS),
                                ("logic_pmos", "pfet", LOGIC_PMOS)):
        banks[part] = supplied(layout, f"{NAME}_{part}", kind, devices)

    def put(part, x):
        cell, found = banks[part]
        y = -GAP - cell.bbox().height() if part.endswith("nmos") else channel.top + GAP
        return insert(top, cell, x, y, found), x + cell.bbox().width()

    pins, right = put("input_nmos", 0)
    x_latch = right + GAP
    found, right = put("latch_nmos", x_latch)
    pins += found
    found, above = put("latch_pmos", x_latch + LATCH_SHIFT)
    pins += found
    # The logic banks sit beyond, side by side, clear of each other's risers
    found, right = put("logic_nmos", max(right, above) + GAP)
    pins += found
    found, right = put("logic_pmos", right + GAP)
    pins += found

    # ROUTE
    tracks = route.route(top, pins, channel)

    # PINS
    return finish(layout, top, tracks, PORTS, out)


def main(argv=None):
    return command(comparator, __doc__, argv)

if __name__ == "__main__":
    sys.exit(main())
