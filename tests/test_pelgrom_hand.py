import re
import statistics
from pathlib import Path

import pytest

from borlap.analysis.pelgrom import finger_sigma, pair_sigma, pelgrom_offset, reference_slope
from borlap.analysis.switch_ron import ModelError
from borlap.primitives.diff_pair import diff_pair
from ngspice_run import copy_kit, figures, kit_library, run_ngspice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "pair_offset.sp"
FACTOR = 1.5
REFERENCE = {"kind": "pfet", "w": 8.75, "l": 1.0, "fingers": 8}
CORNERS = {"tt": (1.8, 27), "ss": (1.62, 85), "ff": (1.98, -40)}
SAMPLES = 30
SEED = 1


def within(measured, estimated):
    return 1 / FACTOR <= measured / estimated <= FACTOR


def sample_deck(cell, corner):
    """The bench's circuit copied SAMPLES times into one deck, each copy with its own mismatch draws.

    One ngspice run holds all samples, which takes seconds where SAMPLES separate runs take minutes.
    """
    lines = BENCH.read_text().splitlines()
    body = lines[1:lines.index(".control")]
    circuit = [line for line in body if not line.startswith((".param", "vdd "))]
    vdd, temp = CORNERS[corner]
    deck = [
        f"* {SAMPLES} samples of {BENCH.name} at {corner}",
        f".lib {kit_library()} {corner}_mm",
        f".option seed={SEED}",
        f".param vdd={vdd}",
        f".temp {temp}",
        f".include {cell}.spice",
        *(line for line in body if line.startswith(".param")),
        ".subckt sample vdd",
        *circuit,
        ".ends sample",
        "vdd vdd 0 {vdd}",
        *(f"xsample{index} vdd sample" for index in range(SAMPLES)),
        ".control",
        "op",
        *(f'echo "offset_{index} = $&v(xsample{index}.vid)"' for index in range(SAMPLES)),
        ".endc",
        ".end",
    ]
    return deck


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    sigmas = {}
    for corner in CORNERS:
        folder = tmp_path_factory.mktemp(f"pair_samples_{corner}")
        cell = diff_pair(**REFERENCE, out=folder)
        assert cell.name in BENCH.read_text()
        found = figures(run_ngspice(folder, sample_deck(cell.name, corner), ["ngbehavior=hsa"]).stdout)
        offsets = [1000 * found[f"offset_{index}"] for index in range(SAMPLES)]
        assert len(set(offsets)) == SAMPLES, "the copies did not get their own draws"
        sigmas[corner] = statistics.stdev(offsets)
    return sigmas


@pytest.fixture(scope="module")
def estimated():
    return {corner: 1000 * pelgrom_offset(**REFERENCE, corner=corner) for corner in CORNERS}


# BENCH AGAINST THE HAND ESTIMATE

@pytest.mark.parametrize("corner", CORNERS)
def test_sigma_within_factor_of_pelgrom(measured, estimated, corner):
    ratio = measured[corner] / estimated[corner]
    assert within(measured[corner], estimated[corner]), f"{measured[corner]:.3f} mV is {ratio:.2f} times the estimate {estimated[corner]:.3f} mV"


@pytest.mark.parametrize("area_factor", [0.25, 4.0])
def test_wrong_area_falls_outside(measured, area_factor):
    wrong = 1000 * pelgrom_offset("pfet", REFERENCE["w"] * area_factor, REFERENCE["l"], REFERENCE["fingers"])
    assert not within(measured["tt"], wrong), f"{measured['tt']:.3f} mV against {wrong:.3f} mV at {area_factor:g} times the area"


def test_estimate_is_the_kit_slope_over_the_root_area():
    # sw_mm_vth0 of the pfet is 5.856 mV um in models_global.spice, for every bin
    finger = finger_sigma("pfet", 8.75, 1.0)
    assert finger.card == "pshort_model.4"
    assert finger.sigma == pytest.approx(5.856e-3 / (8.75 * 1.0) ** 0.5, rel=1e-9)
    assert pelgrom_offset("pfet", 8.75, 1.0, 8) == pytest.approx(2**0.5 * 5.856e-3 / 70**0.5, rel=1e-9)


def test_fingers_combine_by_their_share_of_current():
    equal = pair_sigma("pfet", [(8.75, 1.0)] * 8, [(8.75, 1.0)] * 8)
    assert equal.sigma_a == pytest.approx(finger_sigma("pfet", 8.75, 1.0).sigma / 8**0.5, rel=1e-9)
    one_wide = pair_sigma("pfet", [(17.5, 1.0)], [(8.75, 1.0)] * 2)
    assert one_wide.sigma_a == pytest.approx(one_wide.sigma_b, rel=1e-9)


def test_nfet_carries_the_kit_geometry_factors():
    # The nfet's draw sits in swx_vth and delvto scales it by three terms in 1/l, 1/w and 1/(w l).
    finger = finger_sigma("nfet", 8.0, 1.0)
    scale = (0.008 * 8 / 1.0 + 0.992) * (0.035 * 7 / 8.0 + 0.965) * (0.001 * 56 / 8.0 + 0.999)
    assert finger.sigma == pytest.approx(3.356e-3 / 8.0**0.5 * scale, rel=1e-9)


# REFERENCE MODELS

def test_reference_bins_at_one_micron_use_the_same_slope():
    card, slope = reference_slope("pfet", 5.0, 1.0)
    assert card == "sky130_fd_pr__pfet_01v8__model.19"
    assert slope == pytest.approx(finger_sigma("pfet", 5.0, 1.0).sigma * 5.0**0.5, rel=1e-9)


def test_reference_bins_at_short_length_use_a_larger_slope():
    _, slope = reference_slope("pfet", 1.0, 0.15)
    assert slope == pytest.approx(7.356e-3)


def test_reference_models_hold_no_bin_for_the_pair():
    with pytest.raises(ModelError, match="found none"):
        reference_slope("pfet", REFERENCE["w"], REFERENCE["l"])


# KIT FILES

def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError, match="PDK_ROOT"):
        pelgrom_offset(**REFERENCE)
    with pytest.raises(ModelError, match="PDK_ROOT"):
        reference_slope("pfet", 5.0, 1.0)


def test_wrong_kit_raises(tmp_path, monkeypatch):
    (tmp_path / "nokit" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match="no model library"):
        pelgrom_offset(**REFERENCE)


def test_missing_global_parameters_raise(tmp_path, monkeypatch):
    kit = copy_kit(tmp_path)
    (kit / "libs.tech" / "combined" / "continuous" / "models_global.spice").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match="models_global.spice is missing"):
        pelgrom_offset(**REFERENCE)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03", "sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-0x3", "cannot parse"),
        ("sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03", "sw_mm_vth0_sky130_fd_pr__pfet_01v8_typo = 5.856e-03", "not defined"),
    ],
)
def test_garbled_slope_raises(tmp_path, monkeypatch, old, new, message):
    kit = copy_kit(tmp_path)
    edit(kit / "libs.tech" / "combined" / "continuous" / "models_global.spice", old, new)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match=message):
        pelgrom_offset(**REFERENCE)


def pfet_delvto(kit):
    models = kit / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    text = models.read_text()
    start = text.index(".subckt  sky130_fd_pr__pfet_01v8 ")
    match = re.compile(r"^\+ delvto = .*$", re.MULTILINE).search(text, start)
    return models, text, match


def test_delvto_without_a_draw_raises(tmp_path, monkeypatch):
    models, text, match = pfet_delvto(copy_kit(tmp_path))
    models.write_text(text[:match.start()] + "+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8}" + text[match.end():])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match="no agauss draw"):
        pelgrom_offset(**REFERENCE)


def test_draw_on_another_parameter_raises(tmp_path, monkeypatch):
    models, text, match = pfet_delvto(copy_kit(tmp_path))
    mulu0 = "\n+ mulu0 = {1+0.01*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}"
    models.write_text(text[:match.end()] + mulu0 + text[match.end():])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match="mulu0 has a mismatch draw"):
        pelgrom_offset(**REFERENCE)


def test_device_outside_every_bin_raises():
    with pytest.raises(ModelError, match="found none"):
        pelgrom_offset("pfet", 0.3, 1.0, 8)
    with pytest.raises(ModelError, match="found none"):
        pelgrom_offset("pfet", 8.75, 30.0, 8)


def test_missing_reference_file_raises(tmp_path, monkeypatch):
    kit = copy_kit(tmp_path, reference=True)
    (kit / "libs.ref" / "sky130_fd_pr" / "spice" / "sky130_fd_pr__pfet_01v8__mismatch.corner.spice").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match="mismatch.corner.spice is missing"):
        reference_slope("pfet", 5.0, 1.0)


@pytest.mark.parametrize(
    "name, old, new, message",
    [
        ("sky130_fd_pr__pfet_01v8__mismatch.corner.spice", "vth0_slope=5.856e-03", "vth0_slope=5.856e-0x3", "not a number"),
        ("sky130_fd_pr__pfet_01v8__mismatch.corner.spice", "vth0_slope=5.856e-03", "vth0_slopes=5.856e-03", "not defined"),
        ("sky130_fd_pr__pfet_01v8.pm3.spice", "lmin = 9.95e-07 lmax = 1.005e-06 wmin = 4.995e-06", "lmin = 9.95e-07 lmax = 1.005e-06 wmin = 4.995e-0x6", "no readable wmin"),
    ],
)
def test_garbled_reference_file_raises(tmp_path, monkeypatch, name, old, new, message):
    kit = copy_kit(tmp_path, reference=True)
    edit(kit / "libs.ref" / "sky130_fd_pr" / "spice" / name, old, new)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ModelError, match=message):
        reference_slope("pfet", 5.0, 1.0)
