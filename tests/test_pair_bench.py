import re
from pathlib import Path

import pytest

from borlap.analysis.pelgrom import pelgrom_offset, width_offset
from borlap.primitives.diff_pair import diff_pair
from ngspice_run import bench_deck, figures, run_ngspice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "pair_offset.sp"
REFERENCE = {"kind": "pfet", "w": 8.75, "l": 1.0, "fingers": 8}
CORNERS = {"tt": (1.8, 27), "ss": (1.62, 85), "ff": (1.98, -40)}
TAIL_UA = 20.0
FINGER = "msky130_fd_pr__pfet_01v8"


def bench_cell():
    return re.search(r"^xpair .* (\S+)$", BENCH.read_text(), re.MULTILINE).group(1)


def run(folder, spice=None, corner="tt", seed=None, probes=(), check=True):
    """The bench on a pair netlist (the reference cell unless spice is given), nominal or one mismatch sample."""
    if spice is None:
        spice = diff_pair(**REFERENCE, out=None).spice
    (folder / "pair.spice").write_text(spice)
    vdd, temp = CORNERS[corner]
    lines = bench_deck(BENCH, ["pair.spice"], vdd, corner if seed is None else f"{corner}_mm", temp)
    if seed is not None:
        lines.insert(1, f".option seed={seed}")
    if probes:
        at = lines.index("op") + 1
        lines[at:at] = [f'echo "{name} = $&{vector}"' for name, vector in probes]
    return run_ngspice(folder, lines, ["ngbehavior=hsa"], check=check)


def with_extra_finger(spice, side):
    """The netlist with one more finger on side A or B, a copy of that side's first finger."""
    match = re.search(rf"^X{side}_0 (.*)$", spice, re.MULTILINE)
    assert match, f"no X{side}_0 in the netlist"
    fingers = len(re.findall(rf"^X{side}_\d+ ", spice, re.MULTILINE))
    return spice.replace(match.group(0), f"{match.group(0)}\nX{side}_{fingers} {match.group(1)}", 1)


def widened(spice, instance, factor):
    """The netlist with one finger's width multiplied by factor."""
    pattern = re.compile(rf"^({instance} .* w=)(\S+)( .*)$", re.MULTILINE)
    match = pattern.search(spice)
    assert match, f"no {instance} in the netlist"
    width = float(match.group(2)) * factor
    return pattern.sub(lambda found: f"{found.group(1)}{width:g}{found.group(3)}", spice, count=1)


@pytest.fixture(scope="module")
def matched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_matched")
    probes = [("gm_a", f"@m.xpair.xa_0.{FINGER}[gm]"), ("id_a", f"@m.xpair.xa_0.{FINGER}[id]")]
    return figures(run(folder, probes=probes).stdout)


def test_bench_names_the_reference_cell():
    assert bench_cell() == diff_pair(**REFERENCE, out=None).name


# MATCHED PAIR

@pytest.mark.parametrize("corner", CORNERS)
def test_matched_pair_has_no_offset(tmp_path, corner):
    found = figures(run(tmp_path, corner=corner).stdout)
    assert abs(found["offset_mv"]) < 1e-3
    assert found["ida_ua"] == pytest.approx(TAIL_UA / 2, rel=1e-4)
    assert found["idb_ua"] == pytest.approx(TAIL_UA / 2, rel=1e-4)
    assert found["tail_ua"] == pytest.approx(TAIL_UA, rel=1e-4)
    assert 1.0 < found["vs"] < CORNERS[corner][0] - 0.1, "the tail source needs headroom"


def test_fingers_run_in_moderate_inversion(matched):
    gm_over_id = matched["gm_a"] / abs(matched["id_a"])
    assert 10 < gm_over_id < 25


# PLANTED IMBALANCE

@pytest.mark.parametrize("side", ["A", "B"])
def test_extra_finger_moves_offset_by_the_hand_amount(tmp_path, matched, side):
    found = figures(run(tmp_path, with_extra_finger(diff_pair(**REFERENCE, out=None).spice, side)).stdout)
    fingers = REFERENCE["fingers"]
    width_a, width_b = (fingers + 1, fingers) if side == "A" else (fingers, fingers + 1)
    expected = 1000 * width_offset("pfet", width_a, width_b, matched["gm_a"] / abs(matched["id_a"]))
    assert found["offset_mv"] == pytest.approx(expected, rel=0.1), f"{found['offset_mv']:.3f} mV against {expected:.3f} mV by hand"
    assert found["ida_ua"] == pytest.approx(found["idb_ua"], rel=1e-4)


@pytest.mark.xfail(strict=True, reason="a 17.5 um finger has its own binned threshold, which width_offset leaves "
                   "out; the bench reads 6.24 mV against 7.00 mV by hand, 11% low")
@pytest.mark.parametrize("instance", ["XA_0", "XB_0"])
def test_doubled_finger_moves_offset_by_the_hand_amount(tmp_path, matched, instance):
    found = figures(run(tmp_path, widened(diff_pair(**REFERENCE, out=None).spice, instance, 2.0)).stdout)
    total = REFERENCE["w"] * REFERENCE["fingers"]
    wider = total + REFERENCE["w"]
    width_a, width_b = (wider, total) if instance == "XA_0" else (total, wider)
    expected = 1000 * width_offset("pfet", width_a, width_b, matched["gm_a"] / abs(matched["id_a"]))
    assert found["offset_mv"] == pytest.approx(expected, rel=0.1), f"{found['offset_mv']:.3f} mV against {expected:.3f} mV by hand"


# MISMATCH

def test_mismatch_sample_is_repeatable_and_plausible(tmp_path):
    (tmp_path / "first").mkdir()
    (tmp_path / "second").mkdir()
    first = figures(run(tmp_path / "first", seed=3).stdout)
    second = figures(run(tmp_path / "second", seed=3).stdout)
    assert first["offset_mv"] == second["offset_mv"]
    sigma = 1000 * pelgrom_offset(REFERENCE["kind"], REFERENCE["w"], REFERENCE["l"], REFERENCE["fingers"])
    assert 0 < abs(first["offset_mv"]) < 5 * sigma
    assert first["ida_ua"] == pytest.approx(first["idb_ua"], rel=1e-4)


# FAILURES

def test_missing_cell_fails_with_no_figure(tmp_path):
    other = diff_pair(kind="pfet", w=6.25, l=1.0, fingers=8, out=None)
    assert other.name != bench_cell()
    done = run(tmp_path, other.spice, check=False)
    assert done.returncode != 0
    assert "unknown subckt" in done.stdout + done.stderr
    assert not figures(done.stdout)
