"""The tests' use of borlap.analysis.ngspice: a failed run fails the test."""

from borlap.analysis.ngspice import bench_deck, figures, run
from borlap.analysis.switch_ron import pdk_library

__all__ = ["bench_deck", "figures", "kit_library", "run_ngspice"]


def kit_library():
    return pdk_library()


def run_ngspice(folder, lines, settings=(), check=True):
    result = run(folder, lines, settings)
    if check:
        assert result.returncode == 0, result.stdout + result.stderr
    return result
