"""Loop gain, open-loop gain and output swing of the ota bench, from the vectors its deck writes with wrdata."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .wrdata import RecordError, read_wrdata

LEAST_GAIN_DB = 60.0  # the swing is where the incremental gain still holds this


class BenchError(Exception):
    pass


def read_ac(path, names):
    """Frequency and the named complex vectors of an ac analysis's wrdata file."""
    frequency, vectors = read_wrdata(path, names, complex_values=True)
    return frequency, [vectors[name] for name in names]


def middlebrook(vx, vy, iy):
    """Loop gain T from a voltage injection between x (the driving side) and y, V(x) - V(y) = 1, giving vx and vy,
    and a unit current injection into x with the probe shorted, iy of which flows on into y."""
    tv = -vx / vy
    ti = (1 - iy) / iy
    return (tv * ti - 1) / (2 + tv + ti)


def unity_crossing(frequency, gain):
    """The highest frequency at which |gain| falls through 1, interpolated on log scales, and the interval it lies in."""
    magnitude = np.abs(gain)
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise BenchError("the gain never falls through 1 in the swept range")
    k = falls[-1]
    fraction = -math.log(magnitude[k]) / (math.log(magnitude[k + 1]) - math.log(magnitude[k]))
    crossing = math.exp(math.log(frequency[k]) + fraction * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    return crossing, k, fraction


def phase_margin(frequency, loop):
    """180 degrees plus the phase of the loop gain where it falls through 1, unwrapped from its lowest frequency,
    where a negative feedback loop starts near 0 degrees. Returns (margin in degrees, crossing frequency)."""
    start = math.degrees(np.angle(loop[0]))
    if abs(start) > 45:
        raise BenchError(f"the loop gain starts at {start:.1f} degrees, not near 0: the loop is not a negative feedback loop")
    crossing, k, fraction = unity_crossing(frequency, loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return 180 + phase[k] + fraction * (phase[k + 1] - phase[k]), crossing


def swing(gate, output, least_db=LEAST_GAIN_DB):
    """The largest output excursion per side, from balance either way, over which the incremental gain d(output)/d(gate)
    stays at least least_db; the smaller of the two directions. gate and output are differential, from a dc sweep."""
    gate, output = np.asarray(gate, float), np.asarray(output, float)
    if len(gate) < 3 or len(gate) != len(output):
        raise BenchError("the swing sweep needs at least three points of gate and output")
    if output.min() >= 0 or output.max() <= 0:
        raise BenchError("the output never passes through balance in the swing sweep")
    order = np.argsort(output)
    gate, output = gate[order], output[order]
    if np.any(np.diff(gate) == 0):
        raise BenchError("two points of the swing sweep have the same gate voltage")
    incremental = np.gradient(output, gate)
    holds = np.abs(incremental) >= 10 ** (least_db / 20)
    middle = int(np.argmin(np.abs(output)))
    if not holds[middle]:
        raise BenchError(f"the gain at balance is {20 * math.log10(abs(incremental[middle])):.1f} dB, under {least_db:g} dB")
    low = middle
    while low > 0 and holds[low - 1]:
        low -= 1
    high = middle
    while high < len(holds) - 1 and holds[high + 1]:
        high += 1
    if low == 0 or high == len(holds) - 1:
        raise BenchError("the gain holds to the end of the swing sweep; widen the sweep")
    return min(-output[low], output[high]) / 2


def differential(voltage, current):
    """(frequency, loop gain, open-loop gain) from the records of a differential probe's voltage injection (vxd, vyd
    and the output vod) and current injection (iyd)."""
    frequency, (vx, vy, vout) = read_ac(voltage, ["vxd", "vyd", "vod"])
    current_frequency, (iy,) = read_ac(current, ["iyd"])
    if not np.array_equal(frequency, current_frequency):
        raise BenchError(f"{Path(voltage).name} and {Path(current).name} have different frequencies")
    # Both probes inject, so the differential current is twice that of one side
    return frequency, middlebrook(vx, vy, iy / 2), vout / vy


def figures(folder):
    """{name: value} of the ota bench from the files in folder."""
    folder = Path(folder)
    frequency, loop, open_loop = differential(folder / "dm_v.txt", folder / "dm_i.txt")
    pm, crossing = phase_margin(frequency, loop)
    ugbw, _, _ = unity_crossing(frequency, open_loop)
    found = {"gain_db": 20 * math.log10(abs(open_loop[0])), "ugbw_mhz": ugbw / 1e6, "pm_deg": pm, "loop_crossing_mhz": crossing / 1e6}

    frequency_cm, (vx, vy) = read_ac(folder / "cm_v.txt", ["cmn", "cmfb"])
    current_cm, (iy,) = read_ac(folder / "cm_i.txt", ["ic"])
    if not np.array_equal(frequency_cm, current_cm):
        raise BenchError("the two common-mode runs have different frequencies")
    pm_cm, crossing_cm = phase_margin(frequency_cm, middlebrook(vx, vy, iy))
    found.update({"cmfb_pm_deg": pm_cm, "cmfb_crossing_mhz": crossing_cm / 1e6})

    _, swept = read_wrdata(folder / "swing.txt", ["god", "ood"])
    found["swing_v"] = swing(swept["god"], swept["ood"])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("ota post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = figures(args.folder)
    except (BenchError, RecordError) as error:
        print(f"ota post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
