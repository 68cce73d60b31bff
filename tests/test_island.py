import klayout.db as db
import pytest

from borlap import sweep
from borlap.primitives.island import island
from borlap.tech import sky130 as tech


def region(cell, name):
    return db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[name]))).merged()


def labels(cell):
    """{text: point} of the met1 labels in the top cell, each checked to lie on a met1 pin shape."""
    layout = cell.layout
    pins = [shape.box for shape in cell.top.shapes(layout.layer(*tech.LAYERS["met1_pin"])).each()]
    found = {}
    for shape in cell.top.shapes(layout.layer(*tech.LAYERS["met1_label"])).each():
        point = shape.text.trans.disp
        point = db.Point(point.x, point.y)
        assert any(pin.contains(point) for pin in pins), shape.text.string
        found[shape.text.string] = point
    return found


def on(shapes, point):
    return not shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()


@pytest.mark.parametrize("values", sweep.ISLANDS, ids=str)
def test_deep_nwell_inside_the_nwell_and_wide_enough(values):
    cell = island(*values, out=None)
    nwell, dnwell = region(cell, "nwell"), region(cell, "dnwell")
    assert dnwell.count() == 1
    assert (dnwell.sized(tech.nm("nwell.5a")) - nwell).is_empty()
    box = dnwell.bbox()
    assert min(box.width(), box.height()) >= tech.nm("dnwell.2")


@pytest.mark.parametrize("values", [(0.42, 0.15, 1, 1), (0.42, 0.15, 1, 3), (2.0, 0.5, 4, 2)], ids=str)
def test_substrate_ring_closes_round_the_nwell(values):
    cell = island(*values, out=None)
    nwell = region(cell, "nwell")
    ptap = region(cell, "tap") & region(cell, "psdm")
    assert ptap.count() == 1
    ring = next(ptap.each())
    assert ring.holes() == 1
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    assert (nwell - hole).is_empty()
    assert (nwell & ptap).is_empty()

    # B on the n-tap ring, VSUB on the p-tap ring
    found = labels(cell)
    ntap = region(cell, "tap") & region(cell, "nsdm")
    assert on(ntap, found["B"]) and on(ptap, found["VSUB"])


def test_one_device():
    cell = island(0.42, 0.15, 1, 1, out=None)
    assert cell.name == "island_w0p42_l0p15_f1_n1"
    assert cell.ports == ["D", "G", "S", "B", "VSUB"]
    assert cell.devices == ["XM1_0 D G S B sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"]
    assert set(labels(cell)) == set(cell.ports)


def test_three_boosted_devices():
    cell = island(0.42, 0.15, 1, 3, out=None)
    assert cell.name == "island_w0p42_l0p15_f1_n3"
    assert cell.ports == ["D1", "G1", "S1", "D2", "G2", "S2", "D3", "G3", "S3", "B", "VSUB"]
    assert cell.devices == [f"XM{index}_0 D{index} G{index} S{index} B sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" for index in (1, 2, 3)]
    assert set(labels(cell)) == set(cell.ports)


def test_fingers_label_the_drain_on_met1():
    cell = island(1.0, 0.15, 4, 2, out=None)
    assert set(labels(cell)) == set(cell.ports)
    assert len(cell.devices) == 8


@pytest.mark.parametrize("arguments, words", [
    ({"count": 0}, ["count = 0"]),
    ({"count": 1.5}, ["count", "1.5"]),
    ({"w": 0.415}, ["difftap.2", "0.415"]),
    ({"l": 0.145}, ["poly.1a", "0.145"]),
    ({"fingers": 0}, ["fingers = 0"]),
], ids=str)
def test_bad_parameters(arguments, words):
    with pytest.raises(ValueError) as raised:
        island(**arguments, out=None)
    assert all(word in str(raised.value) for word in words)


def test_latch_up_limit():
    # Four devices of 16 fingers make the opening wider than it is high, so w sets the diffusion's reach to the tap
    island(28.56, 0.15, 16, 4, out=None)
    with pytest.raises(ValueError, match="LU.3"):
        island(28.565, 0.15, 16, 4, out=None)
