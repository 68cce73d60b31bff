import math
import tomllib
from pathlib import Path

import pytest

from borlap.analysis.ngspice import SimulationError
from ngspice_run import bench_deck, figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dac.sp"
CLOCK = ROOT / "tests" / "cases" / "clkgen_standin.spice"
COMPARATOR = ROOT / "tests" / "cases" / "comparator_standin.spice"
SWITCH = ROOT / "tests" / "cases" / "switch_standin.spice"
DRIVE = ROOT / "tests" / "cases" / "dacdrive_standin.spice"
VDD = 1.8
LATE = 0.7  # the stand-in's PHI1DB rises this long after phi1 falls


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "mod.toml").read_text())["spec"]
    return next(spec["min"] for spec in rows if spec["name"] == row)


def read(folder, gap12=2.0, gap21=2.0, on1=0.3, on0=0.3, off1=0.3, off0=0.3, drive=DRIVE):
    deck = bench_deck(BENCH, [CLOCK, COMPARATOR, SWITCH, drive], VDD)
    deck.insert(2, f".param ck_gap12={gap12}n ck_gap21={gap21}n ck_lead1=1.5n ck_lead2=1.5n ck_late={LATE}n "
                   f"cmp_delay=1n cmp_other=1n cmp_gain=1.5 sw_r0=1k sw_slope=0 sw_main=0.5 sw_boost=0.5 "
                   f"drv_on1={on1}n drv_on0={on0}n drv_off1={off1}n drv_off0={off0}n")
    return figures(run_ngspice(folder, deck).stdout)


# The stand-in's phi2 rises gap12 after phi1 falls and falls gap21 before phi1 rises; each gate turns on when its
# pfet enable falls, drv_on after phi2 rises, and off when its nfet enable falls, drv_off after phi2 falls.

@pytest.mark.parametrize("off", [0.49, 0.51])
def test_break_either_side_of_the_limit(tmp_path, off):
    found = read(tmp_path, off1=off, off0=off)
    assert found["break_high_ns"] == pytest.approx(2.0 - off, abs=0.02)
    assert found["gap_ns"] == found["break_high_ns"] or found["gap_ns"] == found["break_low_ns"]
    assert (found["gap_ns"] >= limit("dac_gap")) == (off < 0.5)


@pytest.mark.parametrize("gap12", [1.19, 1.21])
def test_make_either_side_of_the_limit(tmp_path, gap12):
    found = read(tmp_path, gap12=gap12)
    assert found["make_high_ns"] == pytest.approx(gap12 + 0.3, abs=0.02)
    assert (found["gap_ns"] >= limit("dac_gap")) == (gap12 > 1.2)


@pytest.mark.parametrize("on1, on0", [(0.3, 0.6), (0.6, 0.3)])
def test_make_is_the_worse_bit_either_way(tmp_path, on1, on0):
    found = read(tmp_path, gap12=1.0, on1=on1, on0=on0)
    assert found["make_high_ns"] == pytest.approx(1.0 + on1, abs=0.02)
    assert found["make_low_ns"] == pytest.approx(1.0 + on0, abs=0.02)
    assert found["gap_ns"] == pytest.approx(1.3, abs=0.02)


@pytest.mark.parametrize("off1, off0", [(0.2, 0.7), (0.7, 0.2)])
def test_break_is_the_worse_bit_either_way(tmp_path, off1, off0):
    found = read(tmp_path, off1=off1, off0=off0)
    assert found["break_high_ns"] == pytest.approx(2.0 - off1, abs=0.02)
    assert found["break_low_ns"] == pytest.approx(2.0 - off0, abs=0.02)
    assert found["gap_ns"] == pytest.approx(1.3, abs=0.02)


@pytest.mark.parametrize("gap12, gap21", [(1.0, 3.0), (3.0, 1.0)])
def test_gap_is_the_worse_side_either_way(tmp_path, gap12, gap21):
    found = read(tmp_path, gap12=gap12, gap21=gap21)
    assert found["gap_ns"] == pytest.approx(min(gap12 + 0.3, gap21 - 0.3), abs=0.02)


def test_turn_on_is_read_against_the_late_complement_too(tmp_path):
    found = read(tmp_path, gap12=1.5, on1=0.4, on0=0.4)
    assert found["after_switch_ns"] == pytest.approx(1.5 + 0.4 - LATE, abs=0.02)


@pytest.mark.parametrize("on1, on0, worse", [(0.5, 0.5, "low"), (0.5, 1.5, "high")])
def test_an_overlap_shows_as_the_plate_charge_by_hand(tmp_path, on1, on0, worse):
    # phi2 rises 2 ns before phi1 falls, so the sampling switch (1 kohm) and the DAC gate (1 kohm) both hold the p plate
    # from the enable's rise to phi1's fall. The plate (0.35 pF) moves from VCM + 0.2 V towards the middle of that and
    # the rail with a time constant of 500 ohm x 0.35 pF, and the source gives (1.1 - v) / 1 kohm: towards VDDA for a
    # held 1, towards VSSA, which is further, for a held 0.
    vsrc, tau = 1.1, 0.175e-9

    def charge_fc(rail, on):
        step, overlap = abs(vsrc - (vsrc + rail) / 2), (2.0 - on) * 1e-9
        return 1e15 * step * (overlap - tau * (1 - math.exp(-overlap / tau))) / 1e3

    found = read(tmp_path, gap12=-2.0, on1=on1, on0=on0, off1=on1, off0=on0)
    assert found["kick_high_fc"] == pytest.approx(charge_fc(VDD, on1), rel=0.1)
    assert found["kick_low_fc"] == pytest.approx(charge_fc(0.0, on0), rel=0.1)
    assert found["kick_fc"] == found[f"kick_{worse}_fc"]


def test_no_overlap_leaves_little_charge(tmp_path):
    assert read(tmp_path, gap12=2.0)["kick_fc"] < 5


def test_plates_reach_their_rails_and_the_idle_enable_stays_low(tmp_path):
    found = read(tmp_path)
    assert found["plate_err_mv"] < 0.01
    assert found["idle_mv"] < 1


def test_a_drive_without_the_low_enable_fails(tmp_path):
    cell = tmp_path / "no_d0.spice"
    cell.write_text("".join(line for line in DRIVE.read_text().splitlines(True) if not line.startswith("e0bo")))
    with pytest.raises(SimulationError, match="make"):
        read(tmp_path, drive=cell)
