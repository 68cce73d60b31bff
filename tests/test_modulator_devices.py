import subprocess
import tomllib
from pathlib import Path

import pytest

from borlap.analysis.device_set import NetlistError, foreign

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = "signoff/mod.toml"
CELLS = tomllib.loads((ROOT / CONFIG).read_text())["library"]["cells"]
BUILT = ROOT / "build" / "mod"


def case(name):
    return {name: (CASES / f"{name}.spice").read_text()}


# THE READER

def test_clean_hierarchy_passes():
    assert foreign(case("devices_clean"), ["top"]) == []


def test_low_threshold_nfet_below_the_top_is_found():
    assert foreign(case("devices_lvt"), ["top"]) == [("gate", "XN", "sky130_fd_pr__nfet_01v8_lvt")]


def test_ideal_elements_are_found_and_only_plain_wiring_passes_as_parasitic():
    netlist = case("devices_ideal")
    assert [found[1] for found in foreign(netlist, ["top"])] == ["C1", "R1", "V1"]
    assert [found[1] for found in foreign(netlist, ["top"], parasitics=True)] == ["V1"]


@pytest.mark.parametrize("name", ["devices_undefined", "devices_unclosed", "devices_no_model"])
def test_broken_netlists_fail(name):
    with pytest.raises(NetlistError):
        foreign(case(name), ["top"])


def test_a_continuation_line_with_nothing_before_it_fails():
    with pytest.raises(NetlistError, match="continuation"):
        foreign({"cut": "+ L=0.15 W=1\n.subckt top A\n.ends\n"}, ["top"])


def test_a_top_that_no_netlist_defines_fails():
    with pytest.raises(NetlistError, match="sdm2"):
        foreign(case("devices_clean"), ["sdm2"])


def test_two_different_definitions_of_one_subcircuit_fail():
    netlists = {**case("devices_clean"), **case("devices_lvt")}
    with pytest.raises(NetlistError, match="differs"):
        foreign(netlists, ["top"])


# THE MODULATOR

@pytest.fixture(scope="module")
def schematics():
    """The LVS references of the modulator's cells and of the primitives they place, as make mod-cells writes them."""
    missing = [cell for cell in CELLS if not (BUILT / f"{cell}.spice").is_file()]
    assert not missing, f"no schematic netlist of {missing} in {BUILT}; make mod-cells writes them"
    return {path.name: path.read_text() for path in sorted(BUILT.glob("*.spice"))}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    done = subprocess.run(["signoff", "extract", CONFIG, *CELLS, "--out", str(folder / "work"), "--to", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, f"signoff extract failed:\n{done.stdout}{done.stderr}"
    return {f"{cell}.spice": (folder / f"{cell}.spice").read_text() for cell in CELLS}


def test_modulator_schematics_use_only_the_specified_devices(schematics):
    assert foreign(schematics, CELLS) == []


def test_modulator_layouts_extract_to_only_the_specified_devices(extracted):
    assert foreign(extracted, CELLS, parasitics=True) == []
