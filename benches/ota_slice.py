#!/usr/bin/env python3
"""Times benches/ota_slice.sp on the extracted OTA: ngspice seconds per clock period and per transistor,
with ngspice's default options and with KLU, tmax T/50 and the looser tolerances of the plan's CI budget."""

import argparse
import re
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from borlap.analysis.ngspice import bench_deck, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIODS = 200
FAST = [".option klu abstol=1e-10 vntol=1e-5 chgtol=1e-13 reltol=2e-3"]


def transistors(lines, netlist):
    pattern = re.compile(r"^x\S*\s.*sky130_fd_pr__[np]fet_01v8", re.I | re.M)
    return len(pattern.findall("\n".join(lines))) + len(pattern.findall(Path(netlist).read_text()))


def timed(lines, fast):
    deck = list(lines)
    if fast:
        at = next(index for index, line in enumerate(deck) if line.startswith("tran "))
        step, stop = deck[at].split()[1:3]
        deck[at] = f"tran {step} {stop} 0 {step}"
        deck[1:1] = FAST
    with tempfile.TemporaryDirectory() as folder:
        start = time.perf_counter()
        result = run(folder, deck)
        seconds = time.perf_counter() - start
    if result.returncode or "vout_end" not in result.stdout:
        raise SystemExit(f"ota_slice: ngspice failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/ota.spice"), help="signoff extract signoff/mod.toml ota")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    voltages = {"tt": (1.8, 27), "ss": (1.62, 85), "ff": (1.98, -40)}
    vdd, temp = voltages[args.corner]
    lines = bench_deck(ROOT / "benches/ota_slice.sp", [args.netlist], vdd=vdd, corner=args.corner, temp=temp)
    count = transistors(lines, args.netlist)
    print(f"transistors = {count}")
    for name, fast in (("default", False), ("fast", True)):
        seconds = timed(lines, fast)
        print(f"{name}_s_per_period = {seconds / PERIODS:.4g}")
        print(f"{name}_us_per_transistor_period = {1e6 * seconds / PERIODS / count:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
