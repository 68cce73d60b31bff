"""Coefficient study of the loop on 2^18-sample records; prints the tables of the loop study as Markdown."""

import dataclasses
import math
import sys

import numpy as np

from ..analysis.idle import record_excess
from ..analysis.psrr import RECORD, WARMUP as PSRR_WARMUP, psrr, tone_dbfs
from ..analysis.spectrum import coherent_bin, sndr, sndr_fit
from .compare import TONE, model_figures
from .loop import FS, Capacitors, Loop, simulate, sine

UNIT1 = 0.35e-12
LOW_SUPPLY = 1.62
LEVELS = (-12, -6, -3, -1)
SWING = 0.6  # V per side, the OTA's required swing at 1.62 V
COUNT = 2**18
SHORT = 4096
WARMUP = 100


def designs():
    """The four coefficient sets: first-integrator gain 1/4 or 1/5, with equal or exact second-integrator weights."""
    found = {}
    for units in (4, 5):
        gain = 1 / units
        exact = Capacitors(ci1=units * UNIT1, cd2=2 * gain * 0.5 * 0.4e-12)
        equal = Capacitors(ci1=units * UNIT1, cd2=0.2e-12)
        found[f"exact, g1 = 1/{units}"] = exact
        found[f"equal, g1 = 1/{units}"] = equal
    return found


def open_unit(capacitors):
    """The same set with one unit of the first-integrator feedback array open."""
    return dataclasses.replace(capacitors, ci1=capacitors.ci1 - UNIT1)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def levels_table(sets):
    rows = []
    for name, capacitors in sets.items():
        ideal = Loop(capacitors=capacitors, vdd=LOW_SUPPLY)
        for level in LEVELS:
            found = model_figures(ideal, level, COUNT, WARMUP)
            rows.append((name, level, f"{found.sndr_db:.1f}", f"{found.v1_peak:.3f}", f"{found.v2_peak:.3f}"))
    return table(("Coefficients", "Input (dBFS)", "SQNR, band sum (dB)", "v1 peak (V per side)", "v2 peak (V per side)"), rows)


def overload(loop, step=0.5):
    """(peak SNDR, its level, the first level above it that is 6 dB below the peak or None) over -12 to 0 dBFS."""
    levels = np.arange(-12, 0 + step / 2, step)
    found = [model_figures(loop, float(level), COUNT, WARMUP).sndr_db for level in levels]
    best = int(np.argmax(found))
    over = next((float(levels[k]) for k in range(best, len(levels)) if found[k] < found[best] - 6), None)
    return found[best], float(levels[best]), over


def overload_table(sets):
    rows = []
    for name, capacitors in sets.items():
        row = [name]
        for swing in (math.inf, SWING):
            loop = Loop(capacitors=capacitors, vdd=LOW_SUPPLY, swing=(swing, swing))
            peak, at, over = overload(loop)
            row += [f"{peak:.1f} at {at:g}", "above 0" if over is None else f"{over:g}"]
        rows.append(row)
    header = ("Coefficients", "Peak SQNR, no clip (dB at dBFS)", "Overload, no clip (dBFS)",
              f"Peak SQNR, clip {SWING} V (dB at dBFS)", f"Overload, clip {SWING} V (dBFS)")
    return table(header, rows)


def open_unit_table(sets):
    rows = []
    for name, capacitors in sets.items():
        for level in LEVELS:
            row = [name, level]
            for chosen in (capacitors, open_unit(capacitors)):
                free = model_figures(Loop(capacitors=chosen, vdd=LOW_SUPPLY, ktc=True), level, COUNT, WARMUP)
                clip = model_figures(
                    Loop(capacitors=chosen, vdd=LOW_SUPPLY, ktc=True, swing=(SWING, SWING)), level, COUNT, WARMUP
                )
                row += [f"{free.v1_peak:.3f}", f"{clip.sndr_db:.1f}"]
            rows.append(row)
    header = ("Coefficients", "Input (dBFS)", "v1 peak, whole (V)", f"SNDR, whole, clip {SWING} V (dB)",
              "v1 peak, one unit open (V)", f"SNDR, one unit open, clip {SWING} V (dB)")
    return table(header, rows)


def swing_table(capacitors):
    rows = []
    free = model_figures(Loop(capacitors=capacitors, vdd=LOW_SUPPLY, ktc=True), -6, COUNT, WARMUP)
    for swing in (0.50, 0.53, 0.55, 0.56, 0.58, 0.60, 0.65):
        clip = model_figures(Loop(capacitors=capacitors, vdd=LOW_SUPPLY, ktc=True, swing=(swing, swing)), -6, COUNT, WARMUP)
        rows.append((f"{swing:.2f}", clip.clipped[0], f"{clip.sndr_db:.2f}", f"{clip.sndr_db - free.sndr_db:+.2f}"))
    rows.append(("none", 0, f"{free.sndr_db:.2f}", "+0.00"))
    return table(("Swing (V per side)", "v1 samples clipped", "SNDR (dB)", "Against no clip (dB)"), rows)


def swap_table(capacitors, swapped):
    rows = []
    signal_bin = coherent_bin(TONE, FS, COUNT)
    inputs = sine(-6, signal_bin, COUNT, LOW_SUPPLY, WARMUP)
    plain = simulate(Loop(capacitors=capacitors, vdd=LOW_SUPPLY), inputs)
    crossed = simulate(Loop(capacitors=swapped, vdd=LOW_SUPPLY), inputs)
    differing = int(np.count_nonzero(plain.bits != crossed.bits))
    for name, chosen in (("design", capacitors), ("gains swapped", swapped)):
        for swing in (math.inf, SWING):
            found = model_figures(Loop(capacitors=chosen, vdd=LOW_SUPPLY, ktc=True, swing=(swing, swing)), -6, COUNT, WARMUP)
            rows.append((name, "none" if math.isinf(swing) else f"{swing} V", f"{found.sndr_db:.1f}",
                         f"{found.sndr_fit_db:.1f}", f"{found.v1_peak:.3f}", f"{found.v2_peak:.3f}", found.clipped[0]))
    header = ("Loop", "Clip", "sndr_db", "sndr_fit_db", "v1 peak (V)", "v2 peak (V)", "v1 samples clipped")
    return table(header, rows), differing


def gain_table(capacitors):
    rows = []
    for gain in (40, 50, 60, 66, 80, math.inf):
        loop = Loop(capacitors=capacitors, vdd=LOW_SUPPLY, ktc=True, gain_db=(gain, gain), swing=(SWING, SWING))
        found = model_figures(loop, -6, COUNT, WARMUP)
        rows.append(("none" if math.isinf(gain) else gain, f"{found.sndr_db:.1f}", f"{found.v1_peak:.3f}"))
    return table(("OTA gain (dB)", "SNDR (dB)", "v1 peak (V)"), rows)


def spread_table(capacitors, seeds=range(1, 101)):
    signal_bin = coherent_bin(TONE, FS, SHORT)
    loop = Loop(capacitors=capacitors, ktc=True)
    band, fitted = [], []
    for seed in seeds:
        bits = simulate(loop, sine(-6, signal_bin, SHORT, loop.vdd, WARMUP), seed).bits[WARMUP:]
        band.append(sndr(bits, signal_bin).sndr_db)
        fitted.append(sndr_fit(bits, signal_bin).sndr_fit_db)
    long = model_figures(loop, -6, COUNT, WARMUP)
    rows = []
    for name, values in (("sndr_db", band), ("sndr_fit_db", fitted)):
        values = np.array(values)
        rows.append((name, f"{values.mean():.2f}", f"{values.std(ddof=1):.2f}", f"{values.min():.1f}", f"{values.max():.1f}"))
    text = table(("Figure", "Mean (dB)", "Standard deviation (dB)", "Least (dB)", "Greatest (dB)"), rows)
    return text, long


def idle_table(capacitors, millivolts=(0.5, 1, 2, 3, 5, 10), seeds=range(1, 6)):
    rows = []
    for level in millivolts:
        found = []
        for seed in seeds:
            bits = simulate(Loop(capacitors=capacitors, ktc=True), np.full(SHORT + WARMUP, level * 1e-3), seed).bits
            found.append(record_excess(bits[WARMUP:])[0])
        rows.append((level, f"{np.median(found):.1f}", f"{max(found):.1f}"))
    return table(("DC input (mV)", "Median over 5 seeds (dB)", "Greatest (dB)"), rows)


def shaped_noise_baseline(count=200, seed=5):
    """Idle figure of tone-free shaped noise, to show what the figure reads with no tone at all."""
    rng = np.random.default_rng(seed)
    found = []
    for _ in range(count):
        white = rng.standard_normal(SHORT + 2)
        found.append(record_excess(np.diff(white, 2))[0])
    return np.median(found), np.percentile(found, 95), max(found), sum(value > 6 for value in found)


def psrr_bits(offset, tone, seed=1, ktc=False):
    count = PSRR_WARMUP + RECORD
    reference = 1.8 + tone * np.sin(2 * np.pi * 10e3 * np.arange(count) / FS)
    return simulate(Loop(ktc=ktc), np.full(count, offset), seed, reference).bits


def psrr_table(offsets=(1.0e-3, 1.5e-3, 2.0e-3, 3.0e-3, 4.0e-3, 5.7e-3, 7.5e-3)):
    rows = []
    for offset in offsets:
        found = psrr(psrr_bits(offset, 0.05), FS, 10e3, 0.05, 1.8)
        true = 20 * math.log10(1.8 / offset)
        rows.append((f"{offset * 1e3:g}", f"{found.psrr_db:.2f}", f"{true:.2f}", f"{found.psrr_db - true:+.2f}", f"{found.spur_dbfs:.1f}"))
    return table(("Offset (mV)", "psrr_db", "True (dB)", "Error (dB)", "Spur (dBFS)"), rows)


def psrr_spread(offset=5.7e-3, seeds=range(1, 101)):
    true = 20 * math.log10(1.8 / offset)
    errors = np.array([psrr(psrr_bits(offset, 0.05, seed, True), FS, 10e3, 0.05, 1.8).psrr_db - true for seed in seeds])
    return float(np.sqrt(np.mean(errors**2))), float(errors.min()), float(errors.max())


def psrr_floor(offset=3e-3, seeds=range(1, 201)):
    ideal = tone_dbfs(psrr_bits(offset, 0.0), FS, 10e3)
    noisy = [tone_dbfs(psrr_bits(offset, 0.0, seed, True), FS, 10e3) for seed in seeds]
    return ideal, float(np.median(noisy)), float(max(noisy))


def main(out=sys.stdout):
    sets = designs()
    chosen = sets["exact, g1 = 1/4"]
    swapped = Capacitors(ci1=2 * UNIT1, cs2=0.1e-12)

    def write(text=""):
        print(text, file=out)

    write("# Loop study tables")
    write()
    write("Generated by `python -m borlap.model.study`, which prints this file. Records of 2^18 samples after "
          f"{WARMUP} warm-up periods, the tone in the odd bin nearest 12.5 kHz, fixed seed 1. "
          f"Swings are per side at {LOW_SUPPLY} V.")
    write()
    write("## Levels, noise-free and unclipped")
    write()
    write(levels_table(sets))
    write()
    write("## Peak and overload")
    write()
    write(overload_table(sets))
    write()
    write("## One unit of the first-integrator feedback array open, with kT/C noise")
    write()
    write(open_unit_table(sets))
    write()
    write("## Swing of the chosen loop at -6 dBFS, with kT/C noise")
    write()
    write(swing_table(chosen))
    write()
    write("## Integrator gains swapped, -6 dBFS, with kT/C noise")
    write()
    text, differing = swap_table(chosen, swapped)
    write(text)
    write()
    write(f"Unclipped and noise-free, {differing} of {COUNT + WARMUP} bits differ between the two loops.")
    write()
    write("## OTA gain, chosen loop, -6 dBFS, kT/C noise and clip")
    write()
    write(gain_table(chosen))
    write()
    write(f"## Spread over 100 seeds of a {SHORT}-sample record, -6 dBFS in bin 5, kT/C noise at 1.8 V")
    write()
    text, long = spread_table(chosen)
    write(text)
    write()
    write(f"The same loop on one 2^18-sample record: sndr_db {long.sndr_db:.2f} dB, sndr_fit_db {long.sndr_fit_db:.2f} dB.")
    write()
    write("## Supply rejection, 50 mV at 10 kHz on the references, noise-free")
    write()
    write(psrr_table())
    write()
    rms, least, most = psrr_spread()
    write(f"With kT/C noise at 5.7 mV over 100 seeds the error is {rms:.2f} dB rms, {least:+.2f} to {most:+.2f} dB.")
    ideal, median, worst = psrr_floor()
    write(f"Tone off, 3 mV at the input: {ideal:.1f} dBFS noise-free, and over 200 seeds with kT/C noise "
          f"{median:.1f} dBFS median and {worst:.1f} dBFS at worst.")
    write()
    write(f"## Idle tones, chosen loop, {SHORT}-sample records, kT/C noise at 1.8 V")
    write()
    write(idle_table(chosen))
    write()
    median, high, most, over = shaped_noise_baseline()
    write(f"Tone-free (1 - z^-1)^2-shaped Gaussian noise, 200 records: median {median:.1f} dB, 95th percentile "
          f"{high:.1f} dB, greatest {most:.1f} dB, {over} records above 6 dB.")


if __name__ == "__main__":
    main()
