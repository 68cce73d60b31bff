import re
from collections import Counter

import klayout.db as db
import pytest

from borlap.primitives.cap_array import cap_array, slots
from borlap.tech import sky130 as tech


# PLACEMENT

def centroids(w, l, ratios, rings=1):
    """Each group's centroid offset from the array centre, in um."""
    found = slots(w, l, ratios, rings)
    middle_x = sum(x for _, x, _ in found) / len(found)
    middle_y = sum(y for _, _, y in found) / len(found)
    offsets = []
    for group in range(len(ratios)):
        mine = [(x, y) for owner, x, y in found if owner == group]
        assert len(mine) == ratios[group]
        offsets.append((sum(x for x, _ in mine) / len(mine) - middle_x, sum(y for _, y in mine) / len(mine) - middle_y))
    return offsets


@pytest.mark.parametrize("ratios", [[1, 4], [2, 1, 4], [1, 2, 4], [1, 8], [1, 2], [2, 2], [4, 4], [2, 1, 4, 8]])
@pytest.mark.parametrize("rings", [1, 2])
def test_one_odd_group_and_every_even_group_centred(ratios, rings):
    for group, (dx, dy) in enumerate(centroids(6.91, 6.91, ratios, rings)):
        assert abs(dx) < 1e-9 and abs(dy) < 1e-9, f"group {group + 1} of {ratios} is off the centre by ({dx:g}, {dy:g}) um"


def test_second_odd_group_one_pitch_off():
    offsets = centroids(2.0, 2.0, [1, 1])
    found = slots(2.0, 2.0, [1, 1])
    pitch = sorted({x for _, x, _ in found})
    assert abs(offsets[0][0]) < 1e-9 and abs(offsets[0][1]) < 1e-9
    assert abs(abs(offsets[1][0]) - (pitch[1] - pitch[0])) < 1e-9 and abs(offsets[1][1]) < 1e-9


def test_placement_repeats():
    assert slots(5.0, 5.0, [1, 3, 5], 2) == slots(5.0, 5.0, [1, 3, 5], 2)


def test_rings_all_dummies():
    found = slots(3.0, 3.0, [2, 1, 4], 2)
    xs, ys = sorted({x for _, x, _ in found}), sorted({y for _, _, y in found})
    for group, x, y in found:
        if x in xs[:2] + xs[-2:] or y in ys[:2] + ys[-2:]:
            assert group is None


def test_plates_drawn_where_placed(tmp_path):
    cell = cap_array(w=5.0, l=3.0, ratios=[2, 1, 4], out=tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / f"{cell.name}.gds"))
    plates = db.Region(layout.cell(cell.name).begin_shapes_rec(layout.layer(*tech.LAYERS["capm"])))
    centres = sorted((round(box.center().x * layout.dbu, 4), round(box.center().y * layout.dbu, 4)) for box in (polygon.bbox() for polygon in plates.each()))
    assert centres == sorted((round(x, 4), round(y, 4)) for _, x, y in slots(5.0, 3.0, [2, 1, 4]))
    assert all(polygon.is_box() and polygon.bbox().width() == 5000 and polygon.bbox().height() == 3000 for polygon in plates.each())


# VIEWS

def test_name_carries_parameters_and_views_repeat(tmp_path):
    first = cap_array(out=tmp_path / "first")
    second = cap_array(w=13.065, l=13.065, ratios=[1, 4], rings=1, out=tmp_path / "second")
    assert first.name == second.name == "cap_array_w13p065_l13p065_r1x4"
    assert cap_array(w=6.91, l=6.91, ratios=[2, 1, 4], rings=2, out=None).name == "cap_array_w6p91_l6p91_r2x1x4_d2"
    for suffix in ("gds", "spice", "sym"):
        assert (tmp_path / "first" / f"{first.name}.{suffix}").read_bytes() == (tmp_path / "second" / f"{first.name}.{suffix}").read_bytes()


@pytest.mark.parametrize("ratios, rings", [([1, 4], 1), ([2, 1, 4], 1), ([1, 2], 2), ([4, 4], 1)])
def test_spice_has_one_line_per_unit(ratios, rings):
    cell = cap_array(w=2.0, l=3.0, ratios=ratios, rings=rings, out=None)
    groups = len(ratios)
    assert cell.ports == [name for group in range(1, groups + 1) for name in (f"TOP{group}", f"BOT{group}")] + ["DUM"]
    assert re.search(rf"^\.subckt {cell.name} {' '.join(cell.ports)}$", cell.spice, re.M)
    nets = Counter()
    for line in cell.devices:
        name, top, bottom, model, w, l = line.split()
        assert model == tech.DEVICES["mim"] and (w, l) == ("w=2", "l=3"), line
        nets[(top, bottom)] += 1
    for group in range(1, groups + 1):
        assert nets.pop((f"TOP{group}", f"BOT{group}")) == ratios[group - 1]
    assert list(nets) == [("DUM", "DUM")]
    assert len(cell.devices) == len(slots(2.0, 3.0, ratios, rings))
    assert len({line.split()[0] for line in cell.devices}) == len(cell.devices)


def test_every_port_labelled_once_on_metal_in_the_top_cell(tmp_path):
    cell = cap_array(w=2.0, l=2.0, ratios=[2, 1, 4], out=tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / f"{cell.name}.gds"))
    top = layout.cell(cell.name)
    assert top is not None and len(layout.top_cells()) == 1
    metals = {tech.LAYERS[f"{metal}_label"] for metal in ("met1", "met2", "met3", "met4")}
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in metals:
            found += [text.string for text in db.Texts(top.shapes(index)).each()]
    assert sorted(found) == sorted(cell.ports)
