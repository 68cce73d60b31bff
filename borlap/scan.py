"""Dense parameter scans of the matched primitives, drawn outside the sweep for a drc-only signoff run.
Run as python -m borlap.scan NAME; it prints the signoff command that checks what it wrote."""

import argparse
import sys
from pathlib import Path

from .primitives.cascode_mirror import cascode_mirror
from .primitives.diff_pair import diff_pair

STEP = 5  # nm, the manufacturing grid


def lengths(first_nm, last_nm):
    return [round(nm * 1e-3, 3) for nm in range(first_nm, last_nm + 1, STEP)]


SCANS = {
    "pair_l": [(diff_pair, {"kind": "pfet", "w": 2.0, "l": l, "fingers": 4, "pattern": "ABBA", "dummies": dummies})
               for dummies in (1, 2, 3) for l in lengths(150, 2000)],
    "mirror_l": [(cascode_mirror, {"kind": "nfet", "w": 2.0, "l": l, "wc": 2.0, "lc": 0.5, "ratio": 2})
                 for l in lengths(150, 2000)],
    "mirror_lc": [(cascode_mirror, {"kind": "nfet", "w": 2.0, "l": 1.0, "wc": 2.0, "lc": lc, "ratio": 2})
                  for lc in lengths(150, 2000)],
}


def write(scan, out):
    """The scan's cells and a configuration that lists them; returns the configuration's path."""
    out = Path(out) / scan
    names = [generator(**arguments, out=out).name for generator, arguments in SCANS[scan]]
    config = out / f"{scan}.toml"
    listed = "".join(f'    "{name}",\n' for name in names)
    config.write_text(f'include = "signoff/prims.limits.toml"\nname = "scan_{scan}"\n\n[library]\n'
                      f'layout = "{out}/{{cell}}.gds"\nschematic = "{out}/{{cell}}.spice"\ncells = [\n{listed}]\n')
    return config


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("scan", choices=sorted(SCANS))
    parser.add_argument("--out", default="build/scan", help="a folder under the project's root")
    args = parser.parse_args(argv)
    config = write(args.scan, args.out)
    print(f"{len(SCANS[args.scan])} cells; check them with: signoff run {config} --only drc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
