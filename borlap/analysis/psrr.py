"""Supply rejection from a bitstream: a linear sinc3 ahead of a single-bin DFT."""

import dataclasses
import math

import numpy as np

LENGTH = 64  # sinc3 decimation length
WARMUP = 256  # samples ahead of the record, longer than the 190-tap filter
RECORD = 1024  # one period of a 10 kHz tone at 10.24 MHz


def sinc3(bits, length=LENGTH):
    """Causal sinc3 of unit DC gain, started at the first sample (its taps reach back into zeros there)."""
    if not isinstance(length, int) or length < 2:
        raise ValueError(f"sinc3 length {length!r} must be a whole number of 2 or more")
    taps = np.ones(length) / length
    taps = np.convolve(np.convolve(taps, taps), taps)
    return np.convolve(np.asarray(bits, dtype=float), taps)[: len(bits)]


def droop(frequency, fs, length=LENGTH):
    """Gain of the sinc3 at frequency."""
    x = math.pi * frequency / fs
    return abs(math.sin(length * x) / (length * math.sin(x))) ** 3


def tone_dbfs(bits, fs, frequency, warmup=WARMUP, record=RECORD, length=LENGTH):
    """Amplitude at frequency against full scale (bits of +-1), droop corrected."""
    values = np.asarray(bits, dtype=float)
    if values.ndim != 1 or len(values) < warmup + record:
        raise ValueError(f"the bitstream needs {warmup + record} samples, not {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("the bitstream holds a value that is not finite")
    if warmup < 3 * (length - 1):
        raise ValueError(f"warm-up of {warmup} is shorter than the {3 * (length - 1) + 1}-tap filter")
    if not (math.isfinite(frequency) and math.isfinite(fs) and 0 < frequency < fs / 2):
        raise ValueError(f"{frequency} Hz is not between 0 and fs/2")
    cycles = frequency * record / fs
    if not (abs(cycles - round(cycles)) < 1e-9 and 0 < round(cycles) < record // 2):
        raise ValueError(f"{frequency} Hz is not a whole bin of {record} samples at {fs} Hz")
    segment = sinc3(values, length)[warmup : warmup + record]
    phase = np.exp(-2j * np.pi * round(cycles) * np.arange(record) / record)
    amplitude = 2 * abs(np.dot(segment, phase)) / record / droop(frequency, fs, length)
    return 20 * math.log10(max(amplitude, 1e-300))


@dataclasses.dataclass
class Psrr:
    psrr_db: float
    spur_dbfs: float
    tone_dbfs: float


def psrr(bits, fs, frequency, supply_tone, vdd, **options):
    """Rejection of a supply tone of amplitude supply_tone on vdd, both referred to full scale."""
    if not (supply_tone > 0 and vdd > 0):
        raise ValueError("supply tone and vdd must be positive volts")
    tone = 20 * math.log10(supply_tone / vdd)
    spur = tone_dbfs(bits, fs, frequency, **options)
    return Psrr(tone - spur, spur, tone)
