"""Idle tones: the strongest in-band line of DC-input records against the median of their noise floor."""

import dataclasses
import math

import numpy as np

from .spectrum import fit_floor, noise_shape, power_spectrum


@dataclasses.dataclass
class IdleTones:
    tone_excess_db: float  # worst record
    worst: int  # its index
    excess_db: list  # every record
    tone_bins: list  # centre bin of the strongest line in each record


def record_excess(bits, osr=128, dc=(0, 1), top=16):
    """(excess in dB, centre bin) of the strongest three-bin line in band over three times the median floor.

    The bins are first divided by the fitted noise q s^4 + w, so the rise of the shaped noise towards the band edge
    is not read as a tone. Three bins hold the main lobe of a Hann-windowed tone wherever it falls.
    """
    if not (isinstance(osr, int) and osr >= 1):
        raise ValueError(f"OSR {osr!r} must be a whole number of 1 or more")
    spectrum = power_spectrum(bits)
    count = len(spectrum) * 2 - 2
    edge = count // (2 * osr)
    first = max(dc) + 1
    if edge - first < 4 or top * edge >= count // 2:
        raise ValueError(f"OSR {osr} leaves too few bins in band for {count} samples")
    band = np.arange(first, edge + 1)
    fitted = np.arange(first, top * edge + 1)

    # The floor is fitted again without the strongest lobe, so a tone does not lift the floor it is read against.
    lobe = ()
    for _ in range(2):
        shaped, white = fit_floor(spectrum, [b for b in fitted if b not in lobe])
        ratio = spectrum[band] / (shaped * noise_shape(band, count) + white)
        lobes = ratio[:-2] + ratio[1:-1] + ratio[2:]
        strongest = int(np.argmax(lobes))
        lobe = set(band[strongest : strongest + 3].tolist())
    floor = float(np.median(ratio))
    centre = int(band[strongest + int(np.argmax(ratio[strongest : strongest + 3]))])
    return 10 * math.log10(lobes[strongest] / (3 * floor)), centre


def tone_excess(records, osr=128, dc=(0, 1)):
    """The worst record_excess over a set of records, one per DC input."""
    records = list(records)
    if not records:
        raise ValueError("no records")
    found = [record_excess(bits, osr, dc) for bits in records]
    excess = [db for db, _ in found]
    worst = int(np.argmax(excess))
    return IdleTones(excess[worst], worst, excess, [centre for _, centre in found])
