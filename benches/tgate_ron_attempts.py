"""The attempts on tgate_ron in doc/tgate_ron.md: ngspice on the schematics at the three corners.

Run from the project's root: .venv/bin/python benches/tgate_ron_attempts.py
"""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from borlap.analysis.ngspice import figures, run  # noqa: E402
from borlap.analysis.switch_ron import pdk_library  # noqa: E402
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
    library = pdk_library()
    with tempfile.TemporaryDirectory() as folder:
        print("| gate | corner | low end | high end | high end, rail side at the rail |")
        print("|---|---|---|---|---|")
        for label, parameters in GATES.items():
            cell = tgate(**parameters, out=folder).name
            for corner, temp, vdd in CORNERS:
                done = run(folder, DECK.format(library=library, corner=corner, temp=temp, vdd=vdd, cell=cell).splitlines())
                found = figures(done.stdout)
                if done.returncode or not {"low", "high", "rail"} <= found.keys():
                    raise SystemExit(f"{cell} at {corner}: no readings in\n{done.stdout}{done.stderr}")
                print(f"| {label} ({cell}) | {corner} | " + " | ".join(f"{found[key]:.0f}" for key in ("low", "high", "rail")) + " |")


if __name__ == "__main__":
    main()
