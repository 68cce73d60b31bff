"""The model's figures for a record, and their comparison with a transistor-level record's."""

import dataclasses
import math

from ..analysis.spectrum import coherent_bin, sndr, sndr_fit
from .loop import FS, simulate, sine

SNDR_DB = 3.0  # sndr_fit_db
PEAK = 0.15  # v1 and v2 peaks, relative
TONE = 12.5e3


@dataclasses.dataclass(frozen=True)
class Figures:
    sndr_db: float
    sndr_fit_db: float
    v1_peak: float  # V per side
    v2_peak: float
    clipped: tuple = (0, 0)


def model_figures(loop, dbfs=-6.0, count=2**18, warmup=100, seed=1):
    """Figures of one coherent sine record of count samples after warmup."""
    signal_bin = coherent_bin(TONE, FS, count)
    record = simulate(loop, sine(dbfs, signal_bin, count, loop.vdd, warmup), seed)
    bits = record.bits[warmup:]
    v1_peak = float(max(abs(record.v1[warmup:]))) / 2
    v2_peak = float(max(abs(record.v2[warmup:]))) / 2
    return Figures(sndr(bits, signal_bin).sndr_db, sndr_fit(bits, signal_bin).sndr_fit_db, v1_peak, v2_peak, record.clipped)


def compare(model, measured, sndr_db=SNDR_DB, peak=PEAK):
    """Misses of the model against a measured record, empty when they agree; a figure that is no number misses."""
    misses = []
    for name in ("sndr_fit_db", "v1_peak", "v2_peak"):
        predicted, found = getattr(model, name), getattr(measured, name)
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (predicted, found)):
            misses.append(f"{name}: {predicted!r} against {found!r} is no comparison")
        elif name == "sndr_fit_db" and abs(predicted - found) > sndr_db:
            misses.append(f"sndr_fit_db: model {predicted:.2f} dB, record {found:.2f} dB, over {sndr_db} dB apart")
        elif name != "sndr_fit_db" and (found <= 0 or abs(predicted / found - 1) > peak):
            misses.append(f"{name}: model {predicted:.3f} V, record {found:.3f} V, over {peak:.0%} apart")
    return misses
