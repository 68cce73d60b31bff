"""The tests' use of borlap.analysis.ngspice: a failed run fails the test."""

import shutil

from borlap.analysis.ngspice import bench_deck, figures, run
from borlap.analysis.switch_ron import pdk_library

__all__ = ["bench_deck", "copy_kit", "figures", "kit_library", "run_ngspice"]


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
