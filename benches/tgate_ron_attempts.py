"""The attempts on tgate_ron in doc/tgate_ron.md: ngspice on the schematics at the three corners.

Run from the project's root: .venv/bin/python benches/tgate_ron_attempts.py
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from borlap.primitives.tgate import tgate  # noqa: E402

CORNERS = [("tt", 27, 1.8), ("ss", 85, 1.62), ("ff", -40, 1.98)]
GATES = {"one finger": {"wn": 1.0, "wp": 2.0, "fingers": 1}, "two fingers": {"wn": 1.0, "wp": 2.0, "fingers": 2},
         "wp 3 um": {"wn": 1.0, "wp": 3.0, "fingers": 1}}
DECK = """* tgate readings
.lib {library} {corner}
.temp {temp}
.param vdd={vdd}
.include {cell}.spice
* both ends 0.2 V from the rail, 10 mV across
xlow al bl vdd 0 vdd 0 {cell}
val al 0 0.195
vbl bl 0 0.205
xhigh ah bh vdd 0 vdd 0 {cell}
vah ah 0 {{vdd-0.205}}
vbh bh 0 {{vdd-0.195}}
* the DAC's own bias: rail side at the rail, plate 0.2 V away
xrail rh ph vdd 0 vdd 0 {cell}
vrh rh 0 {{vdd}}
vph ph 0 {{vdd-0.2}}
vdd vdd 0 {{vdd}}
.control
op
let low = 0.01 / abs(i(vbl))
let high = 0.01 / abs(i(vbh))
let rail = 0.2 / abs(i(vph))
echo "low = $&low"
echo "high = $&high"
echo "rail = $&rail"
.endc
.end
"""


def main():
    library = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        print("| gate | corner | low end | high end | high end, rail side at the rail |")
        print("|---|---|---|---|---|")
        for label, parameters in GATES.items():
            cell = tgate(**parameters, out=folder).name
            for corner, temp, vdd in CORNERS:
                (folder / "run.sp").write_text(DECK.format(library=library, corner=corner, temp=temp, vdd=vdd, cell=cell))
                done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, check=True)
                found = dict(re.findall(r"^(low|high|rail) = (\S+)", done.stdout, re.M))
                if len(found) != 3:
                    raise SystemExit(f"{cell} at {corner}: no readings in\n{done.stdout}")
                print(f"| {label} ({cell}) | {corner} | " + " | ".join(f"{float(found[key]):.0f}" for key in ("low", "high", "rail")) + " |")


if __name__ == "__main__":
    main()
