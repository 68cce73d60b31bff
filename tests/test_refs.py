import re
from pathlib import Path

import klayout.db as db
import pytest

from borlap.analysis.switch_ron import estimate
from borlap.blocks import refs
from borlap.tech import sky130 as tech
from ngspice_run import bench_deck, figures, run_ngspice, xschem_netlist

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "refs.sp"
VDD = 1.8


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The layout, and the schematic netlisted by xschem as the Makefile does."""
    folder = tmp_path_factory.mktemp("refs")
    refs.refs(out=folder)
    xschem_netlist(folder, "refs")
    return folder


@pytest.fixture(scope="module")
def layout(built):
    found = db.Layout()
    found.read(str(built / "refs.gds"))
    return found


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


# LAYOUT

def test_every_port_labelled_on_metal_in_the_top_cell(layout):
    assert [cell.name for cell in layout.top_cells()] == ["refs"]
    texts = db.Texts(layout.top_cell().shapes(layout.layer(*tech.LAYERS["met2_label"])))
    assert sorted(text.string for text in texts.each()) == sorted(refs.PORTS)


def test_layout_repeats_byte_for_byte(built, tmp_path):
    refs.refs(out=tmp_path)
    assert (tmp_path / "refs.gds").read_bytes() == (built / "refs.gds").read_bytes()


def test_one_deep_n_well_under_every_transistor(layout):
    wells = region(layout, "dnwell")
    assert wells.count() == 1
    channels = region(layout, "diff") & region(layout, "poly")
    assert channels.count() > 0
    assert (channels - wells).is_empty()


def test_the_upper_nfet_sits_in_a_pocket_fenced_by_n_well(layout):
    """The pocket's n-well ring is a closed ring whose hole holds the upper nfet's channel and the pocket's p-tap ring,
    and no other channel: the hole is a p-well of its own inside the deep n-well."""
    nwell = region(layout, "nwell")
    holes = [db.Region(hole) for polygon in nwell.each() for hole in
             (db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes()))]
    channels = region(layout, "diff") & region(layout, "poly")
    nfets = channels - nwell
    outer = max(holes, key=lambda hole: hole.area())
    pockets = [hole for hole in holes if hole is not outer]
    assert len(pockets) == 1
    inside = nfets & pockets[0]
    assert inside.count() == 1
    box = inside.bbox()
    lengths = sorted((box.width() * tech.DBU, box.height() * tech.DBU))
    assert lengths == pytest.approx(sorted((refs.UPPER.w, refs.UPPER.l)))


def test_decoupling_is_at_least_one_picofarad():
    plate = refs.DECOUPLING**2 * 2.0e-15 + 4 * refs.DECOUPLING * 0.19e-15  # cap_mim_m3_1, area and perimeter
    assert 2 * plate >= 1e-12


# SCHEMATIC

def test_schematic_draws_the_generator_s_devices(built):
    netlist = (built / "refs.spice").read_text()
    assert re.search(rf"^\.subckt refs {' '.join(refs.PORTS)}$", netlist, re.M)
    bodies = {"MU": "VCM"}
    for device in refs.NMOS + refs.PMOS + [refs.UPPER]:
        body = bodies.get(device.name, "VSSA" if device.kind == "nfet" else "VDDA")
        line = re.search(rf"^X{device.name} (\S+) (\S+) (\S+) {body} sky130_fd_pr__{device.kind}_01v8 L=(\S+) W=(\S+) nf=1 m=(\d+)$",
                         netlist, re.M)
        assert line, device.name
        assert line.groups() == (device.drain, device.gate, device.source, f"{device.l:g}", f"{device.w:g}", str(device.fingers))
    assert len(re.findall(r"^X\S+ .* sky130_fd_pr__[np]fet_01v8 ", netlist, re.M)) == len(refs.NMOS + refs.PMOS) + 1 == 12
    plates = re.findall(r"^XCD[HL] VCM (VDDA|VSSA) sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+) m=1$", netlist, re.M)
    assert sorted(plates) == [("VDDA", "17", "17"), ("VSSA", "17", "17")]


# HAND CHECKS on the schematic at tt

@pytest.fixture(scope="module")
def typical(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("refs_tt")
    return figures(run_ngspice(folder, bench_deck(BENCH, [built / "refs.spice"], VDD)).stdout)


def test_divider_current_within_1p5_of_the_square_law(typical):
    """Each divider nfet has VDDA/2 across it as Vgs: I = u0 Cox / 2 Weff / Leff (VDDA/2 - Vth)^2, with Vth and u0
    from the kit's card for 1 x 8 um at tt."""
    found = estimate("nfet", refs.DIVIDER["w"], refs.DIVIDER["l"], VDD / 2, "tt")
    hand = 0.5 * found.u0 * found.cox * found.w_eff / found.l_eff * (VDD / 2 - found.vth) ** 2 * 1e6
    ratio = hand / typical["divider_ua"]
    assert 1 / 1.5 <= ratio <= 1.5, f"{typical['divider_ua']:.2f} uA against {hand:.2f} uA by hand"


def test_tracking_within_1_percent_of_one_half(typical):
    assert typical["vcm_track"] == pytest.approx(0.5, rel=0.01)
