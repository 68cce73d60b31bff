import re
from pathlib import Path

import pytest

from borlap.analysis.switch_ron import ModelError, read_device, square_law_ron
from borlap.primitives.tgate import tgate
from ngspice_run import bench_deck, copy_kit, kit_library, run_ngspice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "tgate_ron.sp"
FACTOR = 1.5
VDD = 1.8
VGS = VDD - 0.2  # both terminals sit 0.2 V from the rail
DAC_GATE = {"nfet": 1.0, "pfet": 3.0}  # widths in um, l = 0.15 um
LENGTH = 0.15
CARRIES = {"ron_low_ohm": "nfet", "ron_high_ohm": "pfet"}


def within(measured, estimated):
    return 1 / FACTOR <= measured / estimated <= FACTOR


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tgate_ron")
    cell = tgate(wp=DAC_GATE["pfet"], out=folder)
    output = run_ngspice(folder, bench_deck(BENCH, [f"{cell.name}.spice"], VDD)).stdout
    values = {}
    for name in CARRIES:
        match = re.search(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
        assert match, f"no {name} in the ngspice output:\n{output}"
        values[name] = float(match.group(1))
        assert values[name] > 0
    return values


@pytest.fixture(scope="module")
def estimated():
    return {kind: square_law_ron(kind, width, LENGTH, VGS) for kind, width in DAC_GATE.items()}


# BENCH AGAINST THE HAND CALCULATION

@pytest.mark.parametrize("name", CARRIES)
def test_ron_within_factor_of_square_law(measured, estimated, name):
    kind = CARRIES[name]
    ratio = measured[name] / estimated[kind]
    assert within(measured[name], estimated[kind]), f"{name} {measured[name]:.0f} ohm is {ratio:.2f} times the {kind} estimate {estimated[kind]:.0f} ohm"


@pytest.mark.parametrize("name", CARRIES)
def test_swapped_devices_fall_outside(measured, estimated, name):
    other = "pfet" if CARRIES[name] == "nfet" else "nfet"
    ratio = measured[name] / estimated[other]
    assert not within(measured[name], estimated[other]), f"{name} is {ratio:.2f} times the {other} estimate"


@pytest.mark.parametrize("factor", [0.5, 2.0])
@pytest.mark.parametrize("name", CARRIES)
def test_wrong_width_falls_outside(measured, name, factor):
    kind = CARRIES[name]
    wrong = square_law_ron(kind, DAC_GATE[kind] * factor, LENGTH, VGS)
    ratio = measured[name] / wrong
    assert not within(measured[name], wrong), f"{name} is {ratio:.2f} times the {kind} estimate at {factor:g} times its width"


# MODEL READER

def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError, match="PDK_ROOT"):
        square_law_ron("nfet", 1.0, LENGTH, VGS)


def test_missing_library_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match="no model library"):
        square_law_ron("nfet", 1.0, LENGTH, VGS)


def test_missing_model_file_raises(tmp_path, monkeypatch):
    combined = copy_kit(tmp_path) / "libs.tech" / "combined"
    (combined / "continuous" / "models_fet.spice").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match="models_fet.spice is missing"):
        square_law_ron("nfet", 1.0, LENGTH, VGS)


@pytest.mark.parametrize(
    "parameter, garbled",
    [
        ("u0", "u0 = 0.0410985x29733864"),
        ("lint", "lint = {1.1932E-8-sw_polycd"),
        ("vth0", "vth0 = sw_no_such_parameter"),
    ],
)
def test_garbled_parameter_raises(tmp_path, monkeypatch, parameter, garbled):
    models = copy_kit(tmp_path) / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert read_device("nfet", 1.0, LENGTH).card.name == "nshort_model.32"

    text = models.read_text()
    card = text.index(".model nshort_model.32 ")
    match = re.compile(rf"\b{parameter} = \S+").search(text, card)
    assert match
    models.write_text(text[:match.start()] + garbled + text[match.end():])
    with pytest.raises(ModelError):
        square_law_ron("nfet", 1.0, LENGTH, VGS)


SYNTHETIC_LIBRARY = """* two-bin kit
.lib tt
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt
"""
SYNTHETIC_SUBCKT = """.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1 nf=1 nrd={{0.14/w}} nrs={{0.14/w}}
msky130_fd_pr__nfet_01v8 d g s b nshort_model l={{l}} w={{w}} nrd={{nrd}} nrs={{nrs}}
+ delvto={{sw_vth0_sky130_fd_pr__nfet_01v8}}
{cards}
.ends sky130_fd_pr__nfet_01v8
"""
SYNTHETIC_CARD = """.model nshort_model.{number} nmos
+ level=54 lmin={lmin} lmax={lmax} wmin={wmin} wmax={wmax} binunit=2 mobmod=0
+ toxe=4.148e-9 epsrox=3.9 lint=1e-8 wint=2e-8 vth0={vth0} u0=0.03 ua=0 ub=0
+ rdsw=100 wr=1 rsh=500
"""
SHORT_BIN = {"number": 1, "lmin": "1.5e-7", "lmax": "1e-6", "wmin": "4.2e-7", "wmax": "2e-6", "vth0": 0.4}
LONG_BIN = {"number": 2, "lmin": "1e-6", "lmax": "1e-5", "wmin": "2e-6", "wmax": "2e-5", "vth0": 0.6}


def synthetic_kit(folder, bins):
    combined = folder / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(SYNTHETIC_LIBRARY)
    (combined / "continuous" / "models_global.spice").write_text(".option scale=1.0u\n")
    (combined / "continuous" / "parameters_fet_tt.spice").write_text(".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.0}\n")
    cards = "".join(SYNTHETIC_CARD.format(**values) for values in bins)
    (combined / "continuous" / "models_fet.spice").write_text(SYNTHETIC_SUBCKT.format(cards=cards))


@pytest.mark.parametrize("order", ["short first", "long first"])
def test_bin_holds_the_device(tmp_path, monkeypatch, order):
    bins = [SHORT_BIN, LONG_BIN] if order == "short first" else [LONG_BIN, SHORT_BIN]
    synthetic_kit(tmp_path, bins)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    cases = [
        ((1.0, 0.5), "nshort_model.1"),
        ((5.0, 2.0), "nshort_model.2"),
        ((0.42, 0.15), "nshort_model.1"),  # both lower edges are held
        ((2.0, 1.0), "nshort_model.2"),  # upper edges belong to the next bin
    ]
    for (w, l), name in cases:
        assert read_device("nfet", w, l).card.name == name, f"w={w} l={l}"
    assert square_law_ron("nfet", 1.0, 0.5, VGS) != square_law_ron("nfet", 5.0, 2.0, VGS)


def test_no_bin_or_two_bins_raise(tmp_path, monkeypatch):
    synthetic_kit(tmp_path / "gap", [SHORT_BIN, LONG_BIN])
    synthetic_kit(tmp_path / "overlap", [SHORT_BIN, {**SHORT_BIN, "number": 3}])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "gap"))
    with pytest.raises(ModelError, match="found none"):
        read_device("nfet", 5.0, 0.5)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "overlap"))
    with pytest.raises(ModelError, match="nshort_model.1, nshort_model.3"):
        read_device("nfet", 1.0, 0.5)


def test_bins_at_an_edge_agree():
    below, above = read_device("nfet", 0.999, LENGTH), read_device("nfet", 1.0, LENGTH)
    assert (below.card.name, above.card.name) == ("nshort_model.40", "nshort_model.32")
    l_eff = LENGTH * above.scale - 2 * above.value("lint")
    w_eff = 1.0 * above.scale - 2 * above.value("wint")
    for name in ("vth0", "u0", "ua", "ub", "rdsw"):
        assert below.binned(name, l_eff, w_eff) == pytest.approx(above.binned(name, l_eff, w_eff), rel=1e-9), name


def test_bins_match_ngspice(tmp_path):
    devices = {
        "xa": ("nfet", 1.0, 0.15),
        "xb": ("nfet", 0.42, 0.18),
        "xc": ("pfet", 2.0, 0.15),
        "xd": ("pfet", 3.0, 0.5),
    }
    deck = ["* bins of the kit's 1.8 V devices", f".lib {kit_library()} tt"]
    for instance, (kind, w, l) in devices.items():
        deck.append(f"{instance} d g 0 0 sky130_fd_pr__{kind}_01v8 w={w} l={l}")
    deck += ["vd d 0 0.1", "vg g 0 1", ".control", "op", "showmod all", ".endc", ".end"]

    # Without hsa, ngspice closes both ends of a range and takes the first card that fits, so a size
    # on an edge can land in the bin below. The two cards give equal values there (checked above for
    # the DAC gate's nfet), so only the card's name differs.
    output = run_ngspice(tmp_path, deck, ["ngbehavior=hsa"]).stdout
    chosen = dict(re.findall(r"\b(x[a-d]):(\w+\.\d+)", output))
    for instance, (kind, w, l) in devices.items():
        assert instance in chosen, f"ngspice reported no model for {instance}:\n{output}"
        assert read_device(kind, w, l).card.name == chosen[instance], f"{kind} w={w} l={l}"
