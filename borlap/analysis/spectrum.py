"""Coherent spectra of bitstreams: SNDR as a band sum and as a fitted noise shape."""

import dataclasses
import math

import numpy as np
from scipy import optimize

HARMONICS = range(2, 10)
RESTARTS = 20


def coherent_bin(frequency, fs, count):
    """The odd bin nearest frequency in a record of count samples (count a power of two)."""
    if count < 8 or count & (count - 1):
        raise ValueError(f"record length {count} is not a power of two of 8 or more")
    if not 0 < frequency < fs / 2:
        raise ValueError(f"tone {frequency} Hz is not between 0 and fs/2")
    ideal = frequency * count / fs
    low = 2 * math.floor((ideal - 1) / 2) + 1
    chosen = low if ideal - low <= low + 2 - ideal else low + 2
    if not 0 < chosen < count // 2:
        raise ValueError(f"no odd bin near {frequency} Hz in {count} samples")
    return chosen


def hann(count):
    """Periodic Hann window, so a coherent tone falls in exactly three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def record(bits):
    """A record as floats, checked: a power-of-two length, finite values only."""
    values = np.asarray(bits, dtype=float)
    count = values.size
    if values.ndim != 1 or count < 8 or count & (count - 1):
        raise ValueError(f"a record needs a power-of-two length of 8 or more, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a value that is not finite")
    return values


def power_spectrum(bits):
    """One-sided power per bin, scaled so the bins of a sine of amplitude A add to A^2/2."""
    values = record(bits)
    window = hann(values.size)
    spectrum = np.abs(np.fft.rfft(values * window)) ** 2
    spectrum *= 2 / (values.size * np.sum(window**2))
    spectrum[0] /= 2
    return spectrum


@dataclasses.dataclass
class Bins:
    """The bins of one record that the SNDR figures name."""

    count: int
    signal_bin: int
    osr: int
    dc: tuple = (0, 1)

    def __post_init__(self):
        if self.osr < 1 or self.count // (2 * self.osr) < 4:
            raise ValueError(f"OSR {self.osr} leaves too few bins in band for {self.count} samples")
        if not (self.signal_bin % 2 and max(self.dc) < self.signal_bin - 1 and self.signal_bin + 1 <= self.edge):
            raise ValueError(f"signal bin {self.signal_bin} must be odd, clear of DC and inside the band")

    @property
    def edge(self):
        return self.count // (2 * self.osr)

    @property
    def signal(self):
        return tuple(range(self.signal_bin - 1, self.signal_bin + 2))

    def harmonic(self, order):
        """The three bins of a harmonic, folded about fs/2."""
        centre = (order * self.signal_bin) % self.count
        centre = min(centre, self.count - centre)
        return tuple(b for b in (centre - 1, centre, centre + 1) if 0 <= b <= self.count // 2)

    def harmonics_in(self, low, high):
        """{order: bins} of the harmonics wholly inside bins low to high, none overlapping signal or DC."""
        taken = set(self.signal) | set(self.dc)
        found = {}
        for order in HARMONICS:
            bins = self.harmonic(order)
            if low <= min(bins) and max(bins) <= high and not taken & set(bins):
                found[order] = bins
                taken |= set(bins)
        return found

    @property
    def noise(self):
        """Band bins counted as noise and distortion: all but DC and signal."""
        excluded = set(self.signal) | set(self.dc)
        return tuple(b for b in range(self.edge + 1) if b not in excluded)


@dataclasses.dataclass
class Sndr:
    sndr_db: float
    signal: float  # V^2 or FS^2
    noise: float  # noise and distortion in band
    harmonics: dict  # order: power, those in band
    bins: Bins


def sndr(bits, signal_bin, osr=128, dc=(0, 1)):
    """SNDR of the band sum: all band bins but DC and the signal's three are noise and distortion."""
    spectrum = power_spectrum(bits)
    bins = Bins(len(spectrum) * 2 - 2, signal_bin, osr, tuple(dc))
    signal = spectrum[list(bins.signal)].sum()
    noise = spectrum[list(bins.noise)].sum()
    if not (signal > 0 and noise > 0):
        raise ValueError("the record has no signal or no noise in band")
    harmonics = {order: float(spectrum[list(b)].sum()) for order, b in bins.harmonics_in(0, bins.edge).items()}
    return Sndr(10 * math.log10(signal / noise), float(signal), float(noise), harmonics, bins)


@dataclasses.dataclass
class NoiseFit:
    sndr_fit_db: float
    shaped: float  # q of q (2 sin(pi k / N))^4 + white, per bin
    white: float  # per bin
    harmonics: dict  # order: power above the fitted noise, those in band
    bins: Bins


def noise_shape(bins, count):
    """|1 - z^-1|^4 at the bins: the noise transfer of the loop with b2 = 2 a1 a2."""
    return (2 * np.sin(np.pi * np.asarray(bins, dtype=float) / count)) ** 4


def sndr_fit(bits, signal_bin, osr=128, dc=(0, 1), top=16):
    """SNDR with the in-band noise taken from a fit of q s^4 + w, s = 2 sin(pi k/N), rather than from the band bins.

    The fit holds the band's noise bins and bins edge+1 to top x edge, each without its harmonic bins. Harmonics
    in band are added as the power of their bins above the fit, where positive.
    """
    spectrum = power_spectrum(bits)
    count = len(spectrum) * 2 - 2
    bins = Bins(count, signal_bin, osr, tuple(dc))
    highest = top * bins.edge
    if highest >= count // 2:
        raise ValueError(f"fit range up to bin {highest} passes fs/2 in {count} samples")
    harmonic_bins = bins.harmonics_in(0, highest)
    skipped = {b for group in harmonic_bins.values() for b in group}
    fitted = np.array([b for b in (*bins.noise, *range(bins.edge + 1, highest + 1)) if b not in skipped])
    shaped, white = fit_floor(spectrum, fitted)

    # INTEGRATE
    signal = spectrum[list(bins.signal)].sum()
    noise = float(np.sum(shaped * noise_shape(bins.noise, count) + white))
    harmonics = {}
    for order, group in harmonic_bins.items():
        if max(group) <= bins.edge:
            excess = spectrum[list(group)].sum() - np.sum(shaped * noise_shape(group, count) + white)
            harmonics[order] = max(float(excess), 0.0)
    return NoiseFit(10 * math.log10(signal / (noise + sum(harmonics.values()))), shaped, white, harmonics, bins)


def fit_floor(spectrum, fitted):
    """(q, w) of the noise q s^4 + w per bin, fitted to the given bins of a power spectrum."""
    fitted = np.asarray(fitted)
    count = len(spectrum) * 2 - 2
    power = spectrum[fitted]
    if len(fitted) < 8 or np.count_nonzero(power > 0) < len(fitted) // 2:
        raise ValueError("the fit range is mostly empty, so the record holds no shaped noise")

    # The bins of a Hann periodogram are near enough exponential, so maximum likelihood rather than least squares.
    shape = noise_shape(fitted, count)
    upper = shape >= np.median(shape)
    start = max(float(np.mean(power[upper] / shape[upper])), 1e-300)

    def likelihood(x):
        with np.errstate(over="ignore"):
            model = np.exp(x[0]) * shape + np.exp(x[1])
            return float(np.sum(np.log(model) + power / model))

    # Nelder-Mead can settle on a false minimum and still report success, so it is restarted from where it
    # stopped until a restart no longer improves the likelihood.
    point = [math.log(start), math.log(start * shape.min() + 1e-300)]
    best = math.inf
    for _ in range(RESTARTS):
        found = optimize.minimize(likelihood, point, method="Nelder-Mead", options={"xatol": 1e-6, "fatol": 1e-9, "maxiter": 4000})
        if not found.success:
            raise ValueError(f"the noise fit did not converge: {found.message}")
        if found.fun > best - 1e-9 * max(1.0, abs(best)):
            break
        best, point = found.fun, found.x
    else:
        raise ValueError(f"the noise fit still improved after {RESTARTS} restarts")
    return tuple(math.exp(x) for x in point)
