import math

import pytest

from borlap.primitives.cap_array import cap_array
from borlap.primitives.cascode_mirror import cascode_mirror
from borlap.primitives.diff_pair import diff_pair
from borlap.primitives.guarded import guarded
from borlap.primitives.isolated_nfet import isolated_nfet
from borlap.primitives.mim_unit import mim_unit
from borlap.primitives.nwell_ring import nwell_ring
from borlap.primitives.ptap_ring import ptap_ring
from borlap.primitives.tgate import tgate

# Each case: generator, arguments past a limit, words the error must hold, arguments just inside.
CASES = [
    ("tgate wn", tgate, {"wn": 0.415}, ["difftap.2", "0.415"], {"wn": 0.42}),
    ("tgate wp", tgate, {"wp": 0.415}, ["difftap.2", "0.415"], {"wp": 0.42}),
    ("tgate l", tgate, {"l": 0.145}, ["poly.1a", "0.145"], {"l": 0.15}),
    ("tgate finger width", tgate, {"wn": 0.83, "wp": 0.84, "fingers": 2}, ["difftap.2", "0.83"], {"wn": 0.84, "wp": 0.84, "fingers": 2}),
    ("tgate fingers", tgate, {"fingers": 0}, ["fingers = 0"], {"fingers": 1}),
    ("tgate latch-up", tgate, {"wn": 14.14, "wp": 2.0}, ["LU.2", "14.14"], {"wn": 14.135, "wp": 2.0}),
    ("tgate latch-up pfet", tgate, {"wp": 14.14}, ["LU.3", "14.14"], {"wp": 14.135}),
    ("ptap ring width", ptap_ring, {"ring_w": 0.245}, ["licon.1", "licon.5a", "0.245"], {"ring_w": 0.25}),
    ("ptap ring two rows", ptap_ring, {"ring_w": 0.585, "rows": 2}, ["licon.2", "0.585"], {"ring_w": 0.59, "rows": 2}),
    ("ptap ring rows", ptap_ring, {"rows": 0}, ["rows = 0"], {"rows": 1}),
    ("ptap ring opening", ptap_ring, {"inner_w": 0.625}, ["nsd.2", "0.625"], {"inner_w": 0.63}),
    ("nwell ring width", nwell_ring, {"ring_w": 0.245}, ["licon.1", "0.245"], {"ring_w": 0.25}),
    ("nwell ring opening", nwell_ring, {"inner_h": 1.625}, ["nwell.2a", "1.625"], {"inner_h": 1.63}),
    ("filled nwell ring opening", nwell_ring, {"inner_h": 0.625, "filled": True}, ["nsd.2", "0.625"], {"inner_h": 0.63, "filled": True}),
    ("guarded nfet opening", guarded, {"kind": "nfet", "inner_w": 1.275, "inner_h": 1.71}, ["1.275", "difftap.3"], {"kind": "nfet", "inner_w": 1.28, "inner_h": 1.71}),
    ("guarded pfet opening", guarded, {"kind": "pfet", "inner_w": 1.28, "inner_h": 1.705}, ["1.705", "difftap.3"], {"kind": "pfet", "inner_w": 1.28, "inner_h": 1.71}),
    ("guarded latch-up", guarded, {"kind": "nfet", "inner_w": 30.0, "inner_h": 30.0}, ["LU.2", "15"], {"kind": "nfet", "inner_w": 29.99, "inner_h": 29.99}),
    ("guarded latch-up pfet", guarded, {"kind": "pfet", "inner_w": 30.0, "inner_h": 30.0}, ["LU.3", "15"], {"kind": "pfet", "inner_w": 29.99, "inner_h": 29.99}),
    ("isolated nfet w", isolated_nfet, {"w": 0.415}, ["difftap.2", "0.415"], {"w": 0.42}),
    ("isolated nfet l", isolated_nfet, {"l": 0.145}, ["poly.1a", "0.145"], {"l": 0.15}),
    ("mim w", mim_unit, {"w": 0.995}, ["capm.1", "0.995"], {"w": 1.0}),
    ("mim l", mim_unit, {"l": 0.995}, ["capm.1", "0.995"], {"l": 1.0}),
    ("pair odd fingers", diff_pair, {"fingers": 3, "pattern": "ABBA"}, ["fingers = 3", "even"], {"fingers": 4, "pattern": "ABBA"}),
    ("pair fingers in two rows", diff_pair, {"fingers": 12}, ["fingers = 12", "multiple of 8"], {"fingers": 16}),
    ("pair w for the straps", diff_pair, {"w": 0.925}, ["0.925", "m2.2"], {"w": 0.93}),
    ("pair l", diff_pair, {"l": 0.145}, ["poly.1a", "0.145"], {"l": 0.15}),
    ("pair dummies", diff_pair, {"dummies": 0}, ["dummies = 0"], {"dummies": 1}),
    ("pair latch-up", diff_pair, {"kind": "nfet", "w": 28.28, "fingers": 48, "pattern": "ABBA"}, ["LU.2", "28.28"],
     {"kind": "nfet", "w": 28.275, "fingers": 48, "pattern": "ABBA"}),
    ("mirror ratio", cascode_mirror, {"ratio": 0}, ["ratio = 0"], {"ratio": 1}),
    ("mirror w", cascode_mirror, {"w": 0.415}, ["difftap.2", "0.415"], {"w": 0.42}),
    ("mirror l", cascode_mirror, {"l": 0.145}, ["poly.1a", "0.145"], {"l": 0.15}),
    ("mirror wc", cascode_mirror, {"wc": 0.415}, ["difftap.2", "0.415"], {"wc": 0.42}),
    ("mirror lc", cascode_mirror, {"lc": 0.145}, ["poly.1a", "0.145"], {"lc": 0.15}),
    ("mirror latch-up", cascode_mirror, {"w": 13.815, "wc": 13.815, "ratio": 16}, ["LU.2", "13.815"], {"w": 13.81, "wc": 13.81, "ratio": 16}),
    ("cap array ratio zero", cap_array, {"ratios": [1, 0]}, ["ratios[1]", "0", "least of 1"], {"ratios": [1, 1]}),
    ("cap array ratio negative", cap_array, {"ratios": [-1, 4]}, ["ratios[0]", "-1"], {"ratios": [1, 4]}),
    ("cap array ratio fraction", cap_array, {"ratios": [2.5, 1]}, ["ratios[0]", "2.5", "whole number"], {"ratios": [2, 1]}),
    ("cap array ratio text", cap_array, {"ratios": ["2", 1]}, ["ratios[0]", "'2'", "whole number"], {"ratios": [2, 1]}),
    ("cap array ratio true", cap_array, {"ratios": [1, True]}, ["ratios[1]", "True", "whole number"], {"ratios": [1, 1]}),
    ("cap array no ratios", cap_array, {"ratios": []}, ["ratios = []", "no group"], {"ratios": [1]}),
    ("cap array ratios not a list", cap_array, {"ratios": "14"}, ["ratios", "'14'"], {"ratios": [1, 4]}),
    ("cap array rings", cap_array, {"rings": 0}, ["rings = 0", "least of 1"], {"rings": 1}),
    ("cap array rings fraction", cap_array, {"rings": 1.5}, ["rings", "1.5"], {"rings": 2}),
    ("cap array rings true", cap_array, {"rings": True}, ["rings", "True"], {"rings": 1}),
    ("cap array w", cap_array, {"w": 0.995, "l": 1.0}, ["capm.1", "0.995"], {"w": 1.0, "l": 1.0}),
    ("cap array l", cap_array, {"w": 1.0, "l": 0.995}, ["capm.1", "0.995"], {"w": 1.0, "l": 1.0}),
    ("cap array w off grid", cap_array, {"w": 2.001}, ["w", "grid"], {"w": 2.0}),
]

NOT_NUMBERS = [
    (tgate, "wn", "1.0"),
    (tgate, "l", None),
    (tgate, "wp", math.nan),
    (tgate, "fingers", 1.5),
    (tgate, "fingers", True),
    (ptap_ring, "inner_w", "2"),
    (ptap_ring, "ring_w", math.inf),
    (nwell_ring, "rows", "1"),
    (isolated_nfet, "w", [1.0]),
    (mim_unit, "w", "10"),
    (diff_pair, "pattern", "ABAB"),
    (diff_pair, "fingers", 8.0),
    (diff_pair, "w", "6.25"),
    (cascode_mirror, "ratio", 2.5),
    (cascode_mirror, "ratio", True),
    (cascode_mirror, "lc", None),
]


@pytest.mark.parametrize("what, generator, past, words, inside", CASES, ids=[case[0] for case in CASES])
def test_limit_refused_and_just_inside_drawn(tmp_path, what, generator, past, words, inside):
    refused = tmp_path / "refused"
    with pytest.raises(ValueError) as error:
        generator(**past, out=refused)
    for word in words:
        assert word in str(error.value), f"{what}: '{word}' missing from: {error.value}"
    assert not refused.exists(), f"{what}: a refused call wrote files"

    drawn = tmp_path / "drawn"
    cell = generator(**inside, out=drawn)
    assert sorted(path.name for path in drawn.iterdir()) == sorted(f"{cell.name}.{suffix}" for suffix in ("gds", "spice", "sym"))


@pytest.mark.parametrize("generator, key, value", NOT_NUMBERS, ids=[f"{g.__name__}-{k}-{v!r}" for g, k, v in NOT_NUMBERS])
def test_not_a_number_refused(tmp_path, generator, key, value):
    with pytest.raises(ValueError, match=key):
        generator(**{key: value}, out=tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_off_grid_refused(tmp_path):
    with pytest.raises(ValueError, match="grid"):
        tgate(wn=1.001, out=tmp_path / "out")
    with pytest.raises(ValueError, match="fingers"):
        tgate(wn=1.005, fingers=2, out=tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_unknown_kind_refused():
    with pytest.raises(ValueError, match="nfet or pfet"):
        guarded("nmos", out=None)
    with pytest.raises(ValueError, match="exclude"):
        nwell_ring(filled=True, dnwell=True, out=None)
