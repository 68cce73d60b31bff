"""Behavioural model of sdm2: two delaying SC integrators with finite OTA gain, swing clip and sampled noise."""

import dataclasses
import math

import numpy as np

from ..analysis.ktc import kelvin, ktc_variance

FS = 10.24e6


@dataclasses.dataclass(frozen=True)
class Capacitors:
    """One side of the differential loop, in farads."""

    cs1: float = 0.35e-12  # input and DAC, shared
    ci1: float = 4 * 0.35e-12
    cs2: float = 0.2e-12  # v1
    cd2: float = 0.1e-12  # DAC
    ci2: float = 0.4e-12
    cp1: float = 0.0  # OTA input and switch parasitics at each virtual ground
    cp2: float = 0.0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            parasitic = field.name.startswith("cp")
            number = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
            if not (number and (value >= 0 if parasitic else value > 0)):
                wanted = "zero or more" if parasitic else "above zero"
                raise ValueError(f"capacitor {field.name} = {value!r} must be a finite number {wanted}, in F")

    @property
    def a1(self):
        return self.cs1 / self.ci1

    @property
    def a2(self):
        return self.cs2 / self.ci2

    @property
    def b2(self):
        return self.cd2 / self.ci2


@dataclasses.dataclass(frozen=True)
class Integrator:
    """Equation 3.3 of the SIMSIDES thesis, section 3.2.1, with one g per input branch."""

    gains: tuple  # Cs/Ci of each branch
    gain_db: float = math.inf  # OTA DC gain
    parasitic: float = 0.0  # Cp/Ci

    @property
    def mu(self):
        return 0.0 if math.isinf(self.gain_db) else 10 ** (-self.gain_db / 20)

    @property
    def feedback(self):
        return sum(self.gains) + self.parasitic

    def coefficients(self):
        """(weight of the last output, weights of the last branch voltages)."""
        denominator = 1 + (1 + self.feedback) * self.mu
        return (1 + self.mu) / denominator, tuple(g / denominator for g in self.gains)

    def step(self, last_output, branch_voltages):
        keep, weights = self.coefficients()
        return keep * last_output + sum(w * v for w, v in zip(weights, branch_voltages, strict=True))


@dataclasses.dataclass(frozen=True)
class OtaNoise:
    """Input-referred, differential: white as rms per sample, flicker as the density at 1 Hz."""

    white: float = 0.0  # V rms per sample
    flicker: float = 0.0  # V^2/Hz at 1 Hz


@dataclasses.dataclass(frozen=True)
class Loop:
    capacitors: Capacitors = Capacitors()
    vdd: float = 1.8  # DAC reference, differential full scale
    temp: float = 27.0  # C
    gain_db: tuple = (math.inf, math.inf)  # first and second OTA
    swing: tuple = (math.inf, math.inf)  # V per side about VCMO
    ktc: bool = False
    ota_noise: tuple = (OtaNoise(), OtaNoise())
    comparator_offset: float = 0.0  # V at v2, differential
    hysteresis: float = 0.0  # V, whole width

    def __post_init__(self):
        for name in ("gain_db", "swing"):
            values = getattr(self, name)
            if len(values) != 2 or not all(isinstance(v, (int, float)) and v > 0 and not math.isnan(v) for v in values):
                raise ValueError(f"{name} = {values!r} needs two positive numbers")
        if not (self.vdd > 0 and math.isfinite(self.vdd)):
            raise ValueError(f"vdd = {self.vdd!r} must be positive")
        if kelvin(self.temp) > 1273.15:
            raise ValueError(f"temp = {self.temp!r} C is not a temperature")
        if self.hysteresis < 0 or not math.isfinite(self.hysteresis) or not math.isfinite(self.comparator_offset):
            raise ValueError("comparator offset must be finite and hysteresis finite and >= 0")

    def integrators(self):
        c = self.capacitors
        return (
            Integrator((c.a1,), self.gain_db[0], c.cp1 / c.ci1),
            Integrator((c.a2, c.b2), self.gain_db[1], c.cp2 / c.ci2),
        )


@dataclasses.dataclass
class Record:
    bits: np.ndarray  # +1 or -1, one per period
    v1: np.ndarray  # differential, V, after each phi2
    v2: np.ndarray
    clipped: tuple  # samples held at the swing, per integrator

    @property
    def peaks(self):
        """Peak of v1 and v2, V per side."""
        return float(np.max(np.abs(self.v1))) / 2, float(np.max(np.abs(self.v2))) / 2


def sampled_variance(capacitance, temp):
    """Differential variance per period of a capacitor sampled at the end of both phases on both sides."""
    return 4 * ktc_variance(capacitance, temp)


def flicker_sequence(count, density, rng, fs=FS):
    """Gaussian samples at fs whose one-sided density is density/f, V^2/Hz, above the record's first bin."""
    if count < 2 or density < 0:
        raise ValueError("flicker needs two samples or more and a density >= 0")
    frequencies = np.fft.rfftfreq(count, 1 / fs)
    scale = np.zeros_like(frequencies)
    scale[1:] = np.sqrt(density / frequencies[1:] * fs * count / 4)
    if count % 2 == 0:
        scale[-1] *= math.sqrt(2)
    spectrum = scale * (rng.standard_normal(len(frequencies)) + 1j * rng.standard_normal(len(frequencies)))
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real
    return np.fft.irfft(spectrum, count)


def simulate(loop, inputs, seed=1, reference=None):
    """Run the loop on differential input volts, one per period; reference is VDDA per period (default loop.vdd)."""
    inputs = np.asarray(inputs, dtype=float)
    count = len(inputs)
    if inputs.ndim != 1 or count == 0 or not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be a non-empty one-dimensional array of finite volts")
    reference = np.full(count, loop.vdd) if reference is None else np.asarray(reference, dtype=float)
    if reference.shape != inputs.shape or not np.all(reference > 0):
        raise ValueError("reference must be positive and as long as the inputs")

    first, second = loop.integrators()
    keep1, (weight1,) = first.coefficients()
    keep2, (weight_v1, weight_dac) = second.coefficients()
    clip1, clip2 = (2 * swing for swing in loop.swing)

    # NOISE
    rng = np.random.default_rng(seed)
    noise1 = np.zeros(count)
    noise_v1 = np.zeros(count)
    noise_dac = np.zeros(count)
    c = loop.capacitors
    if loop.ktc:
        noise1 += rng.standard_normal(count) * math.sqrt(sampled_variance(c.cs1, loop.temp))
        noise_v1 += rng.standard_normal(count) * math.sqrt(sampled_variance(c.cs2, loop.temp))
        noise_dac += rng.standard_normal(count) * math.sqrt(sampled_variance(c.cd2, loop.temp))
    ota = []
    for integrator, noise in zip((first, second), loop.ota_noise):
        # the OTA's input noise at the virtual ground is sampled by every capacitor on it
        total = np.zeros(count)
        if noise.white:
            total += rng.standard_normal(count) * noise.white
        if noise.flicker:
            total += flicker_sequence(count, noise.flicker, rng)
        denominator = 1 + (1 + integrator.feedback) * integrator.mu
        ota.append(total * integrator.feedback / denominator)
    increment1 = weight1 * (inputs + noise1) + ota[0]
    increment2 = weight_v1 * noise_v1 + weight_dac * noise_dac + ota[1]

    # LOOP
    bits = np.empty(count, dtype=np.int8)
    v1_out = np.empty(count)
    v2_out = np.empty(count)
    offset, half = loop.comparator_offset, loop.hysteresis / 2
    v1 = v2 = 0.0
    y = 1.0
    clipped1 = clipped2 = 0
    for n, (base1, base2, vref) in enumerate(zip(increment1.tolist(), increment2.tolist(), reference.tolist())):
        y = 1.0 if v2 >= offset - half * y else -1.0
        dac = y * vref
        v1, v2 = keep1 * v1 + base1 - weight1 * dac, keep2 * v2 + weight_v1 * v1 + base2 - weight_dac * dac
        if abs(v1) > clip1:
            v1 = math.copysign(clip1, v1)
            clipped1 += 1
        if abs(v2) > clip2:
            v2 = math.copysign(clip2, v2)
            clipped2 += 1
        bits[n] = y
        v1_out[n] = v1
        v2_out[n] = v2
    return Record(bits, v1_out, v2_out, (clipped1, clipped2))


def sine(amplitude_dbfs, signal_bin, count, vdd=1.8, warmup=0):
    """Differential input against full scale vdd, coherent in the count samples that follow warmup."""
    periods = np.arange(-warmup, count)
    return vdd * 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * signal_bin * periods / count)
