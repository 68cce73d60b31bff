import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from borlap.model.compare import Figures, compare, model_figures
from borlap.model.loop import Loop

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "loop_swapped_gains.patch"
SWING = 0.6  # V per side at 1.62 V, the swing the OTA must give

FIGURES = """
import dataclasses, json, math, sys
from borlap.model.compare import model_figures
from borlap.model.loop import Capacitors, Loop, simulate, sine
swing = float(sys.argv[1])
loop = Loop(vdd=1.62, ktc=True, swing=(swing, swing))
found = dataclasses.asdict(model_figures(loop, -6))
c = Capacitors()
found["gains"] = [c.a1, c.a2, c.b2]
found["bits"] = simulate(Loop(vdd=1.62), sine(-6, 319, 2**16, 1.62, 100)).bits.tolist()
print(json.dumps(found))
"""


def figures_of(tree, swing):
    done = subprocess.run(
        [sys.executable, "-c", FIGURES, repr(swing)], cwd=tree, capture_output=True, text=True, timeout=300
    )
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


@pytest.fixture(scope="module")
def trees(tmp_path_factory):
    base = tmp_path_factory.mktemp("loop")
    design, faulty = base / "design", base / "faulty"
    for tree in (design, faulty):
        shutil.copytree(ROOT / "borlap", tree / "borlap", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=faulty, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return design, faulty


def as_figures(found):
    return Figures(found["sndr_db"], found["sndr_fit_db"], found["v1_peak"], found["v2_peak"], tuple(found["clipped"]))


def test_patch_swaps_the_gains(trees):
    design, faulty = (figures_of(tree, math.inf)["gains"] for tree in trees)
    assert design == pytest.approx([0.25, 0.5, 0.25])
    assert faulty == pytest.approx([0.5, 0.25, 0.25])


def test_unclipped_swap_gives_the_same_bits(trees):
    design, faulty = (figures_of(tree, math.inf) for tree in trees)
    assert design["bits"] == faulty["bits"]
    assert faulty["v1_peak"] == pytest.approx(2 * design["v1_peak"], rel=0.05)
    misses = compare(as_figures(faulty), as_figures(design))
    assert [miss.split(":")[0] for miss in misses] == ["v1_peak"]


def test_swing_clip_catches_the_swap(trees):
    design, faulty = (as_figures(figures_of(tree, SWING)) for tree in trees)
    assert design.clipped == (0, 0)
    assert faulty.clipped[0] > 1000
    misses = compare(faulty, design)
    assert any(miss.startswith("sndr_fit_db") for miss in misses)
    assert design.sndr_fit_db - faulty.sndr_fit_db > 40


def test_design_agrees_with_another_draw_of_itself():
    loop = Loop(vdd=1.62, ktc=True, swing=(SWING, SWING))
    assert compare(model_figures(loop, -6, seed=2), model_figures(loop, -6, seed=1)) == []
