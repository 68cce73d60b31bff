import math
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from borlap.analysis.ngspice import SimulationError
from borlap.analysis.switch_ron import EPSILON_0, read_device
from borlap.blocks import comparator
from borlap.tech import sky130 as tech
from ngspice_run import bench_deck, figures, run_ngspice, xschem_netlist

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "comparator.sp"
VDD = 1.8
BUDGET = 23  # transistors, the rest of the 54 going to the clock generator
FACTOR = 1.5
EDGE = 0.2e-9
LOAD_R, LOAD_C = 1e3, 0.4e-12

# A comparator whose readings are known by hand. It decides on the sign of INP - INN - cmp_offset while STROBE is high
# and a copy of STROBE 2 ns late is still low. Y follows the decision cmp_rise after STROBE when it rises and cmp_fall
# when it falls. lp grows from 1 mV as exp(t / cmp_tau) while STROBE is high, against ln at VSSA. The late STROBE
# reaches INP through cmp_big after a decision on more than 0.1 V, and through cmp_small otherwise.
STANDIN = """.subckt comparator VDDA VSSA INP INN STROBE Y YB DOUT
bdrive sdrive vssa v = v(strobe, vssa)
rnear sdrive snear 50
tlate snear vssa sfar vssa z0=50 td=2n
rfar sfar vssa 50
blate late vssa v = 2 * v(sfar, vssa)
bwindow window vssa v = u(v(strobe, vssa) - v(vdda, vssa) / 2) * u(v(vdda, vssa) / 2 - v(late, vssa))
bsign sign vssa v = v(inp) - v(inn) > {cmp_offset} ? v(vdda, vssa) : 0
strack sign held window vssa track
.model track sw vt=0.5 vh=0 ron=1 roff=1e12
chold held vssa 10f
bheld drive vssa v = v(held, vssa)
rrise drive rise 50
trise rise vssa risen vssa z0=50 td={cmp_rise}
rrisen risen vssa 50
rfall drive fall 50
tfall fall vssa fallen vssa z0=50 td={cmp_fall}
rfallen fallen vssa 50
by y vssa v = {cmp_rise} >= {cmp_fall} ? 2 * min(v(risen), v(fallen)) : 2 * max(v(risen), v(fallen))
eyb yb vssa vdda y 1
edout dout vssa y vssa 1
cgrow lp vssa 1p
bgrow vssa lp i = v(strobe, vssa) > v(vdda, vssa) / 2 ? (v(lp, vssa) < 1 ? 1p * v(lp, vssa) / {cmp_tau} : 0)
+ : (1m - v(lp, vssa)) / 1k
vln ln vssa 0
bbig big vssa v = v(late, vssa) * u(abs(v(inp) - v(inn)) - 0.1)
bsmall small vssa v = v(late, vssa) * u(0.1 - abs(v(inp) - v(inn)))
ckickbig inp big {cmp_big}
ckicksmall inp small {cmp_small}
.ends comparator
"""


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "mod.toml").read_text())["spec"]
    return next(spec["max"] for spec in rows if spec["name"] == row)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The comparator's layout, and its schematic netlisted by xschem as the Makefile does."""
    folder = tmp_path_factory.mktemp("comparator")
    comparator.comparator(out=folder)
    xschem_netlist(folder, "comparator")
    return folder


def read(folder, cell=None, rise=5e-9, fall=5e-9, offset=0.0, tau=0.2e-9, big=0.0, small=0.0):
    """The bench's figures on the stand-in, or on cell where one is given."""
    if cell is None:
        cell = folder / "standin.spice"
        cell.write_text(STANDIN)
    deck = bench_deck(BENCH, [cell], VDD)
    deck.insert(2, f".param cmp_rise={rise:g} cmp_fall={fall:g} cmp_offset={offset:g} cmp_tau={tau:g} "
                   f"cmp_big={big:g} cmp_small={small:g}")
    return figures(run_ngspice(folder, deck).stdout)


def kick_by_hand(coupling):
    """Peak of a VDD ramp of EDGE through coupling onto an input held by LOAD_R and LOAD_C."""
    total = LOAD_C + coupling
    return 1e3 * coupling * VDD / EDGE * LOAD_R * (1 - math.exp(-EDGE / (LOAD_R * total)))


# LAYOUT

def test_every_port_labelled_on_metal_in_the_top_cell(built):
    layout = db.Layout()
    layout.read(str(built / "comparator.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["comparator"]
    texts = db.Texts(layout.top_cell().shapes(layout.layer(*tech.LAYERS["met2_label"])))
    assert sorted(text.string for text in texts.each()) == sorted(comparator.PORTS)


def test_layout_repeats_byte_for_byte(built, tmp_path):
    comparator.comparator(out=tmp_path)
    assert (tmp_path / "comparator.gds").read_bytes() == (built / "comparator.gds").read_bytes()


# SCHEMATIC

def test_schematic_ports_in_the_cell_order(built):
    netlist = (built / "comparator.spice").read_text()
    assert re.search(rf"^\.subckt comparator {' '.join(comparator.PORTS)}$", netlist, re.M)


def test_schematic_and_layout_draw_the_same_devices(built):
    netlist = (built / "comparator.spice").read_text()
    for device in comparator.NMOS + comparator.PMOS:
        body = "VSSA" if device.kind == "nfet" else "VDDA"
        line = re.search(rf"^X{device.name} (\S+) (\S+) (\S+) {body} sky130_fd_pr__{device.kind}_01v8 "
                         r"L=(\S+) W=(\S+) nf=1 m=(\d+)$", netlist, re.M)
        assert line, device.name
        drain, gate, source, l, w, m = line.groups()
        assert (drain, gate, source) == (device.drain, device.gate, device.source)
        assert (float(l), float(w), int(m)) == (device.l, device.w, device.fingers)
    transistors = re.findall(r"^X\S+ .* sky130_fd_pr__[np]fet_01v8 .* m=(\d+)$", netlist, re.M)
    assert len(transistors) == len(comparator.NMOS + comparator.PMOS)
    assert sum(int(m) for m in transistors) <= BUDGET


# DECISION TIME

@pytest.mark.parametrize("delay, passes", [(19.8e-9, True), (20.2e-9, False)])
def test_decision_time_either_side_of_the_limit(tmp_path, delay, passes):
    found = read(tmp_path, rise=delay, fall=delay)
    assert found["resolve_ns"] == pytest.approx(delay * 1e9, abs=0.02)
    assert (found["resolve_ns"] <= limit("comparator_resolve")) == passes


@pytest.mark.parametrize("rise, fall", [(12e-9, 6e-9), (6e-9, 12e-9)])
def test_decision_time_is_the_slower_edge_whichever_it_is(tmp_path, rise, fall):
    found = read(tmp_path, rise=rise, fall=fall)
    assert found["resolve_rise_ns"] == pytest.approx(rise * 1e9, abs=0.02)
    assert found["resolve_fall_ns"] == pytest.approx(fall * 1e9, abs=0.02)
    assert found["resolve_ns"] == max(found["resolve_rise_ns"], found["resolve_fall_ns"])


def test_wrong_decision_leaves_no_decision_time(tmp_path):
    """A comparator that decides the wrong way: Y never rises for +1 mV after a low, so no figure."""
    cell = tmp_path / "inverted.spice"
    cell.write_text(STANDIN.replace("> {cmp_offset} ? v(vdda, vssa) : 0", "> {cmp_offset} ? 0 : v(vdda, vssa)"))
    with pytest.raises(SimulationError, match="resolve_rise_ns, resolve_fall_ns, resolve_ns"):
        read(tmp_path, cell=cell)


# OFFSET

@pytest.mark.parametrize("offset", [20.1e-3, -7.3e-3])
def test_offset_is_the_trip_point_of_either_sign(tmp_path, offset):
    found = read(tmp_path, offset=offset)
    assert found["offset_mv"] == pytest.approx(offset * 1e3, abs=0.04)


# KICKBACK

@pytest.mark.parametrize("coupling, passes", [(1.40e-15, True), (1.46e-15, False)])
def test_kickback_is_the_hand_peak_either_side_of_the_limit(tmp_path, coupling, passes):
    found = read(tmp_path, big=coupling)
    assert found["kickback_mv"] == pytest.approx(kick_by_hand(coupling), rel=0.02)
    assert (found["kickback_mv"] <= limit("comparator_kickback")) == passes


@pytest.mark.parametrize("big, small", [(1.0e-15, 0.5e-15), (0.5e-15, 1.0e-15)])
def test_kickback_is_the_larger_of_both_inputs_whichever_it_is(tmp_path, big, small):
    found = read(tmp_path, big=big, small=small)
    assert found["kick_big_mv"] == pytest.approx(kick_by_hand(big), rel=0.02)
    assert found["kick_small_mv"] == pytest.approx(kick_by_hand(small), rel=0.02)
    assert found["kickback_mv"] == max(found["kick_big_mv"], found["kick_small_mv"])


# BROKEN INPUTS

def test_missing_latch_node_leaves_no_regeneration_time(tmp_path):
    cell = tmp_path / "no_ln.spice"
    cell.write_text(STANDIN.replace("vln ln vssa 0\n", ""))
    with pytest.raises(SimulationError, match="regen_ns"):
        read(tmp_path, cell=cell)


def test_missing_cell_fails_with_no_figure(tmp_path):
    deck = bench_deck(BENCH, [], VDD)
    done = run_ngspice(tmp_path, deck, check=False)
    assert "unknown subckt" in done.stdout + done.stderr
    assert not figures(done.stdout)


# REGENERATION AGAINST C / GM

def test_regeneration_time_is_the_stand_in_s(tmp_path):
    assert read(tmp_path, tau=0.35e-9)["regen_ns"] == pytest.approx(0.35, rel=0.02)


def capacitances():
    """(C at a latch node, C at the pair's drain below it) in F, by hand from the kit's Cox and overlaps.

    A gate on lp counts its channel and source overlap, a drain on lp its overlap. The overlaps of the four
    cross-coupled devices join lp to ln, which moves the other way, so they count twice. xp holds the input device's
    drain overlap, two thirds of the saturated nfet's channel and its source overlap, and MEQ's overlaps."""
    devices = {device.name: device for device in comparator.NMOS + comparator.PMOS}

    def card(name):
        device = devices[name]
        return device, read_device(device.kind, device.w, device.l)

    def channel(name):
        device, model = card(name)
        return model.value("epsrox") * EPSILON_0 / model.value("toxe") * device.w * device.l * 1e-12

    def overlap(name, side="cgdo"):
        device, model = card(name)
        return device.w * 1e-6 * model.value(side)

    latch = (sum(channel(name) + overlap(name, "cgso") for name in ("MNN", "MPN", "MYB", "MYC"))
             + overlap("MYB") + overlap("MYC") + overlap("MRP")
             + 2 * sum(overlap(name) for name in ("MNP", "MNN", "MPP", "MPN")))
    drain = overlap("MIP") + 2 / 3 * channel("MNP") + overlap("MNP", "cgso") + 2 * overlap("MEQ")
    return latch, drain


def regeneration_by_hand(latch, drain, gm_n, gm_p):
    """1 / s of s C = gm_p + (gm_n in series with s C_x): at the regeneration rate the pair's drain node holds so little
    that the nfet pair works through it as much as through its gm."""
    a = latch * drain
    b = latch * gm_n - (gm_p + gm_n) * drain
    c = -gm_p * gm_n
    return 2 * a / (-b + math.sqrt(b * b - 4 * a * c))


def test_regeneration_against_c_over_gm(built, tmp_path):
    """The bench's regeneration time on the schematic at tt, against C / gm with C by hand and each pair's gm
    at the bench's operating point when lp and ln are 0.2 V apart, the middle of the measured stretch."""
    lines = bench_deck(BENCH, [built / "comparator.spice"], VDD)
    pairs = {"MNP": "nfet", "MNN": "nfet", "MPP": "pfet", "MPN": "pfet"}
    probes = {name: f"@m.xcmp.x{name.lower()}.msky130_fd_pr__{kind}_01v8[gm]" for name, kind in pairs.items()}
    main = lines.index("tran 0.05n 590.625n")
    lines.insert(main, "save all " + " ".join(probes.values()))
    at = lines.index('echo "regen_ns = $&regen_ns"')
    lines[at + 1:at + 1] = [line for name, probe in probes.items()
                            for line in (f"meas tran gm_{name.lower()} find {probe} when split=0.2 rise=1 td=strobe4",
                                         f'echo "gm_{name.lower()} = $&gm_{name.lower()}"')]
    found = figures(run_ngspice(tmp_path, lines).stdout)
    gm_n = (found["gm_mnp"] + found["gm_mnn"]) / 2
    gm_p = (found["gm_mpp"] + found["gm_mpn"]) / 2
    hand = regeneration_by_hand(*capacitances(), gm_n, gm_p) * 1e9
    assert 1 / FACTOR <= found["regen_ns"] / hand <= FACTOR, f"{found['regen_ns']:.3f} ns against {hand:.3f} ns by hand"
