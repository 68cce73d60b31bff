import klayout.db as db
import pytest

from borlap import sweep
from borlap.devices import wires
from borlap.primitives.cascode_mirror import cascode_mirror
from borlap.primitives.diff_pair import diff_pair
from borlap.tech import sky130 as tech
from layout_nets import CUTS, WIRES, centroid, trace

PAIRS = [dict(zip(("kind", "w", "l", "fingers", "pattern", "dummies"), values)) for values in sweep.PAIRS]
IDS = [diff_pair(**arguments, out=None).name for arguments in PAIRS]


def assert_same_wiring(one, other):
    for cut in CUTS:
        assert one[cut] == other[cut], cut
    for wire in WIRES:
        assert one[wire] == pytest.approx(other[wire], rel=1e-9, abs=1e-9), wire


@pytest.mark.parametrize("arguments", PAIRS, ids=IDS)
def test_both_halves_get_the_same_wire_and_vias(arguments):
    nets = trace(diff_pair(**arguments, out=None))
    assert_same_wiring(nets["DA"], nets["DB"])
    assert_same_wiring(nets["GA"], nets["GB"])


@pytest.mark.parametrize("arguments", PAIRS, ids=IDS)
def test_gate_centroids_coincide(arguments):
    nets = trace(diff_pair(**arguments, out=None))
    area_a, x_a, y_a = nets["GA"]["gate"]
    area_b, x_b, y_b = nets["GB"]["gate"]
    fingers = arguments["fingers"]
    assert area_a == pytest.approx(fingers * arguments["w"] * arguments["l"], rel=1e-9)
    assert area_b == pytest.approx(area_a, rel=1e-9)
    assert (x_a, y_a) == pytest.approx((x_b, y_b), abs=tech.GRID * tech.DBU)


def test_an_extra_via_on_one_drain_is_seen():
    cell = diff_pair(out=None)
    strap = next(shape.bbox() for shape in cell.top.shapes(cell.layout.layer(*tech.LAYERS["met2_label"])).each()
                 if shape.text_string == "DA")
    # Half a finger pitch from the middle column puts the via over a gate, clear of every column.
    y = strap.center().y
    x = strap.center().x + (1000 + 280) // 2
    wires.via(cell.top, "met1", "met2", db.Box(x - 75, y - 75, x + 75, y + 75))
    nets = trace(cell)
    assert nets["DA"]["via1"] == nets["DB"]["via1"] + 1


def test_centroid_weights_by_area():
    region = db.Region([db.Box(0, 0, 1000, 1000), db.Box(3000, 0, 4000, 3000)])
    area, x, y = centroid(region)
    assert area == pytest.approx(4.0)
    assert (x, y) == pytest.approx((0.5 * 0.25 + 3.5 * 0.75, 0.5 * 0.25 + 1.5 * 0.75))
    assert centroid(db.Region()) == (0.0, None, None)


def test_two_row_pattern_has_a_common_centroid_in_both_axes():
    nets = trace(diff_pair(fingers=8, pattern="ABBA/BAAB", out=None))
    one_row = trace(diff_pair(fingers=8, pattern="ABBA", out=None))
    assert nets["GA"]["gate"][2] == pytest.approx(nets["GB"]["gate"][2], abs=0.005)
    assert one_row["GA"]["gate"][1] == pytest.approx(one_row["GB"]["gate"][1], abs=0.005)


def test_mirror_output_has_ratio_times_the_input_gate():
    cell = cascode_mirror(ratio=4, out=None)
    assert sum(line.startswith("XM2_") for line in cell.devices) == 4 * sum(line.startswith("XM1_") for line in cell.devices)
    assert sum(line.startswith("XC2_") for line in cell.devices) == 4 * sum(line.startswith("XC1_") for line in cell.devices)
    assert not any(" m=" in line for line in cell.devices)


@pytest.mark.parametrize("toward", ["left", "right"])
@pytest.mark.parametrize("length", [0.15, 0.42, 1.19, 1.355, 2.99])
def test_end_bar_metal_stops_at_its_inner_gate_edge(toward, length):
    from borlap.devices import mos

    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("bar")
    left, right = 1000, 1000 + round(length / tech.DBU)
    met1 = mos.gate_bar(cell, left, right, 2000, "bottom", toward=toward)
    if toward == "left":
        assert met1.right <= right
    else:
        assert met1.left >= left
    assert met1.width() * met1.height() * tech.DBU ** 2 >= tech.rule("m1.6")
