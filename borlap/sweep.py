"""The parameter sweeps of the primitives that signoff/prims.toml signs off. Run as python -m borlap.sweep."""

import argparse
import sys

from .primitives.guarded import guarded
from .primitives.isolated_nfet import isolated_nfet
from .primitives.mim_unit import mim_unit
from .primitives.tgate import tgate

# TRANSMISSION GATES: wn, wp (total, um), l, fingers
TGATE = [
    (0.42, 0.42, 0.15, 1),
    (0.5, 1.0, 0.15, 1),
    (1.0, 2.0, 0.15, 1),  # the DAC gate first planned, over the tgate_ron limit at ss
    (1.0, 3.0, 0.15, 1),  # the DAC gate, measured by tgate_ron
    (1.0, 2.0, 0.3, 1),
    (1.0, 1.0, 0.5, 1),
    (2.0, 4.0, 0.15, 1),  # the mid-rail gate measured in the plan
    (2.0, 4.0, 0.15, 2),
    (0.84, 0.84, 0.15, 2),
    (3.0, 6.0, 0.15, 3),
    (4.0, 4.0, 1.0, 2),
    (4.0, 8.0, 0.15, 4),
    (6.0, 12.0, 0.15, 4),
    (8.0, 16.0, 0.15, 8),
    (10.0, 10.0, 0.15, 1),
]

# GUARD RINGS: inner_w, inner_h, ring_w (um), contact rows; each around a minimum nfet (p+ ring)
# or pfet (filled n-well ring). 1.28 x 1.71 um is the least opening that holds the device.
RINGS = [
    (1.28, 1.71, 0.25, 1),
    (1.28, 1.71, 0.29, 1),
    (1.5, 2.0, 0.25, 1),
    (2.0, 2.0, 0.59, 2),
    (3.0, 2.0, 0.35, 1),
    (4.0, 4.0, 0.29, 1),
    (4.0, 4.0, 0.93, 3),
    (6.0, 3.0, 0.5, 1),
    (8.0, 8.0, 0.29, 1),
    (10.0, 5.0, 0.59, 2),
    (15.0, 15.0, 0.29, 1),
    (20.0, 10.0, 0.93, 3),
    (25.0, 25.0, 0.59, 2),
]

# DEEP N-WELL TEST CELLS: w, l, fingers of the isolated nfet
ISOLATED = [
    (0.42, 0.15, 1),
    (1.0, 0.15, 1),
    (2.0, 0.5, 2),
    (5.0, 0.15, 4),
]

# MIM UNITS: w, l of the plate (um)
MIM = [
    (1.0, 1.0),
    (2.0, 5.0),
    (5.0, 5.0),
    (10.0, 10.0),
]


def calls():
    """(generator, keyword arguments) for every cell of the sweep, in a fixed order."""
    for wn, wp, l, fingers in TGATE:
        yield tgate, {"wn": wn, "wp": wp, "l": l, "fingers": fingers}
    for kind in ("nfet", "pfet"):
        for inner_w, inner_h, ring_w, rows in RINGS:
            yield guarded, {"kind": kind, "inner_w": inner_w, "inner_h": inner_h, "ring_w": ring_w, "rows": rows}
    for w, l, fingers in ISOLATED:
        yield isolated_nfet, {"w": w, "l": l, "fingers": fingers}
    for w, l in MIM:
        yield mim_unit, {"w": w, "l": l}


def build(out):
    return [function(**arguments, out=out).name for function, arguments in calls()]


def names():
    return [function(**arguments, out=None).name for function, arguments in calls()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/prims", help="folder for NAME.gds, NAME.spice and NAME.sym")
    parser.add_argument("--names", action="store_true", help="print the cell names and write nothing")
    args = parser.parse_args(argv)
    if args.names:
        print("\n".join(names()))
        return 0
    built = build(args.out)
    print(f"{len(built)} cells in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
