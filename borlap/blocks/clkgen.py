"""Non-overlapping phases, their early forms and complements, from the sampling clock."""

import sys

import klayout.db as db

from ..cell import new_layout
from ..devices import geometry as geo
from ..devices import mim as capacitor
from ..devices import wires
from ..tech import sky130 as tech
from . import route
from .gates import inverter, nor
from .place import Pin, command, finish, insert, supplied

NAME = "clkgen"
PORTS = ["VDDA", "VSSA", "CLK", "PHI1", "PHI1B", "PHI1E", "PHI1DB", "PHI2", "PHI2B", "PHI2E"]


def phase(k, clock, other):
    """One side: a NOR of the clock and the other side's late phase, a delay loaded by a MiM capacitor, the early
    phase, a slow inverter for the complement and the lead, and the late phase."""
    stages = [nor(f"R{k}", clock, f"PHI{other}", f"n{k}"),
              inverter(f"A{k}", f"n{k}", f"a{k}", 0.42, 0.84, 0.5, 0.5),
              inverter(f"E{k}", f"a{k}", f"PHI{k}E", 1.0, 2.0),
              inverter(f"C{k}", f"PHI{k}E", f"PHI{k}B", 0.42, 0.84, 0.5, 0.5),
              inverter(f"D{k}", f"PHI{k}B", f"PHI{k}", 1.0, 2.0)]
    return [device for nmos, _ in stages for device in nmos], [device for _, pmos in stages for device in pmos]


# DEVICES: phi1 follows CLK high, phi2 CLK low; PHI1DB is phi1's complement, delayed for the bootstrapped switches
INPUT = inverter("I", "CLK", "clkb", 0.42, 0.84)
SIDES = [phase(1, "clkb", 2), phase(2, "CLK", 1)]
LATE = inverter("H", "PHI1", "PHI1DB", 0.42, 0.84, 1.5, 0.5)
NMOS = INPUT[0] + SIDES[0][0] + SIDES[1][0] + LATE[0]
PMOS = INPUT[1] + SIDES[0][1] + SIDES[1][1] + LATE[1]
DELAY = 6.0  # side of the MiM plate on each delay node, about 75 fF

TRACKS = ["VSSA", "CLK", "clkb", "n1", "a1", "PHI1E", "PHI1B", "PHI1", "PHI1DB", "r1m",
          "n2", "a2", "PHI2E", "PHI2B", "PHI2", "r2m", "VDDA"]
SUPPLY_TRACK = 600
GAP = 1500  # from each bank to the channel
MIM_STUB = 1500


def clkgen(out="build/mod"):
    """The clock generator's layout. Writes clkgen.gds into out unless out is None."""
    # PLACE
    layout = new_layout()
    top = layout.create_cell(NAME)
    nbank, npins = supplied(layout, f"{NAME}_nmos", "nfet", NMOS)
    pbank, ppins = supplied(layout, f"{NAME}_pmos", "pfet", PMOS)
    channel = route.Channel(0, TRACKS, {"VDDA": SUPPLY_TRACK, "VSSA": SUPPLY_TRACK})
    pins = insert(top, nbank, 0, -GAP - nbank.bbox().height(), npins)
    # The banks' risers have fixed places, so the pfet bank sits beyond the nfet bank's end
    pins += insert(top, pbank, nbank.bbox().width() + GAP, channel.top + GAP, ppins)

    # DELAY CAPACITORS: top plate on the delay node, bottom plate on VSSA, beyond both banks
    plate = capacitor.mim(layout, DELAY, DELAY)
    keep_out = []
    x = nbank.bbox().width() + pbank.bbox().width() + 2 * GAP
    for node in ("a1", "a2"):
        y = -GAP - MIM_STUB - 2 * route.RISER - plate.met3.height()
        shift = db.Trans(x - plate.met3.left, y - plate.met3.bottom)
        top.insert(db.CellInstArray(plate.cell.cell_index(), shift))
        met3, capm, tab = shift * plate.met3, shift * plate.top, shift * plate.bottom
        keep_out.append((geo.grow(met3, tech.nm("capm.2b") - route.KEEP_CLEAR + route.RISER // 2), "VSSA"))
        x_via = geo.snap_down(capm.center().x)
        y_via = met3.top + MIM_STUB
        wires.wire(top, "met4", (x_via, capm.top), (x_via, y_via), tech.nm("m4.1") * 2)
        cut = wires.via_at(top, "met3", "met4", x_via, y_via)
        pins.append(Pin(node, "met3", geo.grow(cut, tech.nm("via3.4")), x_via))
        pins.append(Pin("VSSA", "met3", tab, geo.snap_down(tab.center().x)))
        x = met3.right + 2 * tech.nm("capm.2b")

    # ROUTE
    tracks = route.route(top, pins, channel, keep_out)

    # PINS
    return finish(layout, top, tracks, PORTS, out)


def main(argv=None):
    return command(clkgen, __doc__, argv)

if __name__ == "__main__":
    sys.exit(main())
