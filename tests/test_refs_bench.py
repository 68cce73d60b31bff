import tomllib
from pathlib import Path

import pytest

from borlap.analysis.ngspice import SimulationError
from ngspice_run import bench_deck, figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "refs.sp"
STANDIN = ROOT / "tests" / "cases" / "refs_standin.spice"
VDD = 1.8
DESIGN = 3.75  # uA, each OTA's bias


def row(name):
    rows = tomllib.loads((ROOT / "signoff" / "mod.toml").read_text())["spec"]
    return next(spec for spec in rows if spec["name"] == name)


def read(folder, off=0.0, track=0.5, vpin=0.7, i1=DESIGN, i2=DESIGN, c1=0.3, c2=0.3, idiv=2.0, cell=STANDIN):
    deck = bench_deck(BENCH, [cell], VDD)
    deck.insert(2, f".param ref_off={off}m ref_track={track} ref_vpin={vpin} ref_i1={i1}u ref_i2={i2}u "
                   f"ref_c1={c1} ref_c2={c2} ref_idiv={idiv}u")
    return figures(run_ngspice(folder, deck).stdout)


@pytest.mark.parametrize("off", [9.9, 10.1, -9.9, -10.1])
def test_vcm_error_either_side_of_the_limit(tmp_path, off):
    found = read(tmp_path, off=off)
    assert found["vcm_err_mv"] == pytest.approx(off, abs=0.01)
    limits = row("vcm_err")
    assert (limits["min"] <= found["vcm_err_mv"] <= limits["max"]) == (abs(off) < 10)


@pytest.mark.parametrize("vpin", [0.89, 0.91])
def test_pin_voltage_either_side_of_the_limit(tmp_path, vpin):
    found = read(tmp_path, vpin=vpin)
    assert found["vibias_v"] == pytest.approx(vpin, abs=1e-3)
    assert (found["vibias_v"] <= row("vibias")["max"]) == (vpin < 0.9)


@pytest.mark.parametrize("i1, i2", [(3.93, 3.75), (3.75, 3.56), (3.57, 3.94)])
def test_each_output_current_against_its_design_value(tmp_path, i1, i2):
    found = read(tmp_path, i1=i1, i2=i2)
    for name, current in (("ib1", i1), ("ib2", i2)):
        error = 100 * (current / DESIGN - 1)
        assert found[f"{name}_ua"] == pytest.approx(current, rel=1e-3)
        assert found[f"{name}_err_pct"] == pytest.approx(error, abs=0.05)
        limits = row(f"{name}_err")
        assert (limits["min"] <= found[f"{name}_err_pct"] <= limits["max"]) == (abs(error) < 5)


@pytest.mark.parametrize("c1, c2", [(0.25, 0.35), (0.35, 0.25)])
def test_compliance_is_the_worse_output_either_way(tmp_path, c1, c2):
    found = read(tmp_path, c1=c1, c2=c2)
    assert found["compliance1_v"] == pytest.approx(0.99 * c1, abs=0.006)
    assert found["compliance2_v"] == pytest.approx(0.99 * c2, abs=0.006)
    assert found["compliance_v"] == max(found["compliance1_v"], found["compliance2_v"])
    assert found["headroom_v"] == pytest.approx(found["out_v"] - found["compliance_v"], abs=1e-4)


def test_tracking_and_divider_current_by_hand(tmp_path):
    found = read(tmp_path, track=0.47, idiv=1.3)
    assert found["vcm_track"] == pytest.approx(0.47, abs=1e-4)
    assert found["vcm_kohm"] == pytest.approx(10, rel=1e-3)
    assert found["divider_ua"] == pytest.approx(1.3, rel=1e-3)
    assert found["in_ua"] == pytest.approx(10, rel=1e-3)


def test_a_dead_output_leaves_no_compliance(tmp_path):
    cell = tmp_path / "dead.spice"
    cell.write_text("".join(line for line in STANDIN.read_text().splitlines(True) if not line.startswith("bo2")))
    with pytest.raises(SimulationError, match="compliance"):
        read(tmp_path, cell=cell)
