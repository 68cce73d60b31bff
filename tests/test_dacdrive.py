import re
from pathlib import Path

import klayout.db as db
import pytest

from borlap.blocks import dacdrive
from borlap.primitives.tgate import tgate
from borlap.tech import sky130 as tech
from ngspice_run import bench_deck, figures, run_ngspice, xschem_netlist

ROOT = Path(__file__).resolve().parents[1]
TRUTH = ROOT / "tests" / "cases" / "dacdrive_truth.sp"
VDD = 1.8


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The drive's layout, and its schematic netlisted by xschem as the Makefile does."""
    folder = tmp_path_factory.mktemp("dacdrive")
    dacdrive.dacdrive(out=folder)
    xschem_netlist(folder, "dacdrive")
    return folder


# LAYOUT AND SCHEMATIC

def test_every_port_labelled_on_metal_in_the_top_cell(built):
    layout = db.Layout()
    layout.read(str(built / "dacdrive.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["dacdrive"]
    texts = db.Texts(layout.top_cell().shapes(layout.layer(*tech.LAYERS["met2_label"])))
    assert sorted(text.string for text in texts.each()) == sorted(dacdrive.PORTS)


def test_layout_repeats_byte_for_byte(built, tmp_path):
    dacdrive.dacdrive(out=tmp_path)
    assert (tmp_path / "dacdrive.gds").read_bytes() == (built / "dacdrive.gds").read_bytes()


def test_schematic_draws_the_generator_s_devices(built):
    netlist = (built / "dacdrive.spice").read_text()
    assert re.search(rf"^\.subckt dacdrive {' '.join(dacdrive.PORTS)}$", netlist, re.M)
    for device in dacdrive.NMOS + dacdrive.PMOS:
        body = "VSSA" if device.kind == "nfet" else "VDDA"
        line = re.search(rf"^X{device.name} (\S+) (\S+) (\S+) {body} sky130_fd_pr__{device.kind}_01v8 L=(\S+) W=(\S+) nf=1 m=1$", netlist, re.M)
        assert line, device.name
        assert line.groups() == (device.drain, device.gate, device.source, f"{device.l:g}", f"{device.w:g}")
    assert len(re.findall(r"^X\S+ .* sky130_fd_pr__[np]fet_01v8 ", netlist, re.M)) == len(dacdrive.NMOS + dacdrive.PMOS) == 12


def test_the_dac_gate_is_the_one_tgate_ron_signs_off(tmp_path):
    gate = tgate(**dacdrive.DAC_GATE, out=tmp_path)
    assert gate.name == "tgate_wn1p0_wp3p0_l0p15"
    assert f" {gate.name}\n" in (ROOT / "benches" / "tgate_ron.sp").read_text()


# LOGIC: a gate is enabled only in phi2 (its complement low) and only for its own bit

@pytest.mark.parametrize("phi2b, bit", [(0.0, VDD), (0.0, 0.0), (VDD, VDD), (VDD, 0.0)])
def test_truth_table_on_the_schematic(built, tmp_path, phi2b, bit):
    deck = bench_deck(TRUTH, [built / "dacdrive.spice"], VDD)
    deck.insert(2, f".param phi2b={phi2b} bit={bit}")
    found = figures(run_ngspice(tmp_path, deck).stdout)
    one = phi2b == 0.0 and bit == VDD
    zero = phi2b == 0.0 and bit == 0.0
    for enable, on in (("d1", one), ("d0", zero)):
        assert found[enable] == pytest.approx(VDD if on else 0.0, abs=0.01)
        assert found[f"{enable}b"] == pytest.approx(0.0 if on else VDD, abs=0.01)
