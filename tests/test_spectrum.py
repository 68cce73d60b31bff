import math

import numpy as np
import pytest

from borlap.analysis.spectrum import Bins, coherent_bin, hann, noise_shape, power_spectrum, sndr, sndr_fit
from borlap.model.compare import Figures, compare
from borlap.model.loop import FS, Loop, simulate, sine

# TONE AND WINDOW


def test_coherent_bin_is_odd_and_nearest():
    assert coherent_bin(12.5e3, FS, 4096) == 5
    assert coherent_bin(12.5e3, FS, 2**18) == 319  # 320 lies between 319 and 321, the lower is taken
    assert coherent_bin(12.6e3, FS, 2**18) == 323  # 322.6
    assert coherent_bin(12.45e3, FS, 2**18) == 319  # 318.6


@pytest.mark.parametrize("frequency, count", [(12.5e3, 4000), (0.0, 4096), (5.12e6, 4096), (12.5e3, 4)])
def test_coherent_bin_refuses(frequency, count):
    with pytest.raises(ValueError):
        coherent_bin(frequency, FS, count)


def test_window_is_periodic():
    window = hann(8)
    assert window[0] == 0 and window[4] == pytest.approx(1)
    assert window[1] == pytest.approx(window[7])


def test_sine_power_lands_in_three_bins():
    count, amplitude = 4096, 0.3
    spectrum = power_spectrum(amplitude * np.sin(2 * np.pi * 5 * np.arange(count) / count + 0.4))
    assert spectrum[4:7].sum() == pytest.approx(amplitude**2 / 2, rel=1e-9)
    assert spectrum[[4, 6]] == pytest.approx([spectrum[5] / 4] * 2, rel=1e-9)
    assert spectrum[7:].sum() < 1e-20


def test_white_noise_power_is_kept():
    rng = np.random.default_rng(2)
    assert power_spectrum(0.1 * rng.standard_normal(2**16)).sum() == pytest.approx(0.01, rel=0.02)


# BAND SUM


def sine_and_noise(count, signal_bin, amplitude, sigma, seed=1, harmonic=0.0):
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    return (
        amplitude * np.sin(2 * np.pi * signal_bin * n / count)
        + harmonic * np.sin(2 * np.pi * 3 * signal_bin * n / count)
        + sigma * rng.standard_normal(count)
    )


@pytest.mark.parametrize("count, osr", [(2**20, 128), (2**16, 8)])
def test_sndr_of_sine_and_white_noise(count, osr):
    signal_bin = coherent_bin(FS / (2 * osr) * 0.3, FS, count)
    bins = Bins(count, signal_bin, osr)
    sigma, amplitude = 1e-3, 0.5
    found = sndr(sine_and_noise(count, signal_bin, amplitude, sigma), signal_bin, osr)
    hand = 10 * math.log10((amplitude**2 / 2) / (sigma**2 * 2 / count * len(bins.noise)))
    assert found.sndr_db == pytest.approx(hand, abs=0.3)


def test_sndr_sense_and_scale():
    count, signal_bin = 2**16, 41
    quiet = sndr(sine_and_noise(count, signal_bin, 0.5, 1e-3), signal_bin).sndr_db
    loud = sndr(sine_and_noise(count, signal_bin, 0.5, 2e-3), signal_bin).sndr_db
    assert quiet - loud == pytest.approx(6.02, abs=0.5)


def test_harmonics_count_as_distortion_and_are_named():
    count, signal_bin, osr = 2**16, 41, 128
    plain = sndr(sine_and_noise(count, signal_bin, 0.5, 1e-4), signal_bin, osr)
    distorted = sndr(sine_and_noise(count, signal_bin, 0.5, 1e-4, harmonic=1e-3), signal_bin, osr)
    assert sorted(distorted.harmonics) == [2, 3, 4, 5, 6]
    assert distorted.harmonics[3] == pytest.approx(1e-6 / 2, rel=0.05)
    assert distorted.noise - plain.noise == pytest.approx(1e-6 / 2, rel=0.05)


def test_bins_of_the_sndr_record():
    bins = Bins(4096, 5, 128)
    assert bins.edge == 16 and bins.signal == (4, 5, 6) and bins.dc == (0, 1)
    assert bins.noise == (2, 3, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16)
    assert bins.harmonics_in(0, 16) == {2: (9, 10, 11), 3: (14, 15, 16)}


def test_harmonic_folds_about_half_rate():
    assert Bins(4096, 5, 128).harmonic(9) == (44, 45, 46)
    assert Bins(64, 13, 2).harmonic(3) == (24, 25, 26)  # 39 folds to 64 - 39


@pytest.mark.parametrize("signal_bin, allowed", [(3, True), (1, False), (4, False), (15, True), (17, False)])
def test_signal_bin_limits(signal_bin, allowed):
    if allowed:
        Bins(4096, signal_bin, 128)
    else:
        with pytest.raises(ValueError):
            Bins(4096, signal_bin, 128)


@pytest.mark.parametrize(
    "record", [np.ones(4095), np.ones((64, 64)), np.r_[np.ones(4095), np.nan], np.r_[np.ones(4095), np.inf], []]
)
def test_garbled_record_fails(record):
    with pytest.raises(ValueError):
        sndr(record, 5)


def test_silent_record_fails():
    with pytest.raises(ValueError):
        sndr(np.zeros(4096), 5)


# FITTED NOISE


def shaped_record(count, signal_bin, seed=1, shaped=1e-3, white=2e-5, harmonic=0.0):
    rng = np.random.default_rng(seed)
    noise = np.diff(shaped * rng.standard_normal(count + 2), 2)
    return sine_and_noise(count, signal_bin, 0.5, white, seed + 100, harmonic) + noise


def true_sndr(count, signal_bin, shaped=1e-3, white=2e-5, harmonic=0.0):
    bins = Bins(count, signal_bin, 128)
    noise = 2 / count * np.sum(shaped**2 * noise_shape(bins.noise, count) + white**2)
    return 10 * math.log10(0.125 / (noise + harmonic**2 / 2))


@pytest.mark.parametrize("harmonic", [0.0, 3e-5])
def test_sndr_fit_of_known_shaped_and_white_noise(harmonic):
    count, signal_bin = 2**16, 81
    found = sndr_fit(shaped_record(count, signal_bin, harmonic=harmonic), signal_bin)
    assert found.sndr_fit_db == pytest.approx(true_sndr(count, signal_bin, harmonic=harmonic), abs=0.3)
    assert found.white == pytest.approx(2 * 2e-5**2 / count, rel=0.2)
    assert found.shaped == pytest.approx(2 * 1e-3**2 / count, rel=0.05)


def spread(white, seeds=range(1, 41)):
    count, signal_bin = 4096, 5
    band, fitted = [], []
    for seed in seeds:
        record = shaped_record(count, signal_bin, seed, white=white)
        band.append(sndr(record, signal_bin).sndr_db)
        fitted.append(sndr_fit(record, signal_bin).sndr_fit_db)
    return np.array(band), np.array(fitted), true_sndr(count, signal_bin, white=white)


@pytest.mark.parametrize("white", [1.67e-7, 2e-5])
def test_sndr_fit_scatters_less_and_reads_low_without_harmonics(white):
    # Each harmonic adds its excess over the fit only where positive. With no harmonic at all that excess is
    # noise from the harmonic's bins, the band's noisiest at bin 5 of 4,096, so the figure reads about 0.7 dB low.
    band, fitted, truth = spread(white)
    assert np.std(fitted) < 0.6 * np.std(band)
    assert -1.0 < np.mean(fitted) - truth < 0.0


def test_sndr_fit_of_short_model_records_against_a_long_one():
    loop = Loop(ktc=True)
    fitted = []
    for seed in range(1, 41):
        bits = simulate(loop, sine(-6, 5, 4096, warmup=100), seed).bits[100:]
        fitted.append(sndr_fit(bits, 5).sndr_fit_db)
    signal_bin = coherent_bin(12.5e3, FS, 2**18)
    long = sndr(simulate(loop, sine(-6, signal_bin, 2**18, warmup=100)).bits[100:], signal_bin).sndr_db
    assert np.mean(fitted) == pytest.approx(long, abs=0.5)


def test_sndr_fit_needs_room_above_the_band():
    with pytest.raises(ValueError):
        sndr_fit(shaped_record(256, 5), 5, osr=8)


# MODEL AGAINST RECORD

RECORD = Figures(sndr_db=82.0, sndr_fit_db=82.0, v1_peak=0.55, v2_peak=0.42)


@pytest.mark.parametrize("shift, agrees", [(2.99, True), (-2.99, True), (3.01, False), (-3.01, False)])
def test_compare_sndr_limit_both_ways(shift, agrees):
    model = Figures(82.0, 82.0 + shift, 0.55, 0.42)
    assert (compare(model, RECORD) == []) is agrees


@pytest.mark.parametrize("ratio, agrees", [(1.149, True), (0.851, True), (1.151, False), (0.849, False)])
@pytest.mark.parametrize("name", ["v1_peak", "v2_peak"])
def test_compare_peak_limit_both_ways(name, ratio, agrees):
    values = {"v1_peak": 0.55, "v2_peak": 0.42}
    values[name] *= ratio
    misses = compare(Figures(82.0, 82.0, **values), RECORD)
    assert (misses == []) is agrees
    assert all(miss.startswith(name) for miss in misses)


@pytest.mark.parametrize("bad", [float("nan"), None, math.inf, 0.0])
def test_compare_refuses_a_missing_figure(bad):
    assert compare(Figures(82.0, 82.0, 0.55, 0.42), Figures(82.0, 82.0, bad, 0.42)) != []
