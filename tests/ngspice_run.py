"""Running the project's bench decks in ngspice on generated schematics, as the tests need them."""

import os
import re
import shutil
import subprocess
from pathlib import Path


def kit_library():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no model library at {library}"
    return library


def run_ngspice(folder, lines, settings=(), check=True):
    """Run lines as a batch deck in folder with one thread; returns the completed process."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / ".spiceinit").write_text("".join(f"set {setting}\n" for setting in ("num_threads=1", *settings)))
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    if check:
        assert result.returncode == 0, result.stdout + result.stderr
    return result


def bench_deck(bench, includes, vdd=1.8, corner="tt", temp=27):
    """A bench deck made runnable outside signoff: models, supply, temperature and cell files added."""
    return [
        f"* {Path(bench).name} at {corner}, {temp} C, {vdd} V",
        f".lib {kit_library()} {corner}",
        f".param vdd={vdd}",
        f".temp {temp}",
        *(f".include {path}" for path in includes),
        *Path(bench).read_text().splitlines()[1:],
    ]


def figures(output):
    """{name: value} of the 'name = number' lines that a bench prints."""
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", output, re.M)}
