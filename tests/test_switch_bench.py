import math
import tomllib
from pathlib import Path

import pytest

from borlap.analysis.ngspice import SimulationError
from ngspice_run import bench_deck, figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bootstrap_switch.sp"
STANDIN = ROOT / "tests" / "cases" / "switch_standin.spice"
VDD = 1.8
LOAD = 0.35e-12
STEP = 0.45 + VDD / 2  # VSSA to VCM + 0.45 V, and VDDA to VCM - 0.45 V
CONDUCTS = (96.10625 - 49.928125) * 1e-9  # from PHI through VDD/2 to the reading


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "mod.toml").read_text())["spec"]
    return next(spec["max"] for spec in rows if spec["name"] == row)


def read(folder, r0=10e3, slope=0.0, main=0.5, boost=0.5, cell=STANDIN):
    deck = bench_deck(BENCH, [cell], VDD)
    deck.insert(2, f".param sw_r0={r0:g} sw_slope={slope:g} sw_main={main:g} sw_boost={boost:g}")
    return figures(run_ngspice(folder, deck).stdout)


def settled_uv(ohms):
    return 1e6 * STEP * math.exp(-CONDUCTS / (ohms * LOAD))


# SETTLED ERROR

@pytest.mark.parametrize("r0", [13.0e3, 14.5e3])
def test_error_is_the_hand_exponential_either_side_of_the_limit(tmp_path, r0):
    found = read(tmp_path, r0=r0)
    assert found["error_uv"] == pytest.approx(settled_uv(r0), rel=0.05)
    assert (found["error_uv"] > limit("switch_error")) == (r0 > 14e3)


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_error_is_the_worst_case_whichever_end_is_slower(tmp_path, slope):
    found = read(tmp_path, r0=13.5e3, slope=slope)
    assert found["error_uv"] == pytest.approx(settled_uv(13.5e3 * 1.1), rel=0.05)
    assert found["error_uv"] > 3 * settled_uv(13.5e3 * 0.9)


# ON-RESISTANCE

@pytest.mark.parametrize("slope", [0.2, -0.2])
def test_resistance_at_each_input_and_the_worst(tmp_path, slope):
    found = read(tmp_path, r0=2e3, slope=slope)
    assert found["ron_low_ohm"] == pytest.approx(2e3 * (1 - slope), rel=0.01)
    assert found["ron_mid_ohm"] == pytest.approx(2e3, rel=0.01)
    assert found["ron_high_ohm"] == pytest.approx(2e3 * (1 + slope), rel=0.01)
    assert found["ron_ohm"] == max(found["ron_low_ohm"], found["ron_high_ohm"])


# DEVICE VOLTAGES

@pytest.mark.parametrize("gate, passes", [(1.97, True), (1.99, False)])
def test_main_switch_gate_either_side_of_the_limit(tmp_path, gate, passes):
    found = read(tmp_path, main=gate / VDD, boost=1.0 / VDD)
    assert found["main_gs_v"] == pytest.approx(gate, abs=2e-3)
    assert found["boost_gs_v"] == pytest.approx(1.0, abs=2e-3)
    assert found["stress_v"] == found["main_gs_v"]
    assert (found["stress_v"] <= limit("switch_stress")) == passes


def test_boosted_pfet_when_it_is_the_worst(tmp_path):
    found = read(tmp_path, main=1.0 / VDD, boost=1.99 / VDD)
    assert found["boost_gs_v"] == pytest.approx(1.99, abs=2e-3)
    assert found["boost_gd_v"] == pytest.approx(1.99, abs=2e-3)
    assert found["stress_v"] == found["boost_gs_v"] > limit("switch_stress")


# BROKEN INPUTS

def test_missing_boosted_node_leaves_no_worst(tmp_path):
    cell = tmp_path / "no_pg.spice"
    cell.write_text("".join(line for line in STANDIN.read_text().splitlines(True) if not line.startswith("bpg")))
    with pytest.raises(SimulationError, match="boost_gs_v, boost_gd_v, stress_v"):
        read(tmp_path, cell=cell)


def test_missing_cell_fails_with_no_figure(tmp_path):
    deck = bench_deck(BENCH, [], VDD)
    done = run_ngspice(tmp_path, deck, check=False)
    assert "unknown subckt" in done.stdout + done.stderr
    assert not figures(done.stdout)
