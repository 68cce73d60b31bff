"""Pole and gain of one transistor-level integrator, fitted from its per-period outputs and set against the model's."""

import argparse
import dataclasses
import math
import numbers
import re
import sys
from pathlib import Path

import numpy as np

from .loop import Integrator

LINE = re.compile(r"\s*(\w+)\s*=\s*(.*?)\s*")


@dataclasses.dataclass(frozen=True)
class Fit:
    pole: float
    gain: float  # per volt of drive
    residual: float = 0.0  # V rms


def finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def fit(outputs, drive):
    """Least-squares p and g of v[n+1] = p v[n] + g u[n+1] over every pair of consecutive outputs, in volts.

    drive is one number for a constant drive u, or one per output, drive[n] being the drive of the period that ended
    in output n. A varying drive is fitted with an offset as a third term, which a constant one cannot be told from."""
    values = list(outputs)
    drives = [drive] * len(values) if finite(drive) else list(drive) if not isinstance(drive, (str, bytes)) else None
    if drives is None or len(drives) != len(values) or not all(finite(value) for value in drives):
        raise ValueError(f"drive = {drive!r} must be a finite number of volts or one per output")
    if len(values) < 4:
        raise ValueError(f"{len(values)} outputs are too few, the fit needs 4 or more")
    bad = [index for index, value in enumerate(values) if not finite(value)]
    if bad:
        raise ValueError(f"output {bad[0]} = {values[bad[0]]!r} is not a finite number")
    if any(value == 0 for value in drives[1:]) and len(set(drives[1:])) == 1:
        raise ValueError("a drive of zero leaves no gain to fit")

    # SOLVE
    values, drives = np.asarray(values, dtype=float), np.asarray(drives, dtype=float)
    last, following, applied = values[:-1], values[1:], drives[1:]
    constant = np.all(applied == applied[0])
    columns = [last, np.ones_like(last)] if constant else [last, applied, np.ones_like(last)]
    design = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(design, following, rcond=None)
    if rank < len(columns):
        raise ValueError(f"out_0 to out_{len(values) - 2} leave the pole and gain undetermined")
    misfit = following - design @ solution
    gain = solution[1] / applied[0] if constant else solution[1]
    return Fit(float(solution[0]), float(gain), float(np.sqrt(np.mean(misfit**2))))


def predict(gain_db, ratio, parasitic=0.0):
    """Pole and gain of one branch of Cs/Ci = ratio, by the SIMSIDES thesis (section 3.2.1, equation 3.3)."""
    if not (finite(ratio) and ratio > 0):
        raise ValueError(f"ratio = {ratio!r} must be a finite number above zero")
    if not (finite(parasitic) and parasitic >= 0):
        raise ValueError(f"parasitic = {parasitic!r} must be a finite number, zero or more")
    if not (isinstance(gain_db, numbers.Real) and gain_db > 0):
        raise ValueError(f"gain_db = {gain_db!r} must be a number above zero")
    keep, (weight,) = Integrator((ratio,), gain_db, parasitic).coefficients()
    return Fit(keep, weight)


def compare(fitted, predicted, gain_tolerance=0.005, pole_factor=1.5):
    """Misses of a fit against the prediction, empty when they agree. A leak 1 - pole that is not above zero misses."""
    if not (finite(gain_tolerance) and gain_tolerance >= 0 and finite(pole_factor) and pole_factor >= 1):
        raise ValueError(f"gain_tolerance = {gain_tolerance!r} and pole_factor = {pole_factor!r} are no limits")
    misses = []

    # GAIN
    found, expected = fitted.gain, predicted.gain
    if not (finite(found) and finite(expected) and expected != 0):
        misses.append(f"gain: fit {found!r} against predicted {expected!r} is no comparison")
    elif abs(found - expected) > gain_tolerance * abs(expected):
        misses.append(f"gain: fit {found:.6g}, predicted {expected:.6g}, over {gain_tolerance:.1%} apart")

    # LEAK
    found, expected = 1 - fitted.pole, 1 - predicted.pole
    if not (finite(found) and finite(expected) and found > 0 and expected > 0):
        misses.append(f"leak 1 - pole: fit {found!r} against predicted {expected!r} is no comparison")
    elif max(found / expected, expected / found) > pole_factor:
        misses.append(f"leak 1 - pole: fit {found:.4g}, predicted {expected:.4g}, over a factor of {pole_factor:g} apart")
    return misses


def read_record(path, prefix):
    """(outputs, drives) from the 'PREFIX_out_K = value' and 'PREFIX_drive_K = value' lines a bench echoes, K
    consecutive from any start."""
    pattern = re.compile(rf"{re.escape(prefix)}_(out|drive)_(0|[1-9]\d*)")
    found = {"out": {}, "drive": {}}
    for line in Path(path).read_text().splitlines():
        match = LINE.fullmatch(line)
        if not match:
            continue
        name, text = match.groups()
        record = pattern.fullmatch(name)
        if not record:
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} = {text!r} is not a finite number")
        kind, index = record.group(1), int(record.group(2))
        if index in found[kind]:
            raise ValueError(f"{path}: {name} is printed twice")
        found[kind][index] = value

    # CHECKS
    outputs, drives = found["out"], found["drive"]
    if not outputs:
        raise ValueError(f"{path}: no {prefix}_out lines")
    first, final = min(outputs), max(outputs)
    for kind, values in found.items():
        missing = sorted(set(range(first, final + 1)) - set(values))
        if missing:
            raise ValueError(f"{path}: {prefix}_{kind}_{missing[0]} is missing from {first} to {final}")
        if set(values) - set(range(first, final + 1)):
            raise ValueError(f"{path}: {prefix}_{kind} runs past {prefix}_out's {first} to {final}")
    if len(outputs) < 4:
        raise ValueError(f"{path}: {len(outputs)} outputs are too few, the fit needs 4 or more")
    indices = range(first, final + 1)
    return [outputs[index] for index in indices], [drives[index] for index in indices]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit one integrator's pole and gain from an integrator bench log and "
                                                 "set them against the model at the OTA's gain.")
    parser.add_argument("log", help="run.log of the integrator bench")
    parser.add_argument("--prefix", default="int1", help="the integrator whose record is read")
    parser.add_argument("--gain-db", type=float, required=True, help="the ota bench's DC gain at the same corner")
    parser.add_argument("--ratio", type=float, required=True, help="Cs/Ci of the netlist simulated")
    parser.add_argument("--parasitic", type=float, default=0.0, help="Cp/Ci at the OTA's input")
    args = parser.parse_args(argv)
    try:
        outputs, drives = read_record(args.log, args.prefix)
        fitted = fit(outputs, drives)
        predicted = predict(args.gain_db, args.ratio, args.parasitic)
    except (OSError, ValueError) as error:
        print(f"integrator_fit: {error}", file=sys.stderr)
        return 1
    print(f"fit: pole {fitted.pole:.7f}, leak {1 - fitted.pole:.4g}, gain {fitted.gain:.6f}, residual {fitted.residual:.3g} V")
    print(f"equation 3.3: pole {predicted.pole:.7f}, leak {1 - predicted.pole:.4g}, gain {predicted.gain:.6f}")
    misses = compare(fitted, predicted)
    for miss in misses:
        print(f"miss: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
