import dataclasses
import math

import pytest

from borlap.model.integrator_fit import Fit, compare, fit, main, predict, read_record
from borlap.model.loop import Integrator

PREDICTED = predict(60.0, 0.25)
LEAK = 1 - PREDICTED.pole


def ramp(integrator, drive, count=64, start=-0.02):
    outputs = [start]
    for _ in range(count - 1):
        outputs.append(integrator.step(outputs[-1], (drive,)))
    return outputs


def write_record(folder, lines):
    path = folder / "record.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_fit_recovers_the_model_integrator():
    integrator = Integrator((0.25,), 60.0)
    keep, (weight,) = integrator.coefficients()
    found = fit(ramp(integrator, 0.1), 0.1)
    assert abs(found.pole - keep) < 1e-9
    assert abs(found.gain - weight) < 1e-9
    assert found.residual < 1e-12


def test_fit_recovers_the_model_under_a_toggling_dac():
    """The loop's own record: the input at zero and the DAC at -+VDDA as the bit alternates, plus an offset."""
    integrator = Integrator((0.25,), 66.0)
    keep, (weight,) = integrator.coefficients()
    drives, outputs = [0.0], [0.1]
    for index in range(1, 30):
        drives.append(-1.8 if index % 3 else 1.8)
        outputs.append(integrator.step(outputs[-1], (drives[-1],)) + 2e-4)
    found = fit(outputs, drives)
    assert abs(found.pole - keep) < 1e-9
    assert abs(found.gain - weight) < 1e-9


def test_hand_values_at_60_db():
    mu = 1e-3
    pole = (1 + mu) / (1 + 1.25 * mu)
    gain = 0.25 / (1 + 1.25 * mu)
    assert pole == pytest.approx(4004 / 4005, abs=1e-15)  # 1.001 / 1.00125
    assert gain == pytest.approx(200 / 801, abs=1e-15)  # 0.25 / 1.00125
    assert abs(PREDICTED.pole - pole) < 1e-12
    assert abs(PREDICTED.gain - gain) < 1e-12


@pytest.mark.parametrize("error, passes", [(0.0049, True), (-0.0049, True), (0.0051, False), (-0.0051, False)])
def test_gain_limit(error, passes):
    fitted = dataclasses.replace(PREDICTED, gain=PREDICTED.gain * (1 + error))
    misses = compare(fitted, PREDICTED)
    if passes:
        assert misses == []
    else:
        assert len(misses) == 1 and misses[0].startswith("gain")


@pytest.mark.parametrize("ratio, passes", [(1.49, True), (1 / 1.49, True), (1.51, False), (1 / 1.51, False)])
def test_leak_limit(ratio, passes):
    fitted = dataclasses.replace(PREDICTED, pole=1 - ratio * LEAK)
    misses = compare(fitted, PREDICTED)
    if passes:
        assert misses == []
    else:
        assert len(misses) == 1 and misses[0].startswith("leak")


@pytest.mark.parametrize("fitted, predicted", [
    (Fit(1.0, PREDICTED.gain), PREDICTED),
    (Fit(1 + LEAK, PREDICTED.gain), PREDICTED),
    (PREDICTED, predict(math.inf, 0.25)),
    (Fit(math.nan, PREDICTED.gain), PREDICTED),
    (Fit(PREDICTED.pole, math.nan), PREDICTED),
])
def test_no_leak_or_no_number_misses(fitted, predicted):
    misses = compare(fitted, predicted)
    assert len(misses) == 1 and "no comparison" in misses[0]


def test_record_is_read_past_other_lines(tmp_path):
    outputs = ramp(Integrator((0.25,), 60.0), -0.3, count=5)
    lines = ["Circuit: integrator", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "vcm = 9.000000e-01"]
    for index, value in enumerate(outputs, 10):
        lines += [f"int1_out_{index} = {value:e}", f"int1_drive_{index} = -3.000000e-01", f"int2_out_{index} = 1"]
    found, drives = read_record(write_record(tmp_path, lines), "int1")
    assert drives == [-0.3] * 5
    assert found == pytest.approx(outputs, rel=1e-6)


@pytest.mark.parametrize("lines, words", [
    (["int1_out_0 = 0", "int1_out_1 = 0.1", "int1_out_2 = 0.2", "int1_out_3 = 0.3"], "int1_drive_0 is missing"),
    (["int1_out_4 = 0", "int1_out_6 = 0.1", "int1_out_7 = 0.2", "int1_out_8 = 0.3"]
     + [f"int1_drive_{index} = 0.1" for index in range(4, 9)], "int1_out_5 is missing"),
    (["int1_out_0 = 0", "int1_out_1 = 0.1", "int1_out_2 = 0.2v", "int1_out_3 = 0.3"]
     + [f"int1_drive_{index} = 0.1" for index in range(4)], "int1_out_2"),
    (["int1_out_0 = 0", "int1_out_1 = 0.1", "int1_out_2 = 0.2"] + [f"int1_drive_{index} = 0.1" for index in range(3)],
     "too few"),
    (["int2_out_0 = 0"], "no int1_out"),
])
def test_bad_record_fails(tmp_path, lines, words):
    with pytest.raises(ValueError, match=words):
        read_record(write_record(tmp_path, lines), "int1")


@pytest.mark.parametrize("outputs, drive, words", [
    ([0.0, 0.1, 0.2], 0.1, "too few"),
    ([0.4] * 8, 0.1, "undetermined"),
    ([0.0, 0.1, 0.2, 0.3], [0.1, 0.1], "one per output"),
    ([0.0, 0.1, math.nan, 0.3], 0.1, "output 2"),
    ([0.0, 0.1, 0.2, 0.3], 0.0, "drive"),
])
def test_bad_fit_input_fails(outputs, drive, words):
    with pytest.raises(ValueError, match=words):
        fit(outputs, drive)


def test_command_line_passes_a_record_of_the_model_and_fails_a_bad_one(tmp_path):
    integrator = Integrator((0.25,), 70.0, 0.2)
    outputs = [0.1]
    lines = []
    for index in range(1, 24):
        drive = -1.8 if index % 2 else 1.8
        outputs.append(integrator.step(outputs[-1], (drive,)))
        lines += [f"int1_out_{index} = {outputs[-1]:.9e}", f"int1_drive_{index} = {drive}"]
    record = write_record(tmp_path, lines)
    assert main([str(record), "--gain-db", "70", "--ratio", "0.25", "--parasitic", "0.2"]) == 0
    assert main([str(record), "--gain-db", "60", "--ratio", "0.25", "--parasitic", "0.2"]) == 1
    assert main([str(tmp_path / "missing.log"), "--gain-db", "70", "--ratio", "0.25"]) == 1
