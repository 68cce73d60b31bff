import tomllib
from collections import Counter
from pathlib import Path

import pytest

from borlap import sweep
from borlap.devices import taps
from borlap.primitives.guarded import guarded
from borlap.tech import sky130 as tech

ROOT = Path(__file__).resolve().parents[1]


def configured_cells():
    return tomllib.loads((ROOT / "signoff/prims.toml").read_text())["library"]["cells"]


def test_prims_toml_lists_the_sweep():
    assert configured_cells() == sweep.names()


def test_names_are_unique():
    names = sweep.names()
    assert not [name for name, count in Counter(names).items() if count > 1]


@pytest.mark.parametrize("prefix", ["tgate_", "ptap_ring_", "nwell_ring_", "island_", "diff_pair_", "cascode_mirror_", "cap_array_"])
def test_at_least_twelve_sets(prefix):
    assert sum(name.startswith(prefix) for name in sweep.names()) >= 12


def test_sweeps_start_at_the_least_legal_size():
    assert sweep.TGATE[0] == (tech.rule("difftap.2"), tech.rule("difftap.2"), tech.rule("poly.1a"), 1)
    inner_w, inner_h, ring_w, rows = sweep.RINGS[0]
    assert round(ring_w / tech.DBU) == taps.least_width(1) and rows == 1
    for kind in ("nfet", "pfet"):
        guarded(kind, inner_w, inner_h, ring_w, rows, out=None)
        for smaller in ((inner_w - 0.005, inner_h), (inner_w, inner_h - 0.005)):
            with pytest.raises(ValueError):
                guarded(kind, *smaller, ring_w, rows, out=None)


def test_build_writes_every_view(tmp_path):
    built = sweep.build(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{name}.{suffix}" for name in built for suffix in ("gds", "spice", "sym"))
