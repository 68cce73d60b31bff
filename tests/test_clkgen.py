import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from borlap.analysis.ngspice import SimulationError
from borlap.analysis.switch_ron import estimate
from borlap.blocks import clkgen
from borlap.tech import sky130 as tech
from ngspice_run import bench_deck, figures, run_ngspice, xschem_netlist

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "clkgen.sp"
STANDIN = ROOT / "tests" / "cases" / "clkgen_standin.spice"
VDD = 1.8
FF = 1e-15


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "mod.toml").read_text())["spec"]
    return next(spec["min"] for spec in rows if spec["name"] == row)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The clock generator's layout, and its schematic netlisted by xschem as the Makefile does."""
    folder = tmp_path_factory.mktemp("clkgen")
    clkgen.clkgen(out=folder)
    xschem_netlist(folder, "clkgen")
    return folder


# LAYOUT AND SCHEMATIC

def test_every_port_labelled_on_metal_in_the_top_cell(built):
    layout = db.Layout()
    layout.read(str(built / "clkgen.gds"))
    texts = db.Texts(layout.top_cell().shapes(layout.layer(*tech.LAYERS["met2_label"])))
    assert sorted(text.string for text in texts.each()) == sorted(clkgen.PORTS)


def test_layout_repeats_byte_for_byte(built, tmp_path):
    clkgen.clkgen(out=tmp_path)
    assert (tmp_path / "clkgen.gds").read_bytes() == (built / "clkgen.gds").read_bytes()


def test_schematic_draws_the_generator_s_devices(built):
    netlist = (built / "clkgen.spice").read_text()
    assert re.search(rf"^\.subckt clkgen {' '.join(clkgen.PORTS)}$", netlist, re.M)
    for device in clkgen.NMOS + clkgen.PMOS:
        body = "VSSA" if device.kind == "nfet" else "VDDA"
        line = re.search(rf"^X{device.name} (\S+) (\S+) (\S+) {body} sky130_fd_pr__{device.kind}_01v8 L=(\S+) W=(\S+) nf=1 m=1$", netlist, re.M)
        assert line, device.name
        assert line.groups() == (device.drain, device.gate, device.source, f"{device.l:g}", f"{device.w:g}")
    assert len(re.findall(r"^X\S+ .* sky130_fd_pr__[np]fet_01v8 ", netlist, re.M)) == len(clkgen.NMOS + clkgen.PMOS) == 28


# NON-OVERLAP AGAINST THE HAND SUM OF ITS GATE DELAYS

def gate(w, l):
    """Gate capacitance: Cox W L and 0.3 fF of overlap per um of width on each side."""
    return estimate("nfet", w, l, VDD).cox * w * l * 1e-12 + 2 * 0.3 * FF * w


def switching(kind, w, l):
    """0.75 VDD over the square-law saturation current: the usual equivalent resistance of a switching device."""
    found = estimate(kind, w, l, VDD)
    current = 0.5 * found.u0 * found.cox * found.w_eff / found.l_eff * (VDD - found.vth) ** 2
    return 0.75 * VDD / current


def device(name):
    return next(found for found in clkgen.NMOS + clkgen.PMOS if found.name == name)


def gates_on(net):
    return sum(gate(found.w, found.l) for found in clkgen.NMOS + clkgen.PMOS if found.gate == net)


def test_gap_within_30_percent_of_the_hand_sum(built, tmp_path):
    measured = figures(run_ngspice(tmp_path, bench_deck(BENCH, [built / "clkgen.spice"], VDD)).stdout)["gap12_ns"]
    plate = clkgen.DELAY ** 2 * 2.0 * FF + 4 * clkgen.DELAY * 0.19 * FF  # cap_mim_m3_1, area and perimeter
    bench_load = {"n2": 0, "a2": plate, "PHI2E": 20 * FF, "PHI2B": 40 * FF, "PHI2": 60 * FF}
    nor_pfet = device("R2PB")
    path = [  # phi1 falls: NOR2 rises through its two series pfets, then A2, E2, C2 and D2 up to phi2
        (2 * switching("pfet", nor_pfet.w, nor_pfet.l), "n2"),
        (switching("nfet", device("A2N").w, device("A2N").l), "a2"),
        (switching("pfet", device("E2P").w, device("E2P").l), "PHI2E"),
        (switching("nfet", device("C2N").w, device("C2N").l), "PHI2B"),
        (switching("pfet", device("D2P").w, device("D2P").l), "PHI2"),
    ]
    hand = sum(0.69 * resistance * (bench_load[node] + gates_on(node)) for resistance, node in path) * 1e9
    assert abs(hand / measured - 1) <= 0.3, f"{measured:.2f} ns against {hand:.2f} ns by hand"


# THE BENCH'S READINGS

def read(folder, gap12=2.0, gap21=2.0, lead1=1.5, lead2=1.5, late=0.7, cell=STANDIN):
    deck = bench_deck(BENCH, [cell], VDD)
    deck.insert(2, f".param ck_gap12={gap12}n ck_gap21={gap21}n ck_lead1={lead1}n ck_lead2={lead2}n ck_late={late}n")
    return figures(run_ngspice(folder, deck).stdout)


@pytest.mark.parametrize("gap", [1.45, 1.55])
def test_gap_either_side_of_the_limit(tmp_path, gap):
    found = read(tmp_path, gap12=gap, gap21=gap + 1)
    assert found["gap_ns"] == pytest.approx(gap, abs=2e-3)
    assert (found["gap_ns"] >= limit("clkgen_gap")) == (gap > 1.5)


@pytest.mark.parametrize("gap12, gap21", [(1.6, 2.4), (2.4, 1.6)])
def test_gap_is_the_lesser_either_way(tmp_path, gap12, gap21):
    found = read(tmp_path, gap12=gap12, gap21=gap21)
    assert (found["gap12_ns"], found["gap21_ns"]) == (pytest.approx(gap12, abs=2e-3), pytest.approx(gap21, abs=2e-3))
    assert found["gap_ns"] == pytest.approx(1.6, abs=2e-3)


@pytest.mark.parametrize("lead1, lead2", [(0.95, 1.5), (1.5, 0.95)])
def test_lead_is_the_lesser_either_way_and_just_short_fails(tmp_path, lead1, lead2):
    found = read(tmp_path, lead1=lead1, lead2=lead2)
    assert found["lead_ns"] == pytest.approx(0.95, abs=2e-3)
    assert found["lead_ns"] < limit("clkgen_lead")


def test_late_complement_delay(tmp_path):
    assert read(tmp_path, late=0.6)["late_ns"] == pytest.approx(0.6, abs=2e-3)


def test_missing_phase_leaves_no_lead(tmp_path):
    cell = tmp_path / "no_phi2e.spice"
    cell.write_text("".join(line for line in STANDIN.read_text().splitlines(True) if not line.startswith("vphi2e")))
    with pytest.raises(SimulationError, match="lead"):
        read(tmp_path, cell=cell)
