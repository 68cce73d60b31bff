"""DOUT read at the falling edges of CLK from transient output."""

import numpy as np

from .wrdata import RecordError, read_wrdata, sample

__all__ = ["RecordError", "bits_at", "falling_edges", "read_bitstream", "read_wrdata"]


def falling_edges(time, clock, vdd):
    """Times at which clock falls through vdd/2, interpolated."""
    level = vdd / 2
    above = clock > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clock[index] - level) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def bits_at(time, data, instants, vdd, band=0.2):
    """+1 or -1 for data at each instant; a level more than band x vdd from both rails is no bit and fails."""
    instants = np.asarray(instants, dtype=float)
    levels = sample(time, data, instants)
    unsure = (levels > band * vdd) & (levels < (1 - band) * vdd)
    if np.any(unsure):
        first = int(np.argmax(unsure))
        raise RecordError(f"DOUT is {levels[first]:.3f} V at {instants[first]:.4e} s, no logic level")
    return np.where(levels > vdd / 2, 1, -1).astype(np.int8)


def read_bitstream(path, vdd, warmup=0, count=None, clock="clk", data="dout"):
    """DOUT at each falling edge of CLK after warmup edges, from a file written by wrdata FILE v(clk) v(dout).

    wrdata writes no vector names, so the clock must be the first vector and the data the second.
    """
    if not (isinstance(warmup, int) and warmup >= 0) or not (count is None or (isinstance(count, int) and count >= 1)):
        raise RecordError(f"warmup {warmup!r} must be a whole number >= 0 and count None or >= 1")
    time, vectors = read_wrdata(path, (clock, data))
    edges = falling_edges(time, vectors[clock], vdd)
    if count is not None and len(edges) < warmup + count:
        raise RecordError(f"{path}: {len(edges)} falling clock edges, {warmup + count} needed")
    chosen = edges[warmup:] if count is None else edges[warmup : warmup + count]
    return bits_at(time, vectors[data], chosen, vdd)
