"""The parameter sweeps of the primitives that signoff/prims.toml signs off. Run as python -m borlap.sweep."""

import argparse
import sys

from .primitives.cap_array import cap_array
from .primitives.cascode_mirror import cascode_mirror
from .primitives.diff_pair import diff_pair
from .primitives.guarded import guarded
from .primitives.island import island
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
    (6.0, 2.0, 0.15, 1),  # the Cs2 return of the second integrator
    (6.0, 12.0, 0.15, 4),
    (8.0, 16.0, 0.15, 8),
    (10.0, 10.0, 0.15, 1),
]

# TRANSMISSION GATES WITH A LOW-THRESHOLD NFET: wn, wp (total, um), l, fingers
TGATE_LVT = [
    (0.42, 0.42, 0.15, 1),
    (3.0, 2.0, 0.15, 1),
    (6.0, 2.0, 0.15, 1),
    (4.0, 4.0, 0.15, 2),
    (2.0, 4.0, 0.5, 1),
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

# ISLANDS: w (per finger), l, fingers, count of the pfets over their own deep n-well
ISLANDS = [
    (0.42, 0.15, 1, 1),
    (0.42, 0.15, 1, 3),  # the bootstrapped switch's three boosted pfets
    (0.42, 0.15, 1, 4),
    (1.0, 0.15, 1, 1),
    (2.0, 0.15, 1, 2),
    (0.42, 0.15, 2, 1),
    (1.0, 0.15, 4, 1),
    (0.84, 0.15, 8, 1),
    (2.0, 0.5, 4, 2),
    (3.0, 0.3, 3, 4),
    (0.42, 1.0, 1, 1),
    (1.0, 2.0, 1, 3),
    (1.0, 4.0, 2, 2),
    (5.0, 0.15, 1, 1),
    (10.0, 0.15, 2, 2),
]

# DIFFERENTIAL PAIRS: kind, w (per finger), l, fingers per device, pattern, dummies at each row end
PAIRS = [
    ("pfet", 0.93, 0.15, 4, "ABBA", 1),  # the least w that holds the three drain and tail straps
    ("nfet", 0.93, 0.15, 8, "ABBA/BAAB", 1),
    ("pfet", 2.0, 0.15, 4, "ABBA", 1),
    ("nfet", 1.0, 0.15, 8, "ABBA", 2),
    ("pfet", 3.0, 0.5, 8, "ABBA", 1),
    ("pfet", 3.0, 0.5, 16, "ABBA/BAAB", 2),
    ("nfet", 2.0, 0.5, 8, "ABBA/BAAB", 1),
    ("pfet", 6.25, 1.0, 8, "ABBA/BAAB", 1),  # the 50 um2 pair first planned, 2% inside pair_offset by hand
    ("pfet", 8.75, 1.0, 8, "ABBA/BAAB", 1),  # the OTA's input pair (70 um2), measured by pair_offset
    ("pfet", 5.0, 1.0, 8, "ABBA", 1),
    ("nfet", 4.0, 1.0, 16, "ABBA/BAAB", 1),
    ("pfet", 10.0, 2.0, 8, "ABBA/BAAB", 2),
    ("nfet", 5.0, 0.3, 12, "ABBA", 3),
    ("pfet", 4.0, 4.0, 4, "ABBA", 1),
    ("nfet", 1.5, 0.15, 24, "ABBA/BAAB", 1),
    # Two dummies beside two-finger groups: the end bars' met1 once came 0.1 um apart at these lengths
    ("pfet", 3.155, 1.355, 4, "ABBA", 2),
    ("nfet", 3.155, 1.355, 4, "ABBA", 2),
    ("pfet", 3.0, 1.355, 8, "ABBA/BAAB", 2),
    ("pfet", 2.0, 1.19, 4, "ABBA", 2),
]

# CASCODE MIRRORS: kind, w, l of the mirror fingers, wc, lc of the cascode fingers, ratio
MIRRORS = [
    ("nfet", 0.42, 0.15, 0.42, 0.15, 1),
    ("nfet", 4.0, 1.0, 2.0, 0.5, 4),
    ("nfet", 8.0, 2.0, 8.0, 0.5, 4),  # the bias mirror measured by mirror_ratio
    ("pfet", 4.0, 1.0, 2.0, 0.5, 4),
    ("nfet", 2.0, 2.0, 1.0, 0.15, 3),
    ("nfet", 1.0, 0.5, 1.0, 0.5, 2),
    ("pfet", 1.0, 0.5, 1.0, 0.5, 1),
    ("nfet", 2.0, 1.0, 2.0, 1.0, 8),
    ("pfet", 2.0, 2.0, 2.0, 0.5, 2),
    ("nfet", 5.0, 4.0, 5.0, 1.0, 1),
    ("pfet", 3.0, 1.0, 1.5, 0.3, 6),
    ("nfet", 1.0, 8.0, 1.0, 1.0, 2),
    ("pfet", 8.0, 0.5, 4.0, 0.15, 4),
    ("nfet", 0.84, 0.15, 0.84, 0.15, 10),
]

# CAPACITOR ARRAYS: w, l of the unit plate (um), ratios, dummy rings
CAPS = [
    (13.065, 13.065, (1, 4), 1),  # 0.35 pF units, measured by cap_ratio
    (13.065, 13.065, (1, 4), 2),
    (6.91, 6.91, (2, 1, 4), 1),  # 0.1 pF units
    (1.0, 1.0, (1, 4), 1),  # the least plate, capm.1
    (2.0, 2.0, (1, 1), 1),
    (2.0, 5.0, (1, 2), 1),
    (5.0, 5.0, (1, 2, 4), 1),
    (5.0, 2.0, (1, 8), 1),
    (3.0, 3.0, (1, 2), 2),
    (4.0, 4.0, (2, 1, 4), 2),
    (10.0, 10.0, (1, 1), 2),
    (2.0, 2.0, (2, 2), 1),
    (3.0, 3.0, (4, 4), 1),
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
    rings = [("nfet", *values) for values in RINGS] + [("pfet", *values) for values in RINGS]
    tables = [
        (tgate, ("wn", "wp", "l", "fingers"), TGATE),
        (tgate, ("wn", "wp", "l", "fingers", "lvt"), [(*values, True) for values in TGATE_LVT]),
        (guarded, ("kind", "inner_w", "inner_h", "ring_w", "rows"), rings),
        (isolated_nfet, ("w", "l", "fingers"), ISOLATED),
        (island, ("w", "l", "fingers", "count"), ISLANDS),
        (mim_unit, ("w", "l"), MIM),
        (diff_pair, ("kind", "w", "l", "fingers", "pattern", "dummies"), PAIRS),
        (cascode_mirror, ("kind", "w", "l", "wc", "lc", "ratio"), MIRRORS),
        (cap_array, ("w", "l", "ratios", "rings"), CAPS),
    ]
    for generator, keys, table in tables:
        for values in table:
            yield generator, dict(zip(keys, values))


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
