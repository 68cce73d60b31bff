import re

import klayout.db as db
import pytest

from borlap.blocks import integrator
from borlap.tech import sky130 as tech
from ngspice_run import xschem_netlist

NAMES = list(integrator.ARRAYS)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("integrators")
    for name in NAMES:
        integrator.integrator(name, out=folder)
    return folder


@pytest.fixture(scope="module")
def layouts(built):
    found = {}
    for name in NAMES:
        found[name] = db.Layout()
        found[name].read(str(built / f"{name}.gds"))
    return found


def region(cell, name, recursive=True):
    layer = cell.layout().layer(*tech.LAYERS[name])
    shapes = cell.begin_shapes_rec(layer) if recursive else cell.shapes(layer)
    return db.Region(shapes).merged()


def switches(top):
    """The boxes of the bootstrapped switches placed in top."""
    boxes = [instance.bbox() for instance in top.each_inst() if instance.cell.name == "bootstrap_switch"]
    assert len(boxes) == 2
    return db.Region(boxes)


@pytest.mark.parametrize("name", NAMES)
def test_every_port_labelled_on_metal_in_the_top_cell(layouts, name):
    layout = layouts[name]
    assert [cell.name for cell in layout.top_cells()] == [name]
    texts = db.Texts(layout.top_cell().shapes(layout.layer(*tech.LAYERS["met2_label"])))
    assert sorted(text.string for text in texts.each()) == sorted(integrator.PORTS)


@pytest.mark.parametrize("name", NAMES)
def test_layout_repeats_byte_for_byte(built, name, tmp_path):
    integrator.integrator(name, out=tmp_path)
    assert (tmp_path / f"{name}.gds").read_bytes() == (built / f"{name}.gds").read_bytes()


@pytest.mark.parametrize("name", NAMES)
def test_one_deep_n_well_under_every_transistor_but_the_switches(layouts, name):
    top = layouts[name].top_cell()
    own = region(top, "dnwell", recursive=False)
    assert own.count() == 1
    channels = region(top, "diff") & region(top, "poly")
    boxes = switches(top)
    inside, outside = channels.inside(boxes), channels.outside(boxes)
    assert inside.count() > 0 and inside.count() + outside.count() == channels.count()
    assert (outside - own).is_empty()
    assert (inside & own).is_empty()


@pytest.mark.parametrize("name", NAMES)
def test_switch_deep_n_wells_keep_dnwell_3_from_the_integrator(layouts, name):
    top = layouts[name].top_cell()
    own = region(top, "dnwell", recursive=False)
    theirs = region(top, "dnwell") - own
    assert theirs.count() == 4
    assert theirs.inside(switches(top)).count() == 4
    assert theirs.separation_check(own, tech.nm("dnwell.3")).is_empty()


# SCHEMATIC: xschem/int1.sch and xschem/int2.sch hold exactly the generator's parts, plates and transistors

@pytest.mark.parametrize("name", NAMES)
def test_schematic_draws_the_generator_s_circuit(built, name):
    netlist = xschem_netlist(built, name).read_text()
    assert re.search(rf"^\.subckt {name} {' '.join(integrator.PORTS)}$", netlist, re.M)
    body = netlist.split(f".subckt {name} ", 1)[1].split("\n.ends", 1)[0]
    orders = {match.group(1): match.group(2).split() for match in re.finditer(r"^\.subckt (\S+) (.*)$", netlist, re.M)}
    parts, plates, transistors = integrator.circuit(name)
    lines = [line for line in body.splitlines() if line.startswith("X")]
    for part in parts:
        nets = " ".join(part.nets[port] for port in orders[part.cell])
        assert f"{part.name} {nets} {part.cell}" in lines, part.name
    for plate in plates:
        side = f"{plate.side:g}"
        assert f"X{plate.name} {plate.top} {plate.bottom} sky130_fd_pr__cap_mim_m3_1 W={side} L={side} m=1" in lines
    for device in transistors:
        assert (f"X{device.name} {device.drain} {device.gate} {device.source} VSSA sky130_fd_pr__nfet_01v8 "
                f"L={device.l:g} W={device.w:g} nf=1 m=1") in lines
    assert len(lines) == len(parts) + len(plates) + len(transistors)
