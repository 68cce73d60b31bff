"""Running bench decks in ngspice outside signoff: on schematics, with the kit's models, one thread per run."""

import re
import shutil
import subprocess
from pathlib import Path

from .switch_ron import pdk_library


class SimulationError(Exception):
    pass


def run(folder, lines, settings=()):
    """Run lines as a batch deck in folder; returns the completed process, whatever its exit code."""
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / ".spiceinit").write_text("".join(f"set {setting}\n" for setting in ("num_threads=1", *settings)))
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)


def bench_deck(bench, includes, vdd=1.8, corner="tt", temp=27):
    """A signoff bench deck made runnable here: models, supply, temperature and cell files added, its title replaced."""
    return [
        f"* {Path(bench).name} at {corner}, {temp} C, {vdd} V",
        f".lib {pdk_library()} {corner}",
        f".param vdd={vdd}",
        f".temp {temp}",
        *(f".include {path}" for path in includes),
        *Path(bench).read_text().splitlines()[1:],
    ]


def figures(output):
    """{name: value} of the 'name = number' lines that a deck prints. A value that is no number or missing raises."""
    empty = re.findall(r"^(\w+) =[ \t]*$", output, re.M)
    if empty:
        raise SimulationError(f"{', '.join(empty)} printed without a value")
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", output, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise SimulationError(f"{name} = {value} is not a number") from None
    return found
