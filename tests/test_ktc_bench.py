import math
import time
from pathlib import Path

import numpy as np
import pytest

from borlap.analysis import ktc
from borlap.analysis.wrdata import RecordError, read_wrdata, sample
from borlap.primitives.tgate import tgate
from ngspice_run import bench_deck, figures, run_ngspice

BENCHES = Path(__file__).resolve().parents[1] / "benches"
STATIC, TRANSIENT = BENCHES / "ktc_static.sp", BENCHES / "ktc_transient.sp"
CORNERS = {"tt": (1.8, 27), "ss": (1.62, 85), "ff": (1.98, -40)}
CS1 = 0.35e-12
PERIOD = 1 / 10.24e6
STEP = PERIOD / 4
PHASE = 0.5
PERIODS = 2048
SOURCE = "va a 0 dc {vdd/2} trnoise({na} {nt} 0 0)"
SEED = 1
CONVERGED = 0.002  # change of the integral from 10 THz to 100 THz
SINGLE_POLE = 0.01  # spectrum tau against the gate's DC resistance times Cs1
FOLLOWS = 0.02  # rms difference from an ideal RC, over the rms of the samples


def timed_run(folder, lines, settings=(), check=True):
    start = time.perf_counter()
    done = run_ngspice(folder, lines, settings, check)
    return done, time.perf_counter() - start


def static_run(folder, corner):
    vdd, temp = CORNERS[corner]
    cell = tgate(wp=3.0, out=folder)
    done, wall = timed_run(folder, bench_deck(STATIC, [f"{cell.name}.spice"], vdd, corner, temp))
    found = figures(done.stdout)
    for name in ("ron_ohm", "noise_tenth_v2", "noise_v2", "density_low_v2_hz"):
        assert name in found, f"no {name} in the ngspice output:\n{done.stdout}"
    found["tau"] = ktc.bandwidth_time_constant(found["density_low_v2_hz"], found["noise_v2"])
    found["na"] = ktc.trnoise_amplitude(found["noise_v2"], STEP, found["tau"], PHASE)
    found["wall"] = wall
    print(f"{corner}: {found}")
    return found


def transient_lines(folder, bench, amplitude, tau):
    cell = tgate(wp=3.0, out=folder)
    lines = bench_deck(bench, [f"{cell.name}.spice"])
    tstop = (PERIODS + 1) * PERIOD
    lines.insert(1, f".param na={amplitude!r} nt={STEP!r} tstep={STEP / 2!r} tstop={tstop!r} tmax={tau / 4!r}")
    return lines


def samples(folder, phase, node="b"):
    instants = ktc.sampling_instants(PERIOD, STEP, phase, PERIODS)
    return ktc.sample_wrdata(folder / "ktc_transient.txt", instants, ("b", "a"), node)


def ideal_rc(values, tau, instants):
    """An RC of tau driven by the waveform through values at multiples of STEP, exact at each instant."""
    decay = math.exp(-STEP / tau)
    state = np.empty(len(values))
    state[0] = values[0]
    for index in range(len(values) - 1):
        slope = (values[index + 1] - values[index]) / STEP
        state[index + 1] = values[index + 1] - slope * tau + (state[index] - values[index] + slope * tau) * decay
    index = np.floor(instants / STEP + 1e-9).astype(int)
    into = instants - index * STEP
    slope = (values[index + 1] - values[index]) / STEP
    start = values[index] - slope * tau
    return start + slope * into + (state[index] - start) * np.exp(-into / tau)


@pytest.fixture(scope="module")
def static(tmp_path_factory):
    return {corner: static_run(tmp_path_factory.mktemp(f"ktc_static_{corner}"), corner) for corner in CORNERS}


@pytest.fixture(scope="module")
def sizing(static):
    tt = static["tt"]
    return {"target": tt["noise_v2"], "tau": tt["tau"], "amplitude": tt["na"]}


@pytest.fixture(scope="module")
def trnoise(tmp_path_factory, sizing):
    folder = tmp_path_factory.mktemp("ktc_trnoise")
    lines = transient_lines(folder, TRANSIENT, sizing["amplitude"], sizing["tau"])
    _, wall = timed_run(folder, lines, settings=(f"rndseed={SEED}",))
    print(f"trnoise transient: {wall:.2f} s")
    return folder


@pytest.fixture(scope="module")
def twin(tmp_path_factory, sizing):
    """The transient with the trnoise replaced by the same waveform from a seeded draw."""
    folder = tmp_path_factory.mktemp("ktc_twin")
    vcm = CORNERS["tt"][0] / 2
    draws = np.random.default_rng(SEED).standard_normal(4 * (PERIODS + 1))
    values = vcm + sizing["amplitude"] * np.concatenate([[0.0], draws])
    points = " ".join(f"{index * STEP!r} {float(value)!r}" for index, value in enumerate(values))
    text = TRANSIENT.read_text()
    assert SOURCE in text
    bench = folder / TRANSIENT.name
    bench.write_text(text.replace(SOURCE, f"va a 0 pwl({points})"))
    _, wall = timed_run(folder, transient_lines(folder, bench, sizing["amplitude"], sizing["tau"]))
    print(f"seeded twin transient: {wall:.2f} s")
    return folder, values


# .NOISE AGAINST KT/C

@pytest.mark.parametrize("corner", CORNERS)
def test_noise_integral_has_converged(static, corner):
    found = static[corner]
    assert abs(1 - found["noise_tenth_v2"] / found["noise_v2"]) < CONVERGED


@pytest.mark.parametrize("corner", CORNERS)
def test_noise_integral_against_ktc(static, corner):
    found, temp = static[corner], CORNERS[corner][1]
    ratio = ktc.ktc_ratio(found["noise_v2"], CS1, temp)
    assert ktc.within_ktc(found["noise_v2"], CS1, temp), f"{corner}: .noise gives {ratio:.3f} kT/C"


@pytest.mark.parametrize("corner", CORNERS)
def test_doubled_capacitance_falls_outside(static, corner):
    assert not ktc.within_ktc(static[corner]["noise_v2"], 2 * CS1, CORNERS[corner][1])


@pytest.mark.parametrize("corner", CORNERS)
def test_temperature_in_the_wrong_unit_falls_outside(static, corner):
    noise, temp = static[corner]["noise_v2"], CORNERS[corner][1]
    assert not ktc.within_ktc(noise, CS1, temp + ktc.ZERO_CELSIUS)
    try:
        assert not ktc.within_ktc(noise, CS1, temp - ktc.ZERO_CELSIUS)
    except ValueError:
        assert temp < 0


@pytest.mark.parametrize("corner", CORNERS)
def test_shortfall_is_the_channel_noise(static, corner):
    found, temp = static[corner], CORNERS[corner][1]
    channel = ktc.switch_resistance(found["density_low_v2_hz"], temp) / found["ron_ohm"]
    assert ktc.ktc_ratio(found["noise_v2"], CS1, temp) == pytest.approx(channel, rel=0.01)


@pytest.mark.parametrize("corner", CORNERS)
def test_spectrum_is_the_gate_resistance_on_cs1(static, corner):
    found = static[corner]
    assert found["tau"] == pytest.approx(ktc.time_constant(found["ron_ohm"], CS1), rel=SINGLE_POLE)


def test_static_without_the_gate_fails(tmp_path):
    done = run_ngspice(tmp_path, bench_deck(STATIC, []), check=False)
    assert done.returncode != 0
    assert not figures(done.stdout)


# TRANSIENT AT TT

def test_trnoise_is_linear_between_its_steps(trnoise):
    # Whatever the draw, the source must start at VCM and be a straight line from one multiple of NT to the
    # next, because the sizing and the seeded twin below rest on that.
    time, vectors = read_wrdata(trnoise / "ktc_transient.txt", ("b", "a"))
    knots = np.arange(0, int(time[-1] / STEP)) * STEP
    source = sample(time, vectors["a"], knots)
    middle = sample(time, vectors["a"], knots[:-1] + STEP / 2)
    assert source[0] == pytest.approx(CORNERS["tt"][0] / 2, abs=1e-12)
    # wrdata prints nine digits, about 10 nV at VCM
    assert np.max(np.abs(middle - (source[:-1] + source[1:]) / 2)) < 1e-3 * np.std(source)


def test_trnoise_score(trnoise, sizing):
    # ngspice 45 draws new trnoise values on every run whatever the seed, so these figures are a score and
    # gate nothing. The seeded twin below is the check.
    time, vectors = read_wrdata(trnoise / "ktc_transient.txt", ("b", "a"))
    knots = sample(time, vectors["a"], np.arange(1, int(time[-1] / STEP)) * STEP) - CORNERS["tt"][0] / 2
    mid = ktc.sample_variance(samples(trnoise, PHASE)) / sizing["target"]
    on = ktc.sample_variance(samples(trnoise, 0.0)) / sizing["target"]
    expected = ktc.step_factor(STEP, sizing["tau"], 0.0) / ktc.step_factor(STEP, sizing["tau"], PHASE)
    print(f"trnoise score: step rms {np.std(knots) / sizing['amplitude']:.4f} of NA, mid-step {mid:.4f} and on "
          f"breakpoints {on:.4f} of the .noise variance ({expected:.4f} expected there)")
    assert all(math.isfinite(value) for value in (mid, on))


def test_twin_gives_the_noise_variance_mid_step(twin, sizing):
    folder, _ = twin
    values = samples(folder, PHASE)
    ratio = ktc.sample_variance(values) / sizing["target"]
    print(f"twin mid-step: {ratio:.4f} of the .noise variance")
    assert ktc.variance_agrees(values, sizing["target"]), f"{ratio:.3f} of the .noise variance over {PERIODS} instants"


def test_twin_on_breakpoints_misses(twin, sizing):
    folder, _ = twin
    values = samples(folder, 0.0)
    print(f"twin on breakpoints: {ktc.sample_variance(values) / sizing['target']:.4f} of the .noise variance")
    assert not ktc.variance_agrees(values, sizing["target"])


@pytest.mark.parametrize("phase", [PHASE, 0.0])
def test_twin_follows_an_ideal_rc(twin, sizing, phase):
    folder, values = twin
    instants = ktc.sampling_instants(PERIOD, STEP, phase, PERIODS)
    found = samples(folder, phase)
    ideal = ideal_rc(values, sizing["tau"], instants)
    difference = np.std(found - ideal) / np.std(found)
    print(f"twin at phase {phase}: {difference:.4f} rms from the ideal RC")
    assert difference < FOLLOWS


def test_twin_does_not_follow_the_tau_of_the_density_resistance(twin, sizing, static):
    # The kit's channel noise is short of 4kT/R, so R from the density gives too short a tau.
    folder, values = twin
    instants = ktc.sampling_instants(PERIOD, STEP, PHASE, PERIODS)
    tt = static["tt"]
    tau = ktc.time_constant(ktc.switch_resistance(tt["density_low_v2_hz"], CORNERS["tt"][1]), CS1)
    found = samples(folder, PHASE)
    assert np.std(found - ideal_rc(values, tau, instants)) / np.std(found) > FOLLOWS


def test_transient_without_amplitude_fails(tmp_path, sizing):
    lines = transient_lines(tmp_path, TRANSIENT, sizing["amplitude"], sizing["tau"])
    lines[1] = lines[1].replace(f"na={sizing['amplitude']!r} ", "")
    done = run_ngspice(tmp_path, lines, check=False)
    assert done.returncode != 0
    with pytest.raises(RecordError, match="no such record"):
        samples(tmp_path, PHASE)
