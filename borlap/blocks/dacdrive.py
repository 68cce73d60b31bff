"""The DAC's drive: the enables of the transmission gates that put VDDA or VSSA on the left plates of Cs1 and Cd2 in
phi2, from phi2 and the comparator's held bit. The gates themselves sit beside the plates they drive."""

import argparse
import sys

from ..cell import new_layout
from ..primitives.tgate import tgate
from . import route
from .gates import inverter, nor
from .place import finish, insert, supplied

NAME = "dacdrive"
PORTS = ["VDDA", "VSSA", "PHI2B", "Y", "YB", "D1", "D1B", "D0", "D0B"]

# The DAC gate that tgate_ron signs off near the rails (DR13). D1 and D1B enable the gates that act on a held 1, D0 and
# D0B those that act on a held 0.
DAC_GATE = dict(wn=1.0, wp=3.0, l=0.15)


# DEVICES: each nfet enable is a NOR2 of phi2's complement and the other bit, and each pfet enable its inverse. The
# complement rises one gate ahead of phi2's fall in the clock generator, so the enables turn off no later than phi2
# does and the non-overlap of the phases carries over to the DAC gates. PHI2B is on the pfet next to the output, so
# the bit, settled before phi2, has charged the inner node already.
STAGES = [nor("O1", "YB", "PHI2B", "D1", 0.84, 2.0, "s1"), inverter("I1", "D1", "D1B", 1.0, 2.0),
          nor("O0", "Y", "PHI2B", "D0", 0.84, 2.0, "s0"), inverter("I0", "D0", "D0B", 1.0, 2.0)]
NMOS = [device for nmos, _ in STAGES for device in nmos]
PMOS = [device for _, pmos in STAGES for device in pmos]

TRACKS = ["VSSA", "D1", "D0", "Y", "YB", "PHI2B", "D1B", "D0B", "s1", "s0", "VDDA"]
SUPPLY_TRACK = 600
GAP = 700  # from each bank to the channel, and between the banks side by side


def dacdrive(out="build/mod"):
    """The DAC drive's layout. Writes dacdrive.gds into out unless out is None."""
    # PLACE: the banks side by side, so that their risers, which have fixed places, never meet
    layout = new_layout()
    top = layout.create_cell(NAME)
    nbank, npins = supplied(layout, f"{NAME}_nmos", "nfet", NMOS)
    pbank, ppins = supplied(layout, f"{NAME}_pmos", "pfet", PMOS)
    channel = route.Channel(0, TRACKS, {"VDDA": SUPPLY_TRACK, "VSSA": SUPPLY_TRACK})
    pins = insert(top, nbank, 0, -GAP - nbank.bbox().height(), npins)
    pins += insert(top, pbank, nbank.bbox().width() + GAP, channel.top + GAP, ppins)

    # ROUTE
    tracks = route.route(top, pins, channel)

    # PINS
    return finish(layout, top, tracks, PORTS, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/mod", help="folder for the drive's GDS and the DAC gate's views")
    args = parser.parse_args(argv)
    _, top = dacdrive(out=args.out)
    gate = tgate(**DAC_GATE, out=args.out)
    print(f"{top.name} and {gate.name} in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
