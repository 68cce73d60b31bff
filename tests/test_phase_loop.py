import math
import tomllib
from pathlib import Path

import pytest
from scipy.optimize import brentq

from borlap.analysis import phase_loop
from borlap.analysis.loop_gain import BenchError
from borlap.analysis.wrdata import RecordError
from ngspice_run import kit_library, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "phase_loop_standin.spice"
GAIN, P1, CI = 3000.0, 20e3, 1.4e-12
GATE = 0.1e-12  # the stand-in's gate capacitance, on the summing node once the loop is closed


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "mod.toml").read_text())["spec"]
    return next(spec["min"] for spec in rows if spec["name"] == row)


def amplifier(frequency, p2, gain=GAIN):
    return gain / ((1 + 1j * frequency / P1) * (1 + 1j * frequency / p2))


def by_hand(p2, cp, gain=GAIN):
    """Phase margin and the OTA's unity-gain frequency of the stand-in's two-pole loop."""
    beta = CI / (CI + cp + GATE)
    crossing = brentq(lambda f: beta * abs(amplifier(f, p2, gain)) - 1, 1e3, 1e10)
    margin = 180 - math.degrees(math.atan(crossing / P1) + math.atan(crossing / p2))
    ugbw = brentq(lambda f: abs(amplifier(f, p2, gain)) - 1, 1e3, 1e10)
    return margin, ugbw


def p2_for(margin, cp):
    return brentq(lambda p2: by_hand(p2, cp)[0] - margin, 1e6, 1e11)


def run(folder, p2=(100e6, 100e6), cp=(0.3e-12, 0.3e-12), gain=GAIN, vdd=1.8):
    header = folder / "header.spice"
    header.write_text(f".lib {kit_library()} tt\n.temp 27\n.param vdd={vdd}\n"
                      f".param ota_gain={gain:.12g} ota_p1={P1:g} int1_p2={p2[0]:g} int2_p2={p2[1]:g} "
                      f"int1_cp={cp[0]:g} int2_cp={cp[1]:g}\n")
    lines = phase_loop.deck(header, STANDIN, vdd)
    run_ngspice(folder, lines)
    return phase_loop.figures(folder)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return run(tmp_path_factory.mktemp("phase_loop"))


# PROBE AGAINST THE HAND VALUE

def test_margin_and_bandwidth_match_the_two_pole_loop(typical):
    margin, ugbw = by_hand(100e6, 0.3e-12)
    for phase in phase_loop.PHASES:
        for name in phase_loop.INTEGRATORS:
            assert typical[f"pm_{phase}_{name}_deg"] == pytest.approx(margin, abs=0.05)
            assert typical[f"ugbw_{phase}_{name}_mhz"] == pytest.approx(ugbw / 1e6, rel=2e-3)
            assert typical[f"gain_{phase}_{name}_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)


def test_a_larger_summing_node_capacitance_gives_more_margin(tmp_path):
    found = run(tmp_path, cp=(1.0e-12, 1.0e-12))
    assert found["pm_phi1_int1_deg"] == pytest.approx(by_hand(100e6, 1.0e-12)[0], abs=0.05)
    assert found["pm_phi1_int1_deg"] > by_hand(100e6, 0.3e-12)[0] + 5


# LIMITS: a margin just either side of 55 degrees and a bandwidth just either side of 50 MHz

@pytest.mark.parametrize("margin", [54.8, 55.2])
def test_margin_either_side_of_the_limit(tmp_path, margin):
    p2 = p2_for(margin, 0.3e-12)
    found = run(tmp_path, p2=(p2, 200e6))
    assert found["pm_phi2_deg"] == pytest.approx(margin, abs=0.05)
    assert (found["pm_phi2_deg"] >= limit("ota_pm_phi2")) == (margin > 55)
    assert (found["pm_phi1_deg"] >= limit("ota_pm_phi1")) == (margin > 55)


@pytest.mark.parametrize("ugbw", [49.8, 50.2])
def test_bandwidth_either_side_of_the_limit(tmp_path, ugbw):
    gain = brentq(lambda value: by_hand(100e6, 0.3e-12, value)[1] / 1e6 - ugbw, 100, 1e5)
    found = run(tmp_path, gain=gain)
    assert found["ugbw_phi1_mhz"] == pytest.approx(ugbw, abs=0.05)
    assert (found["ugbw_phi1_mhz"] >= limit("ota_ugbw_phi1")) == (ugbw > 50)
    assert (found["ugbw_phi2_mhz"] >= limit("ota_ugbw_phi2")) == (ugbw > 50)


# WORST OF THE TWO INTEGRATORS, either way round

@pytest.mark.parametrize("p2", [(60e6, 200e6), (200e6, 60e6)])
def test_the_phase_figure_is_the_worse_integrator(tmp_path, p2):
    found = run(tmp_path, p2=p2)
    for phase in phase_loop.PHASES:
        margins = [found[f"pm_{phase}_{name}_deg"] for name in phase_loop.INTEGRATORS]
        assert margins[0] != pytest.approx(margins[1], abs=1)
        assert found[f"pm_{phase}_deg"] == min(margins)
        bandwidths = [found[f"ugbw_{phase}_{name}_mhz"] for name in phase_loop.INTEGRATORS]
        assert found[f"ugbw_{phase}_mhz"] == min(bandwidths)
    worse = 0 if p2[0] < p2[1] else 1
    assert found["pm_phi1_deg"] == pytest.approx(by_hand(min(p2), 0.3e-12)[0], abs=0.05)
    assert found["pm_phi1_deg"] == found[f"pm_phi1_{phase_loop.INTEGRATORS[worse]}_deg"]


# THE SPLIT OF THE PAIR'S GATES

CELL = """* a small int1
.subckt int1 VDDA VSSA VSUB INP INN VCMO IBIAS PHI1 PHI1B PHI1E PHI1DB PHI2 PHI2B PHI2E D1 D1B D0 D0B OUTP OUTN
X1 xota_s vgp xota_x1a VDDA sky130_fd_pr__pfet_01v8 w=8.75 l=1
X2 xota_x1b vgn xota_s VDDA sky130_fd_pr__pfet_01v8 w=8.75 l=1
X3 rp PHI2E vgn VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15
X4 rn PHI2E vgp VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 vgn OUTP sky130_fd_pr__cap_mim_m3_1 l=13.065 w=13.065
C1 vcmi 0 1f
C2 cmfb vbcm 1f
C3 xsp_ct xsn_ct 1f
.ends int1
"""


def test_the_split_moves_only_the_pair_gates():
    text = phase_loop.held(CELL, "int1")
    lines = text.splitlines()
    assert lines[0] == ".subckt int1_held " + " ".join(phase_loop.PORTS + phase_loop.INNER["int1"])
    assert "X1 xota_s vgp_gate xota_x1a VDDA sky130_fd_pr__pfet_01v8 w=8.75 l=1" in lines
    assert "X2 xota_x1b vgn_gate xota_s VDDA sky130_fd_pr__pfet_01v8 w=8.75 l=1" in lines
    assert "X3 rp PHI2E vgn VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15" in lines
    assert "X5 vgn OUTP sky130_fd_pr__cap_mim_m3_1 l=13.065 w=13.065" in lines
    assert lines[-1] == ".ends int1_held"


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("X2 xota_x1b vgn", "X2 xota_x1b vgq"), "not one pair"),
    (lambda text: text.replace("C2 cmfb vbcm", "C2 cmfq vbcm"), "no net cmfb"),
    (lambda text: text.replace("C1 vcmi 0 1f", "C1 vcmi 0 1f\nC9 vgp_gate 0 1f"), "already has a net vgp_gate"),
    (lambda text: text.replace(" D0B OUTP OUTN", " D0B OUTN OUTP"), "not those of an integrator"),
    (lambda text: text.replace(".subckt int1 ", ".subckt int9 "), "no subcircuit int1"),
])
def test_a_cell_that_is_not_an_integrator_fails(change, says):
    with pytest.raises(phase_loop.CellError, match=says):
        phase_loop.held(change(CELL), "int1")


def test_the_extracted_form_with_continuation_lines_is_read():
    text = CELL.replace("X1 xota_s vgp xota_x1a VDDA sky130_fd_pr__pfet_01v8 w=8.75 l=1",
                        "X1 xota_s vgp xota_x1a VDDA sky130_fd_pr__pfet_01v8\n+ w=8.75 l=1")
    assert "X1 xota_s vgp_gate xota_x1a VDDA sky130_fd_pr__pfet_01v8 w=8.75 l=1" in phase_loop.held(text, "int1")


# MISSING AND GARBLED RECORDS

def test_a_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        phase_loop.figures(tmp_path)


def test_a_garbled_record_fails(tmp_path):
    run(tmp_path)
    record = tmp_path / "phi2_int2_i.txt"
    record.write_text(record.read_text().replace("e", "x", 40))
    with pytest.raises((RecordError, BenchError, ValueError)):
        phase_loop.figures(tmp_path)


def test_the_command_fails_without_its_inputs(tmp_path, capsys):
    assert phase_loop.main(["--folder", str(tmp_path), "--vdd", "1.8"]) == 2
    assert phase_loop.main(["--folder", str(tmp_path), "--vdd", "1.8", "--header", str(tmp_path / "none"),
                            "--netlist", str(tmp_path / "none")]) == 1
    assert "pm_phi1_deg" not in capsys.readouterr().out


def test_the_command_fails_when_ngspice_does(tmp_path, capsys):
    # Two integrators that pass the split, and no refs or comparator for the deck to place
    (tmp_path / "header.spice").write_text(f".lib {kit_library()} tt\n.param vdd=1.8\n")
    second = CELL.replace("int1", "int2").replace("C3 xsp_ct", "C4 dp dn 1f\nC3 xsp_ct")
    (tmp_path / "cells.spice").write_text(CELL + second)
    assert phase_loop.main(["--folder", str(tmp_path), "--vdd", "1.8", "--header", str(tmp_path / "header.spice"),
                            "--netlist", str(tmp_path / "cells.spice")]) == 1
    assert "pm_phi1_deg" not in capsys.readouterr().out
