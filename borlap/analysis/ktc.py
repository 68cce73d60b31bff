import math

import numpy as np

from .wrdata import read_wrdata, sample

BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15  # K
ALIGNMENT = 1e-9  # relative, for a period or start that must be a whole number of trnoise steps

# The kit's fets give 0.80 to 0.82 times the thermal noise of their own conductance at zero Vds,
# so a .noise integral sits that far below kT/C. Capacitance of the gate on the node lowers it further.
KTC_BAND = (0.75, 1.02)  # .noise integral over kT/C


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value}")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be above zero, not {value:g}")
    return value


def kelvin(temp_c):
    temp_c = _finite("temperature", temp_c)
    if temp_c <= -ZERO_CELSIUS:
        raise ValueError(f"{temp_c:g} C is not above absolute zero")
    return temp_c + ZERO_CELSIUS


# NOISE OF THE SAMPLED NODE

def ktc_variance(capacitance, temp_c):
    """kT/C in V^2, with the capacitance in farads and the temperature in Celsius."""
    return BOLTZMANN * kelvin(temp_c) / _positive("capacitance", capacitance)


def ktc_ratio(variance, capacitance, temp_c):
    return _positive("variance", variance) / ktc_variance(capacitance, temp_c)


def within_ktc(variance, capacitance, temp_c):
    low, high = KTC_BAND
    return low <= ktc_ratio(variance, capacitance, temp_c) <= high


def switch_resistance(density, temp_c):
    """The resistance in ohms whose thermal noise is density, a one-sided V^2/Hz at low frequency."""
    return _positive("density", density) / (4 * BOLTZMANN * kelvin(temp_c))


def time_constant(resistance, capacitance):
    return _positive("resistance", resistance) * _positive("capacitance", capacitance)


def bandwidth_time_constant(density, variance):
    """The tau of a single pole whose low-frequency density and integral are the ones given.

    A one-sided density S0 through 1 / (1 + j 2 pi f tau) integrates to S0 / (4 tau).
    """
    return _positive("density", density) / (4 * _positive("variance", variance))


# TRNOISE SIZING

def step_factor(step, tau, phase):
    """The variance of trnoise of unit amplitude after an RC of tau, at phase within a step.

    trnoise holds an independent Gaussian value at every multiple of step and is linear in between,
    so the node is a sum of RC-filtered triangles, one per breakpoint. The two breakpoints that frame
    the instant and the geometric sum of all older ones give the squared weights exactly.
    """
    step = _positive("step", step)
    tau = _finite("tau", tau)
    if tau < 0:
        raise ValueError(f"tau must not be negative, not {tau:g}")
    x = _finite("phase", phase)
    if not 0 <= x < 1:
        raise ValueError(f"phase must be in [0, 1), not {x:g}")
    ratio = tau / step
    if ratio == 0:
        return (1 - x) ** 2 + x**2

    # WEIGHTS
    decay = math.exp(-x / ratio)
    rise = -math.expm1(-x / ratio)  # 1 - decay
    settle = -math.expm1(-1 / ratio)  # 1 - exp(-step / tau)
    late = x - ratio * rise
    early = 1 - x + ratio * rise - ratio * decay * settle
    older = ratio**2 * settle**4 * decay**2 / -math.expm1(-2 / ratio)
    return late**2 + early**2 + older


def trnoise_amplitude(variance, step, tau, phase=0.5):
    """NA in volts that gives variance (V^2) at instants of the given phase within a trnoise step of step seconds."""
    variance = _positive("variance", variance)
    return math.sqrt(variance / step_factor(step, tau, phase))


def sampling_instants(period, step, phase, count, start=None):
    """count instants, one per period from start (one period if not given), each at phase within a trnoise step."""
    period = _positive("period", period)
    step = _positive("step", step)
    start = period if start is None else _finite("start", start)
    if start < 0:
        raise ValueError(f"start must not be negative, not {start:g}")
    x = _finite("phase", phase)
    if not 0 <= x < 1:
        raise ValueError(f"phase must be in [0, 1), not {x:g}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count must be a whole number above zero, not {count!r}")

    # Every instant must sit at the same phase, so the period and the start are whole numbers of steps.
    for name, value in (("period", period), ("start", start)):
        steps = value / step
        if abs(steps - round(steps)) > ALIGNMENT * max(1.0, steps):
            raise ValueError(f"{name} {value:g} s is {steps:.6f} trnoise steps, not a whole number")
    return start + np.arange(count) * period + x * step


# TRANSIENT CHECK

def sample_variance(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("a variance needs a list of at least two samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("samples must be finite")
    return float(np.var(values, ddof=1))


def variance_tolerance(count, sigmas=4.0):
    """The relative limit on a variance estimated from count independent Gaussian samples."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise ValueError(f"count must be a whole number of at least two, not {count!r}")
    return _positive("sigmas", sigmas) * math.sqrt(2 / count)


def variance_agrees(values, target, sigmas=4.0):
    ratio = sample_variance(values) / _positive("target", target)
    return abs(ratio - 1) <= variance_tolerance(len(values), sigmas)


# TRANSIENT OUTPUT

def sample_wrdata(path, instants, columns=("v",), name=None):
    """One vector of an ngspice wrdata file at the instants, interpolated linearly between its points."""
    time, vectors = read_wrdata(path, columns)
    return sample(time, vectors[name or columns[0]], instants)
