import os
import re
import shutil
import subprocess
import time

import klayout.db as db
import pytest

from borlap.primitives.cap_array import cap_array
from borlap.primitives.cascode_mirror import cascode_mirror
from borlap.primitives.diff_pair import diff_pair
from borlap.primitives.guarded import guarded
from borlap.primitives.isolated_nfet import isolated_nfet
from borlap.primitives.mim_unit import mim_unit
from borlap.primitives.nwell_ring import nwell_ring
from borlap.primitives.ptap_ring import ptap_ring
from borlap.primitives.tgate import tgate
from borlap.tech import sky130 as tech

EXAMPLES = [
    (tgate, {"wn": 1.0, "wp": 2.0, "l": 0.15}, "tgate_wn1p0_wp2p0_l0p15"),
    (tgate, {"wn": 2.0, "wp": 4.0, "l": 0.15, "fingers": 2}, "tgate_wn2p0_wp4p0_l0p15_f2"),
    (tgate, {"wn": 6.0, "wp": 2.0, "l": 0.15, "lvt": True}, "tgate_lvt_wn6p0_wp2p0_l0p15"),
    (ptap_ring, {"inner_w": 2.0, "inner_h": 3.0, "ring_w": 0.29, "rows": 1}, "ptap_ring_w2p0_h3p0_r0p29_c1"),
    (nwell_ring, {"inner_w": 2.0, "inner_h": 2.0, "ring_w": 0.59, "rows": 2, "dnwell": True}, "nwell_ring_w2p0_h2p0_r0p59_c2_dnw"),
    (guarded, {"kind": "pfet", "inner_w": 2.0, "inner_h": 2.0}, "nwell_ring_w2p0_h2p0_r0p29_c1_filled_pfet"),
    (isolated_nfet, {"w": 2.0, "l": 0.5, "fingers": 2}, "isolated_nfet_w2p0_l0p5_f2"),
    (mim_unit, {"w": 5.0, "l": 2.0}, "mim_unit_w5p0_l2p0"),
    (diff_pair, {"kind": "pfet", "w": 6.25, "l": 1.0, "fingers": 8, "pattern": "ABBA/BAAB"}, "diff_pair_pfet_w6p25_l1p0_f8_abba_baab"),
    (diff_pair, {"kind": "nfet", "w": 1.0, "l": 0.15, "fingers": 8, "pattern": "ABBA", "dummies": 2}, "diff_pair_nfet_w1p0_l0p15_f8_abba_d2"),
    (cascode_mirror, {"kind": "nfet", "w": 4.0, "l": 1.0, "wc": 2.0, "lc": 0.5, "ratio": 4}, "cascode_mirror_nfet_w4p0_l1p0_wc2p0_lc0p5_r4"),
    (cascode_mirror, {"kind": "pfet", "ratio": 1}, "cascode_mirror_pfet_w4p0_l1p0_wc2p0_lc0p5_r1"),
    (cap_array, {"w": 13.065, "l": 13.065, "ratios": [1, 4]}, "cap_array_w13p065_l13p065_r1x4"),
    (cap_array, {"w": 4.0, "l": 4.0, "ratios": [2, 1, 4], "rings": 2}, "cap_array_w4p0_l4p0_r2x1x4_d2"),
]
IDS = [name for _, _, name in EXAMPLES]


@pytest.mark.parametrize("generator, arguments, name", EXAMPLES, ids=IDS)
def test_name_carries_parameters_and_views_repeat(tmp_path, generator, arguments, name):
    first = generator(**arguments, out=tmp_path / "first")
    second = generator(**arguments, out=tmp_path / "second")
    assert first.name == second.name == name
    for suffix in ("gds", "spice", "sym"):
        assert (tmp_path / "first" / f"{name}.{suffix}").read_bytes() == (tmp_path / "second" / f"{name}.{suffix}").read_bytes()


@pytest.mark.parametrize("generator, arguments, name", EXAMPLES, ids=IDS)
def test_every_port_labelled_on_metal_in_the_top_cell(tmp_path, generator, arguments, name):
    cell = generator(**arguments, out=tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / f"{name}.gds"))
    top = layout.cell(name)
    assert top is not None and len(layout.top_cells()) == 1
    metals = {tech.LAYERS[f"{metal}_label"] for metal in ("met1", "met2", "met3", "met4")}
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in metals:
            found |= {text.string for text in db.Texts(top.shapes(index)).each()}
    assert found == set(cell.ports)
    assert re.search(rf"^\.subckt {name} {' '.join(cell.ports)}$", cell.spice, re.M)


@pytest.mark.parametrize("generator, arguments, name", EXAMPLES, ids=IDS)
def test_xschem_netlists_the_symbol_as_the_subcircuit(tmp_path, generator, arguments, name):
    cell = generator(**arguments, out=tmp_path)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    schematic = tmp_path / "top.sch"
    schematic.write_text("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                         f"C {{{name}.sym}} 0 0 0 0 {{name=x1}}\n")
    done = subprocess.run([shutil.which("xschem") or "xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
                           "-o", str(tmp_path), "--netlist_filename", "top.spice", str(schematic)],
                          cwd=tmp_path, env={**os.environ, "HOME": str(home)}, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    netlist = (tmp_path / "top.spice").read_text()
    ports = " ".join(f"net{n + 1}" for n in range(len(cell.ports)))
    assert re.search(rf"^x1 {ports} {name}$", netlist, re.M), netlist
    assert cell.spice.strip() in netlist


def test_gds_bytes_do_not_carry_the_time(tmp_path):
    tgate(out=tmp_path / "first")
    time.sleep(1.1)
    tgate(out=tmp_path / "second")
    name = "tgate_wn1p0_wp2p0_l0p15.gds"
    assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes()
