import math

import numpy as np
import pytest

from borlap.analysis import loop_gain
from borlap.analysis.loop_gain import BenchError
from borlap.analysis.wrdata import RecordError
from ngspice_run import run_ngspice

FREQUENCY = np.logspace(0, 10, 401)


def two_pole(gain, p1, p2, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def hand_margin(gain, p1, p2):
    """Solve |T| = 1 by bisection on a log scale, then 180 minus both poles' phase."""
    low, high = math.log(p1), math.log(1e12)
    for _ in range(200):
        middle = (low + high) / 2
        f = math.exp(middle)
        if gain / math.hypot(1, f / p1) / math.hypot(1, f / p2) > 1:
            low = middle
        else:
            high = middle
    crossing = math.exp(low)
    return 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2)), crossing


@pytest.mark.parametrize("p2", [20e6, 60e6, 200e6])
def test_phase_margin_of_a_two_pole_loop(p2):
    margin, crossing = loop_gain.phase_margin(FREQUENCY, two_pole(3000, 15e3, p2))
    expected, expected_crossing = hand_margin(3000, 15e3, p2)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_positive_feedback_is_refused():
    with pytest.raises(BenchError, match="not near 0"):
        loop_gain.phase_margin(FREQUENCY, -two_pole(3000, 15e3, 60e6))


def test_highest_of_two_crossings_is_taken():
    s = 2j * math.pi * FREQUENCY
    # Rises through 1 near 100 Hz, falls through 1 near 10 MHz: only the fall counts
    gain = (s / (2 * math.pi * 100)) * two_pole(1, 1e3, 1e12) * 1e4 / (1 + s / (2 * math.pi * 1e3))
    crossing, _, _ = loop_gain.unity_crossing(FREQUENCY, gain)
    assert 1e6 < crossing < 1e8


def test_no_crossing_fails():
    with pytest.raises(BenchError, match="never falls"):
        loop_gain.unity_crossing(FREQUENCY, two_pole(0.5, 15e3, 60e6))


def transfer(gate, low_edge, high_edge, gain=3000.0):
    """An output with the given gain between two clipping levels, rounded into them."""
    output = gain * gate
    return np.where(output > high_edge, high_edge + np.tanh(output - high_edge) * 0.01,
                    np.where(output < -low_edge, -low_edge + np.tanh(output + low_edge) * 0.01, output))


@pytest.mark.parametrize("low_edge, high_edge", [(1.2, 1.6), (1.6, 1.2)])
def test_swing_is_the_smaller_side(low_edge, high_edge):
    gate = np.linspace(-1e-3, 1e-3, 4001)
    found = loop_gain.swing(gate, transfer(gate, low_edge, high_edge))
    assert found == pytest.approx(min(low_edge, high_edge) / 2, abs=0.005)


@pytest.mark.parametrize("gain, holds", [(1010.0, True), (990.0, False)])
def test_swing_threshold_is_sixty_db(gain, holds):
    gate = np.linspace(-2e-3, 2e-3, 2001)
    output = transfer(gate, 1.0, 1.0, gain=gain)
    if holds:
        assert loop_gain.swing(gate, output) == pytest.approx(0.5, abs=0.01)
    else:
        with pytest.raises(BenchError, match="under 60 dB"):
            loop_gain.swing(gate, output)


def test_swing_sweep_too_short_fails():
    gate = np.linspace(-1e-4, 1e-4, 201)
    with pytest.raises(BenchError, match="widen the sweep"):
        loop_gain.swing(gate, transfer(gate, 1.2, 1.2))


def write_vectors(path, x, vectors):
    columns = []
    for vector in vectors:
        columns += [x, np.real(vector), np.imag(vector)]
    np.savetxt(path, np.column_stack(columns))


def test_reader_takes_complex_triples(tmp_path):
    x = np.array([1.0, 10.0, 100.0])
    write_vectors(tmp_path / "v.txt", x, [x * (1 + 2j), x * 3j])
    found_x, (first, second) = loop_gain.read_ac(tmp_path / "v.txt", ["a", "b"])
    assert np.array_equal(found_x, x) and np.allclose(first, x * (1 + 2j)) and np.allclose(second, x * 3j)


@pytest.mark.parametrize("text, count, message", [
    (None, 1, "no such record"),
    ("", 1, "fewer than two"),
    ("1 2 3\n10 nan 4\n", 1, "not finite"),
    ("1 2 3\n10 abc 4\n", 1, "not a number"),
    ("1 2 3 4\n10 2 3 4\n", 1, "4 fields, expected 3"),
    ("10 2 3\n1 2 3\n", 1, "does not increase"),
    ("1 2 3 1 4 5\n10 2 3 11 4 5\n", 2, "different time points"),
])
def test_reader_refuses_a_bad_file(tmp_path, text, count, message):
    path = tmp_path / "v.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RecordError, match=message):
        loop_gain.read_ac(path, ["a", "b"][:count])


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    assert loop_gain.main([str(tmp_path)]) == 1
    assert "dm_v.txt: no such record" in capsys.readouterr().err


# A loop with a driver of finite output impedance, broken at its load: T = 2 gm Z(o) Zl / (Zl + rout)
PROBE_DECK = """* Middlebrook probe on a loop whose return ratio is known
g1 0 o y 0 1m
r1 o 0 100k
c1 o 0 1p
e1 xs 0 o 0 -2
rout xs x 5k
cy y 0 0.2p
ry y 0 1meg
vi x y dc 0 ac 1
ii 0 x dc 0 ac 0
.control
ac dec 20 1k 10g
wrdata v.txt v(x) v(y)
alter vi ac = 0
alter ii ac = 1
ac dec 20 1k 10g
wrdata i.txt i(vi)
.endc
.end"""


def test_probe_against_the_known_return_ratio(tmp_path):
    run_ngspice(tmp_path, PROBE_DECK.splitlines())
    frequency, (vx, vy) = loop_gain.read_ac(tmp_path / "v.txt", ["x", "y"])
    _, (iy,) = loop_gain.read_ac(tmp_path / "i.txt", ["i"])
    loop = loop_gain.middlebrook(vx, vy, iy)
    s = 2j * math.pi * frequency
    load = 1 / (s * 0.2e-12 + 1e-6)
    expected = 2e-3 * (1e5 / (1 + s * 1e5 * 1e-12)) * load / (load + 5e3)
    assert np.max(np.abs(loop / expected - 1)) < 1e-4  # wrdata keeps nine digits
    # The voltage ratio alone misses the loading of rout by the load, which the formula corrects
    assert np.max(np.abs(-vx / vy / expected - 1)) > 0.1
