import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from borlap.analysis.switch_ron import estimate, read_device, square_law_ron
from borlap.blocks import bootstrap_switch as switch
from borlap.tech import sky130 as tech
from ngspice_run import bench_deck, figures, run_ngspice, xschem_netlist

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
FACTOR = 1.5


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The switch's layout and island views, and its schematic netlisted by xschem as the Makefile does."""
    folder = tmp_path_factory.mktemp("switch")
    switch.bootstrap_switch(out=folder)
    xschem_netlist(folder, "bootstrap_switch")
    return folder


def layout_of(folder):
    layout = db.Layout()
    layout.read(str(folder / "bootstrap_switch.gds"))
    return layout


# LAYOUT

def test_every_port_labelled_on_metal_in_the_top_cell(built):
    layout = layout_of(built)
    assert [cell.name for cell in layout.top_cells()] == ["bootstrap_switch"]
    texts = db.Texts(layout.top_cell().shapes(layout.layer(*tech.LAYERS["met2_label"])))
    assert sorted(text.string for text in texts.each()) == sorted(switch.PORTS)


def test_layout_repeats_byte_for_byte(built, tmp_path):
    switch.bootstrap_switch(out=tmp_path)
    assert (tmp_path / "bootstrap_switch.gds").read_bytes() == (built / "bootstrap_switch.gds").read_bytes()


def test_deep_nwells_apart_and_inside_the_boundary(built):
    layout = layout_of(built)
    top = layout.top_cell()
    wells = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["dnwell"]))).merged().each()]
    assert len(wells) == 2
    first, second = wells
    gap = max(second.left - first.right, first.left - second.right, second.bottom - first.top, first.bottom - second.top)
    assert gap >= tech.nm("dnwell.3")
    boundary = top.bbox(layout.layer(*tech.LAYERS["prbndry"]))
    assert top.bbox() == boundary
    for well in wells:
        assert boundary.contains(db.Point(well.left - switch.MARGIN, well.bottom - switch.MARGIN))
        assert boundary.contains(db.Point(well.right + switch.MARGIN, well.top + switch.MARGIN))


# SCHEMATIC

def test_schematic_ports_and_sizes_are_the_generator_s(built):
    netlist = (built / "bootstrap_switch.spice").read_text()
    assert re.search(rf"^\.subckt bootstrap_switch {' '.join(switch.PORTS)}$", netlist, re.M)
    for device in switch.NMOS:
        line = re.search(rf"^X{device.name} (\S+) (\S+) (\S+) VSSA sky130_fd_pr__nfet_01v8 L=(\S+) W=(\S+) nf=1 m=(\d+)$", netlist, re.M)
        assert line, device.name
        assert line.groups() == (device.drain, device.gate, device.source, f"{device.l:g}", f"{device.w:g}", str(device.fingers))
    island = re.search(r"^XI (.*) (island_\S+)$", netlist, re.M)
    assert island.group(1).split() == list(switch.ISLAND_NETS.values())
    transistors = re.findall(r"^X\S+ .* sky130_fd_pr__[np]fet_01v8 ", netlist, re.M)
    assert len(transistors) == 10


# ON-RESISTANCE AGAINST THE BOOSTED GATE DRIVE

def test_mid_input_resistance_within_factor_of_square_law(built, tmp_path):
    deck = bench_deck(ROOT / "benches" / "bootstrap_switch.sp", [built / "bootstrap_switch.spice"], VDD)
    found = figures(run_ngspice(tmp_path, deck).stdout)
    main = switch.NMOS[0]
    hand = square_law_ron("nfet", main.w, main.l, found["drive_mid_v"], vsb=VDD / 2) / main.fingers
    assert 1 / FACTOR <= found["ron_mid_ohm"] / hand <= FACTOR, f"{found['ron_mid_ohm']:.0f} ohm against {hand:.0f} ohm by hand"


def test_body_effect_is_the_card_s_k1_and_k2_term():
    device = read_device("nfet", 6.0, 0.15)
    plain, raised = estimate("nfet", 6.0, 0.15, 1.5), estimate("nfet", 6.0, 0.15, 1.5, vsb=0.9)
    phis = 0.4 + 0.025852 * math.log(device.value("ndep") / 1.45e10) + device.value("phin")
    rise = device.value("k1") * (math.sqrt(phis + 0.9) - math.sqrt(phis)) + device.value("k2") * 0.9
    assert raised.vth - plain.vth == pytest.approx(rise, rel=1e-6)
    assert 0.1 < rise < 0.4
    assert raised.ohms > plain.ohms


def test_negative_body_bias_is_refused():
    with pytest.raises(ValueError, match="vsb"):
        estimate("nfet", 6.0, 0.15, 1.5, vsb=-0.1)
