import dataclasses
import math

import numpy as np
import pytest

from borlap.analysis.spectrum import Bins, coherent_bin, power_spectrum, sndr
from borlap.model.loop import (
    FS,
    Capacitors,
    Integrator,
    Loop,
    OtaNoise,
    flicker_sequence,
    sampled_variance,
    simulate,
    sine,
)

LONG = 2**18


# INTEGRATOR EQUATION


def test_integrator_three_samples_by_hand():
    # A = 100, g = 1/4: (1 + mu) / (1 + (1 + g) mu) = 1.01 / 1.0125 and g / (1 + (1 + g) mu) = 0.25 / 1.0125
    keep, weight = 1.01 / 1.0125, 0.25 / 1.0125
    integrator = Integrator((0.25,), gain_db=40.0)
    expected, output = [0.24691358, 0.36976071, 0.31946500], 0.0
    for value, wanted in zip((1.0, 0.5, -0.2), expected):
        output = integrator.step(output, (value,))
        assert output == pytest.approx(wanted, abs=1e-8)
    found_keep, (found_weight,) = integrator.coefficients()
    assert (found_keep, found_weight) == pytest.approx((keep, weight))


def test_loop_three_periods_by_hand():
    # Both OTAs at 40 dB. First: g = 1/4, so 1.01/1.0125 and 0.25/1.0125. Second: g = 1/2 and 1/4 on one
    # virtual ground, so 1 + 1.75 x 0.01 = 1.0175 below 1.01, 0.5 and 0.25.
    record = simulate(Loop(gain_db=(40, 40)), [0.3, -0.2, 0.1])
    keep1, weight1 = 1.01 / 1.0125, 0.25 / 1.0125
    keep2, weight_v1, weight_dac = 1.01 / 1.0175, 0.5 / 1.0175, 0.25 / 1.0175
    v1 = [weight1 * (0.3 - 1.8)]
    v2 = [-weight_dac * 1.8]
    v1.append(keep1 * v1[0] + weight1 * (-0.2 + 1.8))
    v2.append(keep2 * v2[0] + weight_v1 * v1[0] + weight_dac * 1.8)
    v1.append(keep1 * v1[1] + weight1 * (0.1 + 1.8))
    v2.append(keep2 * v2[1] + weight_v1 * v1[1] + weight_dac * 1.8)
    assert list(record.bits) == [1, -1, -1]
    assert record.v1 == pytest.approx(v1, abs=1e-12)
    assert record.v2 == pytest.approx(v2, abs=1e-12)
    assert v1 == pytest.approx([-0.37037037, 0.02560586, 0.49467844], abs=1e-7)
    assert v2 == pytest.approx([-0.44226044, -0.17874029, 0.27742036], abs=1e-7)


def test_parasitic_only_adds_to_the_leak():
    plain = Integrator((0.25,), 40.0).coefficients()
    loaded = Integrator((0.25,), 40.0, parasitic=0.2).coefficients()
    assert loaded[0] == pytest.approx(1.01 / (1 + 1.45 * 0.01))
    assert loaded[1][0] < plain[1][0]
    assert Integrator((0.25,), math.inf, parasitic=0.2).coefficients() == (1.0, (0.25,))


# SQNR AGAINST THE SECOND-ORDER FORMULA


def formula_db(level_dbfs, counted, count, osr=128):
    """Functional-blocks thesis, section 3.1, equations 3.11 and 3.12, for levels of +-1.

    The thesis's 6.02 N + 1.76 form takes a full-scale amplitude of 2^N delta / 2, which for one bit is twice the
    real one, so the signal power is written from the amplitude itself. The window is accounted for by taking the
    noise in the bins the band sum counts rather than the integral over the band.
    """
    delta = 2.0
    signal = 10 ** (level_dbfs / 10) / 2
    noise = math.pi**4 * delta**2 / (60 * osr**5)
    exact = delta**2 / 12 * 2 / count * np.sum((2 * np.sin(np.pi * np.asarray(counted) / count)) ** 4)
    band = delta**2 / 12 * 2 / count * np.sum((2 * np.sin(np.pi * np.arange(1, count // (2 * osr) + 1) / count)) ** 4)
    assert exact / band == pytest.approx(1, abs=0.03)
    assert band / noise == pytest.approx(1, abs=0.01)
    return 10 * math.log10(signal / exact)


def quantization_only(level_dbfs):
    signal_bin = coherent_bin(12.5e3, FS, LONG)
    bits = simulate(Loop(), sine(level_dbfs, signal_bin, LONG, warmup=100)).bits[100:]
    spectrum = power_spectrum(bits)
    bins = Bins(LONG, signal_bin, 128)
    harmonics = {b for group in bins.harmonics_in(0, bins.edge).values() for b in group}
    counted = [b for b in bins.noise if b not in harmonics]
    measured = 10 * math.log10(spectrum[list(bins.signal)].sum() / spectrum[counted].sum())
    return measured, formula_db(level_dbfs, counted, LONG)


@pytest.mark.parametrize("level", [-20, -12, -9])
def test_ideal_loop_against_the_formula(level):
    measured, predicted = quantization_only(level)
    assert measured == pytest.approx(predicted, abs=3.0)


@pytest.mark.xfail(strict=True, reason="at -6 dBFS the 1-bit quantizer's gain has fallen and the loop reads 3.3 dB below the linear formula")
def test_ideal_loop_against_the_formula_at_minus_6_dbfs():
    measured, predicted = quantization_only(-6)
    assert measured == pytest.approx(predicted, abs=3.0)


def test_formula_would_catch_a_doubled_step():
    measured, predicted = quantization_only(-12)
    assert abs(measured - (predicted - 6.02)) > 3.0


# SCALING AND CLIP


def test_first_gain_only_scales_the_states():
    signal_bin = coherent_bin(12.5e3, FS, 4096)
    inputs = sine(-6, signal_bin, 4096, warmup=100)
    quarter = simulate(Loop(), inputs)
    fifth = simulate(Loop(capacitors=Capacitors(ci1=5 * 0.35e-12, cd2=0.08e-12)), inputs)
    assert np.array_equal(quarter.bits, fifth.bits)
    assert fifth.peaks[0] == pytest.approx(quarter.peaks[0] * 0.8, rel=1e-9)


def test_clip_holds_the_state_and_counts():
    signal_bin = coherent_bin(12.5e3, FS, 4096)
    inputs = sine(-6, signal_bin, 4096, warmup=100)
    free = simulate(Loop(), inputs)
    just_below = free.peaks[0] * 0.999
    held = simulate(Loop(swing=(just_below, math.inf)), inputs)
    assert held.peaks[0] == pytest.approx(just_below, rel=1e-12)
    assert held.clipped[0] >= 1 and held.clipped[1] == 0
    above = simulate(Loop(swing=(free.peaks[0] * 1.001, math.inf)), inputs)
    assert above.clipped == (0, 0) and np.array_equal(above.bits, free.bits)


def test_peaks_are_per_side():
    record = simulate(Loop(), [0.0, 0.0, 0.0])
    assert record.peaks[0] == pytest.approx(abs(record.v1).max() / 2)


# COMPARATOR


def test_comparator_offset_moves_the_threshold_both_ways():
    high = simulate(Loop(comparator_offset=0.1), [0.0] * 2)
    low = simulate(Loop(comparator_offset=-0.1), [0.0] * 2)
    assert high.bits[0] == -1 and low.bits[0] == 1


def test_hysteresis_holds_the_last_decision():
    # v2 starts at 0 with y = +1 held, so a threshold of 0.05 - 0.1/2 = 0 still gives +1, and 0.0501 gives -1
    assert simulate(Loop(comparator_offset=0.05, hysteresis=0.1), [0.0]).bits[0] == 1
    assert simulate(Loop(comparator_offset=0.0501, hysteresis=0.1), [0.0]).bits[0] == -1


# NOISE


def test_ktc_variance_by_hand():
    assert sampled_variance(0.35e-12, 27) == pytest.approx(4 * 1.380649e-23 * 300.15 / 0.35e-12)
    assert math.sqrt(sampled_variance(0.35e-12, 27) / 128) == pytest.approx(19.25e-6, rel=0.01)


def added_noise(loop, count=LONG, seeds=(1, 2, 3)):
    """In-band noise that the loop's noise adds, the mean over seeds; the loop's capacitors must be small enough
    that this noise swamps the quantization noise."""
    signal_bin = coherent_bin(12.5e3, FS, count)
    inputs = sine(-6, signal_bin, count, warmup=100)
    quiet_loop = dataclasses.replace(loop, ktc=False, ota_noise=(OtaNoise(), OtaNoise()))
    quiet = sndr(simulate(quiet_loop, inputs).bits[100:], signal_bin).noise
    return np.mean([sndr(simulate(loop, inputs, seed).bits[100:], signal_bin).noise - quiet for seed in seeds])


SMALL = Capacitors(cs1=0.35e-15, ci1=1.4e-15, cs2=0.2e-15, cd2=0.1e-15, ci2=0.4e-15)


def test_ktc_in_band_noise_against_hand():
    # 1,000 times smaller capacitors give 600 uV in band, 23 dB over the quantization noise
    hand = sampled_variance(0.35e-15, 27) / 128 / 1.8**2
    assert added_noise(Loop(capacitors=SMALL, ktc=True)) == pytest.approx(hand, rel=0.1)
    hot = added_noise(Loop(capacitors=SMALL, ktc=True, temp=85))
    assert hot / hand == pytest.approx(358.15 / 300.15, rel=0.1)


def test_seed_fixes_the_draw():
    inputs = sine(-6, 5, 4096, warmup=100)
    first = simulate(Loop(ktc=True), inputs, seed=7).bits
    assert np.array_equal(first, simulate(Loop(ktc=True), inputs, seed=7).bits)
    assert not np.array_equal(first, simulate(Loop(ktc=True), inputs, seed=8).bits)


def test_flicker_density_against_hand():
    rng = np.random.default_rng(3)
    count, density = 2**16, 1e-10
    frequencies = np.fft.rfftfreq(count, 1 / FS)
    band = (frequencies > 2e3) & (frequencies < 40e3)
    found = []
    for _ in range(20):
        sequence = flicker_sequence(count, density, rng)
        power = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / (count * FS)
        found.append(np.sum(power[band]) * FS / count)
    assert np.mean(found) == pytest.approx(density * math.log(40e3 / 2e3), rel=0.1)


def test_ota_white_noise_reaches_the_band_as_input_noise():
    hand = 10e-3**2 / 128 / 1.8**2
    assert added_noise(Loop(ota_noise=(OtaNoise(white=10e-3), OtaNoise()))) == pytest.approx(hand, rel=0.1)


# BAD INPUT


@pytest.mark.parametrize(
    "build",
    [
        lambda: Capacitors(ci1=0.0),
        lambda: Capacitors(cs1=-1e-12),
        lambda: Capacitors(cp1=-1e-15),
        lambda: Capacitors(cs2=float("nan")),
        lambda: Loop(swing=(0.6,)),
        lambda: Loop(swing=(0.0, 0.6)),
        lambda: Loop(gain_db=(60, float("nan"))),
        lambda: Loop(vdd=0.0),
        lambda: Loop(hysteresis=-1e-3),
        lambda: Loop(temp=-300),
    ],
)
def test_bad_parameters_raise(build):
    with pytest.raises(ValueError):
        build()


def test_zero_parasitic_is_allowed():
    assert Capacitors(cp1=0.0).cp1 == 0.0


@pytest.mark.parametrize(
    "inputs, reference",
    [([], None), ([0.0, float("nan")], None), ([[0.0, 0.0]], None), ([0.0, 0.0], [1.8]), ([0.0, 0.0], [1.8, 0.0])],
)
def test_bad_records_raise(inputs, reference):
    with pytest.raises(ValueError):
        simulate(Loop(), inputs, reference=reference)


def test_flicker_needs_samples():
    with pytest.raises(ValueError):
        flicker_sequence(1, 1e-10, np.random.default_rng(1))

