import math

import numpy as np
import pytest

from borlap.analysis.idle import record_excess, tone_excess
from borlap.analysis.spectrum import fit_floor, noise_shape, power_spectrum
from borlap.model.loop import Loop, sine, simulate

OSR = 128
TOP = 16  # fit up to TOP x band edge, as record_excess does
SHORT = 4096  # a bench record
LONG = 65536  # enough in-band bins for a steady median
SEED = 1
PHASE = 0.3
WARMUP = 100


def shaped(count, seed=SEED, white=0.0):
    """Gaussian noise through (1 - z^-1)^2, taken circularly so the record is periodic, plus an optional white floor."""
    rng = np.random.default_rng(seed)
    source = rng.standard_normal(count)
    noise = source - 2 * np.roll(source, 1) + np.roll(source, 2)
    return noise + white * rng.standard_normal(count)


def local_floor(noise, centre):
    """The floor per bin at centre from the same fit record_excess makes, on the noise alone."""
    count = len(noise)
    edge = count // (2 * OSR)
    shaped_part, white_part = fit_floor(power_spectrum(noise), np.arange(2, TOP * edge + 1))
    return float(shaped_part * noise_shape(centre, count) + white_part)


def with_tone(noise, centre, multiple):
    """A coherent tone whose power, A^2/2, is multiple times the local floor per bin."""
    amplitude = math.sqrt(2 * multiple * local_floor(noise, centre))
    return noise + amplitude * np.sin(2 * np.pi * centre * np.arange(len(noise)) / len(noise) + PHASE)


def hand_excess(multiple, share=1.0):
    """The figure a tone of the given multiple should read.

    The three Hann bins of a coherent tone hold all its power, share of it where a lobe is cut by the band
    limits. Whitened, they add up to share x multiple plus the noise in three bins, 1 each on average. The
    whitened bins are near enough exponential, so their median is ln 2 of their mean of 1, and the figure is
    taken against three times that median.
    """
    return 10 * math.log10((share * multiple + 3) / (3 * math.log(2)))


# HAND VALUE

def test_tone_against_hand_value():
    noise = shaped(LONG)
    excess, centre = record_excess(with_tone(noise, 100, 1000), OSR)
    assert centre == 100
    assert excess == pytest.approx(hand_excess(1000), abs=1.0), f"{excess:.2f} dB against {hand_excess(1000):.2f} dB"


def test_whitened_median_near_ln2():
    noise = shaped(LONG)
    edge = LONG // (2 * OSR)
    band = np.arange(2, edge + 1)
    spectrum = power_spectrum(noise)
    shaped_part, white_part = fit_floor(spectrum, np.arange(2, TOP * edge + 1))
    whitened = spectrum[band] / (shaped_part * noise_shape(band, LONG) + white_part)
    assert np.median(whitened) == pytest.approx(math.log(2), rel=0.1)


def test_weaker_tone_reads_lower():
    noise = shaped(LONG)
    strong = record_excess(with_tone(noise, 100, 1000), OSR)[0]
    weak = record_excess(with_tone(noise, 100, 100), OSR)[0]
    assert strong - weak == pytest.approx(10 * math.log10(1003 / 103), abs=1.5)


# WORST RECORD

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_follows_tone_record(order):
    records = [with_tone(shaped(SHORT, 2), 8, 1000), shaped(SHORT, 6)]
    chosen = [records[index] for index in order]
    found = tone_excess(chosen, OSR)
    alone = [record_excess(bits, OSR)[0] for bits in chosen]
    tone_at = order.index(0)
    assert found.worst == tone_at
    assert found.excess_db == alone
    assert found.tone_excess_db == alone[tone_at]
    assert found.tone_excess_db > alone[1 - tone_at] + 10
    assert found.tone_bins[tone_at] == 8
    assert found.tone_bins[1 - tone_at] != 8


@pytest.mark.parametrize("seeds", [(4, 5), (5, 4)])
def test_worst_of_two_noise_records(seeds):
    found = tone_excess([shaped(SHORT, seed) for seed in seeds], OSR)
    assert found.excess_db[0] != found.excess_db[1]
    assert found.worst == int(np.argmax(found.excess_db))
    assert found.tone_excess_db == max(found.excess_db)
    assert found.tone_bins == [record_excess(bits, OSR)[1] for bits in (shaped(SHORT, seed) for seed in seeds)]


# BAND LIMITS

def test_tone_at_band_edge_found():
    edge = SHORT // (2 * OSR)
    excess, centre = record_excess(with_tone(shaped(SHORT), edge, 1000), OSR)
    assert centre in (edge - 1, edge)
    assert excess >= hand_excess(1000, 5 / 6) - 3


def test_tone_at_first_bin_over_white_floor_found():
    excess, centre = record_excess(with_tone(shaped(SHORT, white=1e-3), 2, 1000), OSR)
    assert centre in (2, 3)
    assert excess >= hand_excess(1000, 5 / 6) - 3


@pytest.mark.xfail(
    strict=True,
    reason="with no white floor the floor at bin 2 is far below what the fit resolves, so the tone is read against a w set by other bins (7.7 dB against 26.0 dB)",
)
def test_tone_at_first_bin_found():
    excess, centre = record_excess(with_tone(shaped(SHORT), 2, 1000), OSR)
    assert centre in (2, 3)
    assert excess >= hand_excess(1000, 5 / 6) - 3


def test_tone_at_band_edge_names_its_bin():
    edge = SHORT // (2 * OSR)
    assert record_excess(with_tone(shaped(SHORT), edge, 1000), OSR)[1] == edge


def test_strong_low_tone_not_overread():
    excess = record_excess(with_tone(shaped(LONG, 7, white=1e-3), 4, 1e4), OSR)[0]
    assert excess == pytest.approx(hand_excess(1e4), abs=2.0)


# BAD INPUT

def test_no_records_rejected():
    with pytest.raises(ValueError, match="no records"):
        tone_excess([], OSR)


def test_value_not_finite_rejected():
    bits = shaped(SHORT)
    bits[1000] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        tone_excess([shaped(SHORT), bits], OSR)


@pytest.mark.parametrize("count", [4000, 4097])
def test_length_not_power_of_two_rejected(count):
    with pytest.raises(ValueError, match="power-of-two"):
        record_excess(shaped(count), OSR)


@pytest.mark.parametrize("count, osr", [(1024, 128), (SHORT, 342), (SHORT, 16), (SHORT, -1)])
def test_too_short_for_osr_rejected(count, osr):
    with pytest.raises(ValueError, match="too few bins|whole number"):
        record_excess(shaped(count), osr)


@pytest.mark.parametrize("count, osr", [(2048, 128), (SHORT, 341), (SHORT, 17)])
def test_just_long_enough_for_osr_accepted(count, osr):
    assert math.isfinite(record_excess(shaped(count), osr)[0])


def test_zero_osr_rejected():
    with pytest.raises(ValueError):
        record_excess(shaped(SHORT), 0)


# MODEL LOOP

def dc_record(volts, dither=None):
    inputs = np.full(WARMUP + SHORT, volts)
    if dither is not None:
        inputs = inputs + sine(-20, dither, SHORT, warmup=WARMUP)
    return simulate(Loop(), inputs).bits[WARMUP:]


def test_idle_tone_of_ideal_loop():
    excess, centre = record_excess(dc_record(5e-3), OSR)
    assert 12 <= excess <= 15, f"{excess:.2f} dB"
    assert centre == round(SHORT * 5e-3 / 1.8)


# A -20 dBFS sine at bin 301 lies above the band and the fit range and breaks up the pattern. Other
# bins above the fit range do so less (bins 301 to 1901 read 3.8 to 11.9 dB).
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_idle_tone_worst_against_dithered(order):
    records = [dc_record(5e-3), dc_record(5e-3, dither=301)]
    found = tone_excess([records[index] for index in order], OSR)
    assert found.worst == order.index(0)
    assert found.tone_excess_db >= 12
    assert found.excess_db[order.index(1)] < 6


@pytest.mark.parametrize("centre", [4, 8])
def test_low_tone_without_white_floor_found(centre):
    excess, found = record_excess(with_tone(shaped(SHORT), centre, 1000), OSR)
    assert found == centre
    assert excess == pytest.approx(hand_excess(1000), abs=3.0)
