"""The second integrator's mid-rail transmission gates: the Cd2 plate short and the Cs2 return to VCMO."""

import argparse
import sys

from ..primitives.tgate import tgate

# Sized for RC below T/10 at ss, -40 C, 1.62 V, where only the nfet conducts at mid-rail. The Cs2 return also moves its
# plate by up to 0.6 V onto VCMO with its nfet's source on VCMO, so its nfet is one wide finger.
CD2_SHORT = dict(wn=6.0, wp=12.0, l=0.15, fingers=4)  # across 0.1 pF
CS2_RETURN = dict(wn=6.0, wp=2.0, l=0.15, fingers=1)  # onto 0.2 pF


def midrail(out="build/mod"):
    return [tgate(**CD2_SHORT, out=out), tgate(**CS2_RETURN, out=out)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/mod", help="folder for the gates' views")
    args = parser.parse_args(argv)
    names = [cell.name for cell in midrail(out=args.out)]
    print(f"{', '.join(names)} in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
