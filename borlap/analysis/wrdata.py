"""ngspice wrdata output: time and value columns per vector, read strictly."""

import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


def read_wrdata(path, columns, complex_values=False):
    """Time and the named vectors from an ngspice wrdata file: pairs of time and value per vector, or with
    complex_values (an ac analysis) triples of frequency, real and imaginary part."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    per = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != per * len(columns):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {per * len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: a value is not finite")
        if any(values[per * k] != values[0] for k in range(len(columns))):
            raise RecordError(f"{path}:{number}: the vectors are on different time points")
        rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two time points")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    if complex_values:
        return time, {name: table[:, per * k + 1] + 1j * table[:, per * k + 2] for k, name in enumerate(columns)}
    return time, {name: table[:, per * k + 1] for k, name in enumerate(columns)}


def sample(time, values, instants):
    """values at the instants, interpolated linearly; an instant outside the simulated time fails."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0:
        raise RecordError("no instants to read")
    if not np.all(np.isfinite(instants)):
        raise RecordError("an instant is not finite")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise RecordError(f"an instant lies outside the simulated time, {time[0]:g} to {time[-1]:g} s")
    return np.interp(instants, time, values)
