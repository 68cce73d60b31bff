"""The tests' use of borlap.analysis.ngspice: a failed run fails the test."""

import os
import shutil
import subprocess
from pathlib import Path

from borlap.analysis.ngspice import bench_deck, figures, run
from borlap.analysis.switch_ron import pdk_library

__all__ = ["bench_deck", "copy_kit", "figures", "kit_library", "run_ngspice", "xschem_netlist"]


def kit_library():
    return pdk_library()


def run_ngspice(folder, lines, settings=(), check=True):
    result = run(folder, lines, settings)
    if check:
        assert result.returncode == 0, result.stdout + result.stderr
    return result


def copy_kit(folder, reference=False):
    """The parts of the kit that the model readers open, copied under folder; returns the copy's sky130A."""
    source = kit_library().parent
    target = folder / "sky130A" / "libs.tech" / "combined"
    (target / "continuous").mkdir(parents=True)
    shutil.copy(source / "sky130.lib.spice", target)
    for name in ("models_global.spice", "models_fet.spice", "parameters_fet_tt.spice"):
        shutil.copy(source / "continuous" / name, target / "continuous")
    if reference:
        spice = source.parents[1] / "libs.ref" / "sky130_fd_pr" / "spice"
        copies = folder / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
        copies.mkdir(parents=True)
        for name in ("sky130_fd_pr__pfet_01v8.pm3.spice", "sky130_fd_pr__pfet_01v8__mismatch.corner.spice"):
            shutil.copy(spice / name, copies)
    return folder / "sky130A"


def xschem_netlist(folder, cell):
    """xschem/CELL.sch netlisted into folder/CELL.spice as the Makefile does, with the symbols in folder and in
    xschem/ on the library path and a HOME of its own; returns the netlist's path."""
    folder = Path(folder)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ.get("PDK_ROOT", "/nokit")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    sources = Path(__file__).resolve().parents[1] / "xschem"
    tcl = f"set undo_type memory; set top_is_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :{folder}:{sources}"
    schematic = sources / f"{cell}.sch"
    done = subprocess.run([shutil.which("xschem") or "xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", tcl,
                           "-o", str(folder), "--netlist_filename", f"{cell}.spice", str(schematic)],
                          env={**os.environ, "HOME": str(home)}, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return folder / f"{cell}.spice"
