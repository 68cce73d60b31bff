import math

import numpy as np
import pytest

from borlap.analysis.psrr import droop, psrr, sinc3, tone_dbfs
from borlap.model.loop import FS, Loop, simulate

VDD = 1.8
TONE = 10e3  # Hz, bin 1 of the record
SUPPLY = 0.05  # V on VDDA
WARMUP = 256
RECORD = 1024
COUNT = WARMUP + RECORD
SEEDS = range(1, 6)


def periods(count=COUNT):
    return np.arange(count)


def reference(count=COUNT):
    return VDD + SUPPLY * np.sin(2 * np.pi * TONE * periods(count) / FS)


def offset_bits(offset, loop=Loop(), seed=1, tone=True):
    return simulate(loop, np.full(COUNT, offset), seed=seed, reference=reference() if tone else None).bits


def rejection(offset):
    """What the loop must show when its DAC references follow VDDA and the only path is the input offset."""
    return 20 * math.log10(VDD / abs(offset))


def raw_dbfs(bits):
    """The single bin read straight from the bits over the same record, with no decimation filter."""
    segment = np.asarray(bits[WARMUP:COUNT], dtype=float)
    phase = np.exp(-2j * np.pi * np.arange(RECORD) / RECORD)
    return 20 * math.log10(2 * abs(np.dot(segment, phase)) / RECORD)


# MODEL BITSTREAMS

@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3, 5.7e-3, -5.7e-3])
def test_rejection_matches_offset_path(offset):
    found = psrr(offset_bits(offset), FS, TONE, SUPPLY, VDD)
    assert found.tone_dbfs == pytest.approx(-31.126, abs=0.001)
    assert abs(found.psrr_db - rejection(offset)) <= 1.0, f"{found.psrr_db:.2f} dB against {rejection(offset):.2f} dB"


# A 5.7 mV offset puts the true figure on the 50 dB row. Over seeds 1 to 100 the error with
# kT/C noise spans -1.2 to +1.5 dB, so the bound here is 1.5 dB.
@pytest.mark.parametrize("offset", [5.7e-3, -5.7e-3])
@pytest.mark.parametrize("seed", SEEDS)
def test_rejection_with_sampled_noise(offset, seed):
    found = psrr(offset_bits(offset, Loop(ktc=True), seed), FS, TONE, SUPPLY, VDD)
    assert abs(found.psrr_db - rejection(offset)) <= 1.5, f"{found.psrr_db:.2f} dB against {rejection(offset):.2f} dB"


def test_rejection_falls_as_offset_rises():
    readings = [psrr(offset_bits(offset), FS, TONE, SUPPLY, VDD).psrr_db for offset in (1.5e-3, 3e-3, 5.7e-3)]
    assert readings[0] > readings[1] > readings[2]
    assert readings[0] - readings[2] == pytest.approx(20 * math.log10(5.7 / 1.5), abs=1.0)


# FLOOR WITH THE TONE OFF

def test_floor_of_ideal_loop():
    spur = tone_dbfs(offset_bits(3e-3, tone=False), FS, TONE)
    assert spur <= -91, f"floor {spur:.1f} dBFS"


@pytest.mark.parametrize("seed", SEEDS)
def test_floor_with_sampled_noise(seed):
    spur = tone_dbfs(offset_bits(3e-3, Loop(ktc=True), seed, tone=False), FS, TONE)
    assert spur <= -91, f"floor {spur:.1f} dBFS"


# HAND CHECKS

@pytest.mark.parametrize(
    "frequency, hand",
    [
        (10e3, (0.1950903 / 0.1963492) ** 3),  # sin(pi/16) over 64 sin(pi/1024)
        (40e3, (0.7071068 / 0.7853785) ** 3),  # sin(pi/4) over 64 sin(pi/256)
    ],
)
def test_droop_by_hand(frequency, hand):
    assert droop(frequency, FS) == pytest.approx(hand, abs=2e-6)


def test_droop_at_tone():
    assert droop(TONE, FS) == pytest.approx(0.9809, abs=5e-5)


@pytest.mark.parametrize("amplitude", [0.5, 1e-3])
@pytest.mark.parametrize("frequency", [10e3, 40e3])
def test_sine_read_back(amplitude, frequency):
    values = amplitude * np.sin(2 * np.pi * frequency * periods() / FS + 0.7)
    assert tone_dbfs(values, FS, frequency) == pytest.approx(20 * math.log10(amplitude), abs=0.05)


def test_spur_against_hand_value():
    """1.5 mV on 1.8 V at a 50 mV tone: a spur of 1.5/1.8 x 0.05/1.8 of full scale, -92.7 dBFS."""
    spur = psrr(offset_bits(1.5e-3), FS, TONE, SUPPLY, VDD).spur_dbfs
    assert spur == pytest.approx(20 * math.log10(1.5e-3 / 1.8 * 0.05 / 1.8), abs=1.0)


# LIMITS

def test_warmup_of_whole_filter_accepted():
    assert math.isfinite(tone_dbfs(offset_bits(1.5e-3), FS, TONE, warmup=189))


def test_warmup_one_short_of_filter_rejected():
    with pytest.raises(ValueError, match="190-tap"):
        tone_dbfs(offset_bits(1.5e-3), FS, TONE, warmup=188)


def test_record_one_sample_short_rejected():
    bits = offset_bits(1.5e-3)
    assert math.isfinite(tone_dbfs(bits[:COUNT], FS, TONE))
    with pytest.raises(ValueError, match="1280 samples"):
        tone_dbfs(bits[: COUNT - 1], FS, TONE)


@pytest.mark.parametrize("frequency", [15e3, 10e3 + 2e-5, 0.0, FS / 2, -10e3])
def test_frequency_off_bin_rejected(frequency):
    with pytest.raises(ValueError, match="whole bin|between 0 and fs/2"):
        tone_dbfs(offset_bits(1.5e-3), FS, frequency)


@pytest.mark.parametrize("frequency", [10e3 + 5e-6, 511 * 10e3])
def test_frequency_on_bin_accepted(frequency):
    assert math.isfinite(tone_dbfs(offset_bits(1.5e-3), FS, frequency))


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_value_not_finite_rejected(value):
    bits = offset_bits(1.5e-3).astype(float)
    bits[WARMUP + 100] = value
    with pytest.raises(ValueError, match="not finite"):
        tone_dbfs(bits, FS, TONE)


def test_bits_in_two_dimensions_rejected():
    with pytest.raises(ValueError):
        tone_dbfs(np.ones((2, COUNT)), FS, TONE)


@pytest.mark.parametrize("supply, vdd", [(-SUPPLY, VDD), (0.0, VDD), (math.nan, VDD), (SUPPLY, 0.0), (SUPPLY, -VDD)])
def test_supply_tone_not_positive_rejected(supply, vdd):
    with pytest.raises(ValueError, match="positive"):
        psrr(offset_bits(1.5e-3), FS, TONE, supply, vdd)


def test_frequency_infinite_rejected():
    with pytest.raises(ValueError):
        tone_dbfs(offset_bits(1.5e-3), FS, math.inf)


# WHY THE METHOD IS WHAT IT IS

def test_single_bin_of_raw_bits_reads_false_spur():
    """At 1.5 mV and no tone the bits near fs/2 leak into bin 1 of a rectangular record, about -53 dBFS.

    Against the 50 mV tone that reads as 22 dB of rejection where the loop has 61.6 dB.
    """
    bits = offset_bits(1.5e-3, tone=False)
    raw = raw_dbfs(bits)
    filtered = tone_dbfs(bits, FS, TONE)
    assert raw > -81
    assert filtered <= -91
    assert raw - filtered >= 40, f"raw {raw:.1f} dBFS, sinc3 {filtered:.1f} dBFS"


def test_short_warmup_reads_low():
    """The guard on the warm-up matters: a 64-sample warm-up reads 3 mV of offset about 9 dB worse than it is."""
    bits = offset_bits(3e-3)
    readings = {}
    for warmup in (64, WARMUP):
        segment = sinc3(bits)[warmup : warmup + RECORD]
        amplitude = 2 * abs(np.dot(segment, np.exp(-2j * np.pi * np.arange(RECORD) / RECORD))) / RECORD
        readings[warmup] = 20 * math.log10(SUPPLY / VDD) - 20 * math.log10(amplitude / droop(TONE, FS))
    assert readings[WARMUP] == pytest.approx(rejection(3e-3), abs=1.0)
    assert readings[64] < rejection(3e-3) - 6
