import math
import re
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from borlap.blocks import ota, route
from borlap.blocks.place import Pin
from borlap.tech import sky130 as tech
from ngspice_run import bench_deck, figures, run_ngspice, xschem_netlist

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The OTA's layout and primitive views, and its schematic netlisted by xschem as the Makefile does."""
    folder = tmp_path_factory.mktemp("mod")
    ota.ota(out=folder)
    xschem_netlist(folder, "ota")
    return folder


def test_every_port_labelled_on_metal_in_the_top_cell(built):
    layout = db.Layout()
    layout.read(str(built / "ota.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["ota"]
    texts = db.Texts(layout.top_cell().shapes(layout.layer(*tech.LAYERS["met2_label"])))
    assert sorted(text.string for text in texts.each()) == sorted(ota.PORTS)


def test_layout_repeats_byte_for_byte(built, tmp_path):
    ota.ota(out=tmp_path)
    assert (tmp_path / "ota.gds").read_bytes() == (built / "ota.gds").read_bytes()


def test_schematic_ports_in_the_cell_order(built):
    netlist = (built / "ota.spice").read_text()
    assert re.search(rf"^\.subckt ota {' '.join(ota.PORTS)}$", netlist, re.M)


def test_schematic_and_layout_draw_the_same_sizes(built):
    """The single devices and Miller capacitors of the schematic carry the sizes the generator draws."""
    netlist = (built / "ota.spice").read_text()
    for device in ota.PMOS + ota.NMOS:
        line = re.search(rf"^X{device.name} (\S+) (\S+) (\S+) \S+ {tech.DEVICES[device.kind]} L=(\S+) W=(\S+) nf=1 m=(\d+)$", netlist, re.M)
        assert line, device.name
        drain, gate, source, l, w, m = line.groups()
        assert (drain, gate, source) == (device.drain, device.gate, device.source)
        assert (float(l), float(w), int(m)) == (device.l, device.w, device.fingers)
    assert len(re.findall(rf"cap_mim_m3_1 W={ota.MILLER:g} L={ota.MILLER:g} ", netlist)) == 2


def miller_capacitance(folder, side):
    folder.mkdir()
    deck = ["* one Miller capacitor at 1 MHz", bench_deck(ROOT / "benches" / "ota.sp", [])[1],
            f"xc top 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}", "v1 top 0 dc 0 ac 1",
            ".control", "ac lin 1 1meg 1meg", "let c = abs(i(v1)) / (2 * pi * 1e6)", 'echo "c = $&c"', ".endc", ".end"]
    return figures(run_ngspice(folder, deck).stdout)["c"]


def test_gain_bandwidth_against_gm1_over_cc(built, tmp_path):
    """The open-loop gain times frequency at 10 MHz on the schematic at tt, where the Miller capacitor alone sets the
    gain, against gm1 / (2 pi Cc) by hand, with gm1 the sum of the eight input fingers' gm at the bench's operating
    point. The nulling zero and the second pole lie near 70 and 110 MHz, so the unity-gain frequency itself sits
    above the hand value."""
    lines = bench_deck(ROOT / "benches" / "ota.sp", [built / "ota.spice"])
    fingers = [f"@m.xota.xin.xa_{finger}.msky130_fd_pr__pfet_01v8[gm]" for finger in range(8)]
    probe = [f"let gm1 = {' + '.join(fingers)}", 'echo "gm1 = $&gm1"']
    at = lines.index("idd_ua = $&idd_ua".join(['echo "', '"']))
    lines[at + 1:at + 1] = probe
    result = run_ngspice(tmp_path, lines)
    found = figures(result.stdout)
    from borlap.analysis.loop_gain import read_ac

    frequency, (_, vy, vout) = read_ac(tmp_path / "dm_v.txt", ["vxd", "vyd", "vod"])
    near = int(np.argmin(np.abs(frequency - 10e6)))
    product = abs(vout[near] / vy[near]) * frequency[near]
    hand = found["gm1"] / (2 * math.pi * miller_capacitance(tmp_path / "cap", ota.MILLER))
    assert 0.85 < product / hand < 1.15, (product, hand)


def test_router_refuses_a_crowded_riser():
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("crowded")
    channel = route.Channel(0, ["A", "B"])
    box = db.Box(0, 5000, 200, 5200)
    pins = [Pin("A", "met1", box, 1000), Pin("B", "met1", box.moved(400, 0), 1400)]
    with pytest.raises(ValueError, match="no room"):
        route.route(top, pins, channel)


def test_router_needs_a_track_for_every_net():
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("untracked")
    with pytest.raises(ValueError, match="without a track: C"):
        route.route(top, [Pin("C", "met1", db.Box(0, 5000, 200, 5200), 100)], route.Channel(0, ["A"]))


def test_router_joins_risers_on_their_tracks():
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("joined")
    channel = route.Channel(0, ["A", "B"])
    pins = [Pin("A", "met1", db.Box(0, 5000, 2000, 5230)), Pin("A", "met2", db.Box(5000, -5000, 7000, -4740)),
            Pin("B", "met1", db.Box(0, 6000, 2000, 6230))]
    tracks = route.route(top, pins, channel)
    assert set(tracks) == {"A", "B"}
    met3 = db.Region(top.shapes(layout.layer(*tech.LAYERS["met3"]))).merged()
    assert met3.count() == 3 and met3.space_check(tech.nm("m3.2")).is_empty()
