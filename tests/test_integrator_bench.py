import importlib.util
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ngspice_run import bench_deck, figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "integrator.sp"
CASES = ROOT / "tests" / "cases"
STANDINS = [CASES / "integrator_standin.spice", CASES / "comparator_standin.spice", CASES / "dacdrive_standin.spice",
            CASES / "refs_standin.spice"]
VDD = 1.8
PERIOD = 97.65625e-9
PHI2 = 47.928125e-9  # the stand-in clock's phi2, from CLK falling through mid-supply and 1 ns to CLK rising
SAMPLE = 3.05e-9  # the bench's common-mode sampler, into each period


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "mod.toml").read_text())["spec"]
    return next(spec["max"] for spec in rows if spec["name"] == row)


def deck(standins=STANDINS, tau=3e-9, up=1e-6, down=1e-6, gain=0.1, offset=0.0, dev=0.0, plate=(0.0, 0.0)):
    lines = bench_deck(BENCH, standins, VDD)
    lines.insert(2, f".param int_tau={tau:g} int_up={up:g} int_down={down:g} int_gain={gain:g} int_offset={offset:g} "
                   f"int_dev={dev:g} int_plate_p={plate[0]:g} int_plate_n={plate[1]:g} cmp_delay=1n cmp_other=1n cmp_gain=1.5 drv_on1=0.2n drv_on0=0.2n drv_off1=0.2n "
                   f"drv_off0=0.2n ref_off=0 ref_track=0.5 ref_vpin=0.7 ref_i1=3.75u ref_i2=3.75u ref_c1=0.3 "
                   f"ref_c2=0.3 ref_idiv=2u")
    return lines


def read(folder, **values):
    return figures(run_ngspice(folder, deck(**values)).stdout)


def recovery(start, tau, gain):
    """The first period whose sample finds the output common mode within 10 mV of VCMO."""
    return math.ceil((tau * math.log(gain * abs(start - 0.7) / 10e-3) - SAMPLE) / PERIOD)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return read(tmp_path_factory.mktemp("integrator"))


# SETTLING: the error after phi2 is exp(-phi2 / tau) of the step

@pytest.mark.parametrize("error", [0.049, 0.051])
def test_settling_either_side_of_the_limit(tmp_path, error):
    tau = PHI2 / math.log(100 / error)
    found = read(tmp_path, tau=tau)
    assert found["settle_pct"] == pytest.approx(error, rel=0.03)
    assert (found["settle_pct"] <= limit("settle")) == (error < 0.05)


def test_step_is_the_largest_dac_step(typical):
    assert typical["v1_step_v"] == pytest.approx(0.25 * (-0.9 - VDD), rel=1e-3)


# COMMON-MODE RECOVERY, from VSSA and from VDDA

@pytest.mark.parametrize("up, down", [(2.0e-6, 1.0e-6), (1.0e-6, 2.0e-6)])
def test_recovery_is_the_slower_start_either_way(tmp_path, up, down):
    found = read(tmp_path, up=up, down=down)
    assert found["cm_recovery_from_0"] == recovery(0.0, up, 0.1)
    assert found["cm_recovery_from_1"] == recovery(VDD, down, 0.1)
    assert found["cm_recovery_periods"] == max(found["cm_recovery_from_0"], found["cm_recovery_from_1"])


@pytest.mark.parametrize("periods", [99, 101])
def test_recovery_either_side_of_the_limit(tmp_path, periods):
    tau = (periods * PERIOD + SAMPLE - 0.5 * PERIOD) / math.log(0.1 * 1.1 / 10e-3)
    found = read(tmp_path, up=tau / 2, down=tau)
    assert found["cm_recovery_periods"] == periods
    assert (found["cm_recovery_periods"] <= limit("cm_recovery")) == (periods < 100)


def test_a_common_mode_that_never_comes_within_10_mv_fails(tmp_path):
    found = read(tmp_path, offset=12e-3)
    assert found["cm_final_mv_from_0"] == pytest.approx(12, abs=0.1)
    assert found["cm_recovery_periods"] > limit("cm_recovery")


# SECOND OTA'S INPUT COMMON MODE

@pytest.mark.parametrize("dev", [49e-3, 51e-3, -51e-3])
def test_input_common_mode_either_side_of_the_limit(tmp_path, dev):
    found = read(tmp_path, dev=dev)
    assert found["in2_cm_dev_mv"] == pytest.approx(abs(dev) * 1e3, abs=0.05)
    assert (found["in2_cm_dev_mv"] <= limit("in2_cm_dev")) == (abs(dev) < 50e-3)


def test_an_integrator_without_its_input_nodes_fails(tmp_path):
    cell = tmp_path / "no_inputs.spice"
    text = STANDINS[0].read_text().replace("bvgp vgp vssa", "bvgp vgq vssa").replace("bvgn vgn vssa", "bvgn vgr vssa")
    cell.write_text(text)
    result = run_ngspice(tmp_path, deck(standins=[cell, *STANDINS[1:]]), check=False)
    assert result.returncode != 0 or "in2_cm_dev_mv = \n" in result.stdout


# CS2 RETURN: the larger distance of the two plates from VCMO, either plate and either sign

@pytest.mark.parametrize("plate, largest", [((6.5e-3, -2e-3), 6.5), ((2e-3, -6.7e-3), 6.7), ((-6.7e-3, 6.5e-3), 6.7),
                                            ((6.5e-3, 6.7e-3), 6.7)])
def test_cs2_return_is_the_farther_plate_either_side_of_the_limit(tmp_path, plate, largest):
    found = read(tmp_path, plate=plate)
    assert found["cs2_return_mv"] == pytest.approx(largest, abs=0.01)
    assert (found["cs2_return_mv"] <= limit("cs2_return")) == (largest < 6.6)


def test_an_integrator_without_its_cs2_plates_fails(tmp_path):
    cell = tmp_path / "no_plates.spice"
    cell.write_text(STANDINS[0].read_text().replace("bsp sp vssa", "bsp sq vssa"))
    result = run_ngspice(tmp_path, deck(standins=[cell, *STANDINS[1:]]), check=False)
    # signoff voids a run whose failed measure other lines use
    assert result.returncode != 0 or re.search(r"meas tran plate_p find v\(xint2\.sp\).* failed!", result.stdout)


# MODEL RECORD

def test_record_carries_the_drive_of_each_period(typical):
    for index in range(10, 39):
        assert typical[f"int1_drive_{index}"] in (pytest.approx(-VDD, abs=1e-3), pytest.approx(VDD, abs=1e-3))
    # the stand-in settles fully, so each output is the last plus a quarter of the drive
    for index in range(11, 39):
        step = typical[f"int1_out_{index}"] - typical[f"int1_out_{index - 1}"]
        assert step == pytest.approx(0.25 * typical[f"int1_drive_{index}"], abs=1e-4)


# SECONDS PER PERIOD, from the analysis time ngspice reports last and the periods the deck counts

def post():
    spec = importlib.util.spec_from_file_location("integrator_post", ROOT / "benches" / "integrator_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_seconds_per_period_from_the_last_total():
    log = "Total analysis time (seconds) = 2.5\nsimulated_periods = 100\nTotal analysis time (seconds) = 40\n"
    assert post().seconds_per_period(log) == pytest.approx(0.4)


@pytest.mark.parametrize("log", ["simulated_periods = 100\n", "Total analysis time (seconds) = 40\n",
                                 "Total analysis time (seconds) = 40\nsimulated_periods = 0\n"])
def test_a_log_without_a_timing_fails(log):
    with pytest.raises(ValueError):
        post().seconds_per_period(log)


def test_the_script_fails_without_its_log(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "integrator_post.py")], capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0 and "s_per_period" not in result.stdout
