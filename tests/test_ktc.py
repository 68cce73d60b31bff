import math

import numpy as np
import pytest
from scipy.integrate import quad

from borlap.analysis import ktc
from borlap.analysis.wrdata import RecordError

STEP = 24.4140625e-9  # T/4 at 10.24 MHz
PERIOD = 4 * STEP
CS1 = 0.35e-12
TT_RATIO = 0.131  # tau / step of the DAC gate on Cs1 at tt


def weights_by_integral(ratio, phase):
    """Weights of the breakpoints after a unit-step RC, each a numerical integral of its triangle."""
    weights = []
    for back in range(-1, int(40 * ratio) + 4):
        offset = phase + back  # steps from the breakpoint to the instant

        def integrand(delay):
            return max(0.0, 1 - abs(offset - delay)) * math.exp(-delay / ratio) / ratio

        low, high = max(0.0, offset - 1), offset + 1
        if high <= 0:
            continue
        corner = [offset] if low < offset < high else None
        weights.append(quad(integrand, low, high, points=corner, epsabs=1e-14, epsrel=1e-12)[0])
    return np.array(weights)


def monte_carlo(ratio, phase, count, seed, substeps=40):
    """Sample variance of unit trnoise after an RC of ratio steps, stepped in time over count runs at once."""
    rng = np.random.default_rng(seed)
    settle = int(math.ceil(12 * ratio)) + 2
    values = rng.standard_normal((settle + 2, count))
    output = values[0].copy()
    h = 1 / substeps
    decay = math.exp(-h / ratio) if ratio else 0.0

    # The update is exact for an input that is linear over the substep.
    def advance(output, start, end):
        slope = (end - start) / h
        return end - slope * ratio + (output - start + slope * ratio) * decay

    for step in range(settle):
        for sub in range(substeps):
            start = values[step] + (values[step + 1] - values[step]) * sub * h
            end = values[step] + (values[step + 1] - values[step]) * (sub + 1) * h
            output = advance(output, start, end)
    for sub in range(round(phase * substeps)):
        start = values[settle] + (values[settle + 1] - values[settle]) * sub * h
        end = values[settle] + (values[settle + 1] - values[settle]) * (sub + 1) * h
        output = advance(output, start, end)
    return float(np.var(output, ddof=1))


# KT/C

def test_ktc_of_cs1_by_hand():
    assert ktc.ktc_variance(CS1, 27) == pytest.approx(1.380649e-23 * 300.15 / 0.35e-12, rel=1e-12)
    assert math.sqrt(ktc.ktc_variance(CS1, 27)) == pytest.approx(108.8e-6, rel=1e-3)


def test_plan_figure_in_band():
    differential = 4 * ktc.ktc_variance(CS1, 27)
    assert math.sqrt(differential / 128) == pytest.approx(19.2e-6, rel=0.01)


def test_ktc_scales_with_kelvin():
    assert ktc.ktc_variance(CS1, 85) / ktc.ktc_variance(CS1, -40) == pytest.approx(358.15 / 233.15, rel=1e-12)


def test_resistance_from_density_by_hand():
    density = 4 * 1.380649e-23 * 300.15 * 9100
    assert ktc.switch_resistance(density, 27) == pytest.approx(9100, rel=1e-12)
    assert ktc.time_constant(9100, CS1) == pytest.approx(3.185e-9, rel=1e-12)


def test_bandwidth_time_constant_of_a_single_pole():
    tau = 3.2e-9
    density = 4 * 1.380649e-23 * 300.15 * tau / CS1
    assert ktc.bandwidth_time_constant(density, ktc.ktc_variance(CS1, 27)) == pytest.approx(tau, rel=1e-12)


@pytest.mark.parametrize("factor, inside", [(0.7499, False), (0.7501, True), (1.0199, True), (1.0201, False)])
def test_ktc_band_edges(factor, inside):
    assert ktc.within_ktc(factor * ktc.ktc_variance(CS1, 27), CS1, 27) is inside


@pytest.mark.parametrize("capacitance, temp_c", [(0, 27), (-CS1, 27), (math.nan, 27), (CS1, -273.15), (CS1, math.nan), (CS1, math.inf), ("0.35p", 27)])
def test_ktc_rejects(capacitance, temp_c):
    with pytest.raises(ValueError):
        ktc.ktc_variance(capacitance, temp_c)


@pytest.mark.parametrize("density, temp_c", [(0, 27), (-1e-16, 27), (math.nan, 27), (1e-16, -300)])
def test_resistance_rejects(density, temp_c):
    with pytest.raises(ValueError):
        ktc.switch_resistance(density, temp_c)


# STEP FACTOR

@pytest.mark.parametrize("phase", [0.0, 0.25, 0.5, 0.75])
def test_without_rc_is_the_two_framing_breakpoints(phase):
    assert ktc.step_factor(STEP, 0.0, phase) == pytest.approx((1 - phase) ** 2 + phase**2, rel=1e-15)


def test_breakpoint_is_twice_mid_step_without_rc():
    assert ktc.step_factor(STEP, 0.0, 0.0) / ktc.step_factor(STEP, 0.0, 0.5) == pytest.approx(2.0, rel=1e-15)


def test_mid_step_is_flat_to_skew():
    skew = 0.01
    mid = ktc.step_factor(STEP, 0.0, 0.5)
    assert ktc.step_factor(STEP, 0.0, 0.5 + skew) - mid == pytest.approx(2 * skew**2, rel=1e-9)
    assert ktc.step_factor(STEP, 0.0, skew) - ktc.step_factor(STEP, 0.0, 0.0) == pytest.approx(-2 * skew + 2 * skew**2, rel=1e-9)


@pytest.mark.parametrize("phase", [0.0, 0.5])
def test_small_tau_tends_to_no_rc(phase):
    assert ktc.step_factor(STEP, 1e-6 * STEP, phase) == pytest.approx(ktc.step_factor(STEP, 0.0, phase), abs=1e-5)


def test_long_tau_tends_to_white_noise_in_a_single_pole():
    # The waveform's density at low frequency is NA^2 step (two-sided), and a single pole passes 1 / (2 tau) of it.
    ratio = 50.0
    assert ktc.step_factor(STEP, ratio * STEP, 0.5) * 2 * ratio == pytest.approx(1.0, rel=0.02)


def test_phase_one_meets_phase_zero():
    tau = TT_RATIO * STEP
    assert ktc.step_factor(STEP, tau, 1 - 1e-12) == pytest.approx(ktc.step_factor(STEP, tau, 0.0), rel=1e-9)


@pytest.mark.parametrize("ratio", [0.02, TT_RATIO, 0.5, 2.0])
@pytest.mark.parametrize("phase", [0.0, 0.3, 0.5, 0.9])
def test_against_numerical_integral(ratio, phase):
    weights = weights_by_integral(ratio, phase)
    assert weights.sum() == pytest.approx(1.0, abs=1e-9)
    assert ktc.step_factor(STEP, ratio * STEP, phase) == pytest.approx(np.sum(weights**2), rel=1e-9)


@pytest.mark.parametrize("ratio, phase, seed", [(0.0, 0.5, 1), (TT_RATIO, 0.5, 2), (TT_RATIO, 0.0, 3), (1.0, 0.25, 4)])
def test_against_monte_carlo(ratio, phase, seed):
    count = 40_000
    found = monte_carlo(ratio, phase, count, seed)
    expected = ktc.step_factor(STEP, ratio * STEP, phase)
    assert found / expected == pytest.approx(1.0, abs=ktc.variance_tolerance(count))


def test_monte_carlo_tells_the_phases_apart():
    count = 40_000
    mid = monte_carlo(TT_RATIO, 0.5, count, 5)
    breakpoint = ktc.step_factor(STEP, TT_RATIO * STEP, 0.0)
    assert abs(mid / breakpoint - 1) > ktc.variance_tolerance(count)


# AMPLITUDE

def test_amplitude_without_rc_by_hand():
    target = ktc.ktc_variance(CS1, 27)
    assert ktc.trnoise_amplitude(target, STEP, 0.0, 0.5) == pytest.approx(math.sqrt(2 * target), rel=1e-15)
    assert ktc.trnoise_amplitude(target, STEP, 0.0, 0.0) == pytest.approx(math.sqrt(target), rel=1e-15)


def test_amplitude_gives_the_target_back():
    target, tau = 9.58e-9, TT_RATIO * STEP
    amplitude = ktc.trnoise_amplitude(target, STEP, tau, 0.5)
    assert amplitude**2 * ktc.step_factor(STEP, tau, 0.5) == pytest.approx(target, rel=1e-12)


def test_amplitude_limits_just_inside():
    assert ktc.trnoise_amplitude(1e-30, STEP, 0.0, 0.5) > 0
    assert ktc.trnoise_amplitude(1e-9, 1e-18, 0.0, 0.5) > 0
    assert ktc.trnoise_amplitude(1e-9, STEP, 0.0, 0.0) > 0
    assert ktc.trnoise_amplitude(1e-9, STEP, 0.0, 1 - 1e-12) > 0


@pytest.mark.parametrize(
    "variance, step, tau, phase",
    [
        (0.0, STEP, 0.0, 0.5),
        (-1e-9, STEP, 0.0, 0.5),
        (math.nan, STEP, 0.0, 0.5),
        (math.inf, STEP, 0.0, 0.5),
        (1e-9, 0.0, 0.0, 0.5),
        (1e-9, -STEP, 0.0, 0.5),
        (1e-9, math.nan, 0.0, 0.5),
        (1e-9, STEP, -1e-15, 0.5),
        (1e-9, STEP, math.nan, 0.5),
        (1e-9, STEP, math.inf, 0.5),
        (1e-9, STEP, 0.0, -1e-12),
        (1e-9, STEP, 0.0, 1.0),
        (1e-9, STEP, 0.0, math.nan),
        (1e-9, STEP, 0.0, "mid"),
    ],
)
def test_amplitude_rejects(variance, step, tau, phase):
    with pytest.raises(ValueError):
        ktc.trnoise_amplitude(variance, step, tau, phase)


# INSTANTS

def test_instants_by_hand():
    instants = ktc.sampling_instants(PERIOD, STEP, 0.5, 3)
    assert instants == pytest.approx([4.5 * STEP, 8.5 * STEP, 12.5 * STEP], rel=1e-15)
    assert ktc.sampling_instants(PERIOD, STEP, 0.0, 1, start=0.0) == pytest.approx([0.0])


@pytest.mark.parametrize(
    "period, phase, count, start",
    [
        (4.5 * STEP, 0.5, 3, None),
        (PERIOD, 0.5, 3, 0.3 * STEP),
        (PERIOD, 0.5, 3, -PERIOD),
        (PERIOD, 1.0, 3, None),
        (PERIOD, 0.5, 0, None),
        (PERIOD, 0.5, 2.0, None),
        (PERIOD, 0.5, True, None),
    ],
)
def test_instants_reject(period, phase, count, start):
    with pytest.raises(ValueError):
        ktc.sampling_instants(period, STEP, phase, count, start)


# VARIANCE CHECK

def scaled(count, ratio, seed=1):
    """count samples whose sample variance is exactly ratio."""
    values = np.random.default_rng(seed).standard_normal(count)
    return values * math.sqrt(ratio / np.var(values, ddof=1))


def test_tolerance_by_hand():
    assert ktc.variance_tolerance(2048) == pytest.approx(4 * math.sqrt(2 / 2048), rel=1e-15)
    assert ktc.variance_tolerance(2048) == pytest.approx(0.125, rel=1e-12)


@pytest.mark.parametrize("ratio, agrees", [(0.8749, False), (0.8751, True), (1.1249, True), (1.1251, False)])
def test_variance_check_edges(ratio, agrees):
    assert ktc.variance_agrees(scaled(2048, ratio), 1.0) is agrees


def test_variance_check_rejects_twice():
    assert not ktc.variance_agrees(scaled(2048, 2.0), 1.0)
    assert not ktc.variance_agrees(scaled(2048, 0.5), 1.0)


@pytest.mark.parametrize("values", [[], [1.0], [[1.0, 2.0], [3.0, 4.0]], [1.0, math.nan, 2.0]])
def test_variance_rejects_samples(values):
    with pytest.raises(ValueError):
        ktc.sample_variance(values)


@pytest.mark.parametrize("target", [0.0, -1.0, math.nan])
def test_variance_rejects_target(target):
    with pytest.raises(ValueError):
        ktc.variance_agrees([1.0, 2.0, 3.0], target)


# WRDATA

def write(folder, text):
    path = folder / "wave.txt"
    path.write_text(text)
    return path


def test_reads_and_interpolates_by_hand(tmp_path):
    path = write(tmp_path, " 0.00000000e+00  0.00000000e+00 \n 1.00000000e-09  2.00000000e-03 \n 2.00000000e-09  0.00000000e+00 \n")
    assert ktc.sample_wrdata(path, [0.0, 0.5e-9, 1.5e-9, 2e-9]) == pytest.approx([0.0, 1e-3, 1e-3, 0.0], rel=1e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        ktc.sample_wrdata(tmp_path / "absent.txt", [0.0])


@pytest.mark.parametrize(
    "text, words",
    [
        ("", "fewer than two"),
        ("\n  \n", "fewer than two"),
        ("0 0.9\n1e-9 0.9x\n", "not a number"),
        ("0 0.9\n1e-9\n", "fields, expected 2"),
        ("0 0.9 0.9\n", "fields, expected 2"),
        ("0 0.9\n1e-9 0.9\n1e-9 0.9\n", "does not increase"),
        ("0 0.9\n2e-9 0.9\n1e-9 0.9\n", "does not increase"),
        ("0 0.9\n1e-9 nan\n", "not finite"),
        ("0 0.9\n1e-9 inf\n", "not finite"),
    ],
)
def test_garbled_file_fails(tmp_path, text, words):
    with pytest.raises(RecordError, match=words):
        ktc.sample_wrdata(write(tmp_path, text), [0.0])


@pytest.mark.parametrize("instants", [[-1e-12], [2e-9 + 1e-18], [0.5e-9, 3e-9]])
def test_instants_outside_the_run_fail(tmp_path, instants):
    path = write(tmp_path, "0 0.9\n1e-9 0.9\n2e-9 0.9\n")
    with pytest.raises(RecordError, match="outside"):
        ktc.sample_wrdata(path, instants)


@pytest.mark.parametrize("instants", [[], [math.nan], [[0.0]]])
def test_bad_instants_fail(tmp_path, instants):
    path = write(tmp_path, "0 0.9\n1e-9 0.9\n")
    with pytest.raises(RecordError):
        ktc.sample_wrdata(path, instants)
