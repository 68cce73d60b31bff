import klayout.db as db
import pytest

from borlap.devices import geometry as geo
from borlap.primitives.bank import Device, bank
from borlap.primitives.tgate import tgate
from borlap.tech import sky130 as tech


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(geo.layer(cell.layout(), name))).merged()


@pytest.mark.parametrize("fingers", [1, 2])
def test_lvtn_covers_the_nfet_gates_by_lvtn_4b_and_nothing_else(fingers):
    cell = tgate(wn=4.0, wp=2.0, l=0.15, fingers=fingers, lvt=True, out=None)
    gates = region(cell.top, "poly") & region(cell.top, "diff")
    nfet_gates = gates & region(cell.top, "nsdm")
    pfet_gates = gates & region(cell.top, "psdm")
    lvtn = region(cell.top, "lvtn")
    assert lvtn.count() == 1
    assert (nfet_gates.sized(tech.nm("lvtn.4b")) - lvtn).is_empty()
    assert (lvtn & pfet_gates).is_empty()
    assert lvtn.width_check(tech.nm("lvtn.1a")).is_empty()


def test_the_subcircuit_names_the_low_threshold_model():
    cell = tgate(wn=6.0, wp=2.0, l=0.15, lvt=True, out=None)
    models = [line.split()[5] for line in cell.devices]
    assert models == ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"]
    plain = tgate(wn=6.0, wp=2.0, l=0.15, out=None)
    assert region(plain.top, "lvtn").is_empty()
    assert plain.name == "tgate_wn6p0_wp2p0_l0p15" and cell.name == "tgate_lvt_wn6p0_wp2p0_l0p15"


def test_lvt_must_be_true_or_false():
    with pytest.raises(ValueError, match="lvt"):
        tgate(wn=6.0, wp=2.0, lvt="yes", out=None)


def test_a_bank_refuses_a_device_of_the_other_channel():
    layout = db.Layout()
    layout.dbu = tech.DBU
    devices = [Device("M1", "nfet_lvt", 1.0, 0.15, 1, "d", "g", "s"), Device("M2", "pfet", 1.0, 0.15, 1, "d", "g", "s")]
    with pytest.raises(ValueError, match="M2 is of kind pfet"):
        bank(layout, "mixed", "nfet", devices)
    cell, _, _ = bank(layout, "low", "nfet", devices[:1])
    assert not region(cell, "lvtn").is_empty()
