import numpy as np
import pytest

from borlap.analysis.bitstream import RecordError, bits_at, falling_edges, read_bitstream, read_wrdata
from ngspice_run import run_ngspice

VDD = 1.8
PERIOD = 100e-9
STEP = 0.5e-9
PATTERN = [1, -1, -1, 1, 1, 1, -1, 1, -1, -1, -1, 1, 1, -1, 1, -1]
EDGE = 49.5e-9  # clock falls from 49 to 50 ns of each period


def waveforms(pattern, step=STEP):
    """CLK high for the first half of each period, DOUT changing halfway through the low half."""
    count = len(pattern)
    clock_times, clock_levels = [], []
    data_times, data_levels = [0.0], [VDD if pattern[0] > 0 else 0.0]
    for index in range(count):
        start = index * PERIOD
        clock_times += [start, start + 1e-9, start + 49e-9, start + 50e-9]
        clock_levels += [0.0, VDD, VDD, 0.0]
        if index:
            data_times += [start - 25e-9, start - 24e-9]
            data_levels += [data_levels[-1], VDD if pattern[index] > 0 else 0.0]
    time = np.arange(0, count * PERIOD + step / 2, step)
    return time, np.interp(time, clock_times, clock_levels), np.interp(time, data_times, data_levels)


def write(path, rows):
    path.write_text("".join(" " + "  ".join(f"{value:.8e}" for value in row) + " \n" for row in rows))
    return path


def wrdata(path, time, clock, data):
    return write(path, zip(time, clock, time, data))


@pytest.fixture
def pattern_file(tmp_path):
    return wrdata(tmp_path / "pattern.txt", *waveforms(PATTERN))


# READ BACK

def test_pattern_read_back(pattern_file):
    bits = read_bitstream(pattern_file, VDD)
    assert bits.dtype == np.int8
    assert bits.tolist() == PATTERN


def test_edges_at_clock_fall(pattern_file):
    time, vectors = read_wrdata(pattern_file, ("clk", "dout"))
    edges = falling_edges(time, vectors["clk"], VDD)
    assert edges == pytest.approx(EDGE + PERIOD * np.arange(len(PATTERN)), abs=1e-15)


@pytest.mark.parametrize("warmup, count", [(3, 5), (0, 16), (1, 15), (3, None), (0, None)])
def test_warmup_and_count(pattern_file, warmup, count):
    expected = PATTERN[warmup:] if count is None else PATTERN[warmup : warmup + count]
    assert read_bitstream(pattern_file, VDD, warmup=warmup, count=count).tolist() == expected


# The names only label the pairs in file order, because wrdata writes no names.
def test_named_vectors(tmp_path):
    time, clock, data = waveforms(PATTERN)
    path = wrdata(tmp_path / "named.txt", time, clock, data)
    assert read_bitstream(path, VDD, clock="phi1", data="q").tolist() == PATTERN


# EDGE TIMES BY HAND

def test_interpolated_edges(tmp_path):
    """Between 20.7 ns (1.2 V) and 21.5 ns (0.3 V) the clock passes 0.9 V a third of the way, at 20.9667 ns.

    Between 60 ns (1.5 V) and 62 ns (0 V) it passes at 60 + 2 x 0.6/1.5 = 60.8 ns. The rise at 40 ns is no edge.
    """
    rows = [
        (0.0, 1.8),
        (10e-9, 1.8),
        (20.7e-9, 1.2),
        (21.5e-9, 0.3),
        (30e-9, 0.0),
        (40e-9, 1.8),
        (60e-9, 1.5),
        (62e-9, 0.0),
        (70e-9, 0.0),
    ]
    path = write(tmp_path / "edges.txt", [(t, clock, t, 0.0) for t, clock in rows])
    time, vectors = read_wrdata(path, ("clk", "dout"))
    assert falling_edges(time, vectors["clk"], VDD) == pytest.approx([20.96667e-9, 60.8e-9], abs=1e-14)


def test_level_read_between_points():
    time = np.array([0.0, 10e-9, 20e-9])
    data = np.array([0.0, 0.0, 1.8])
    assert bits_at(time, data, [5e-9, 19e-9], VDD).tolist() == [-1, 1]


# BROKEN FILES

def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_bitstream(tmp_path / "absent.txt", VDD)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(RecordError, match="fewer than two"):
        read_bitstream(path, VDD)


def test_one_time_point(tmp_path):
    path = write(tmp_path / "one.txt", [(0.0, 1.8, 0.0, 0.0)])
    with pytest.raises(RecordError, match="fewer than two"):
        read_wrdata(path, ("clk", "dout"))
    two = write(tmp_path / "two.txt", [(0.0, 1.8, 0.0, 0.0), (1e-9, 0.0, 1e-9, 0.0)])
    assert len(read_wrdata(two, ("clk", "dout"))[0]) == 2


def test_record_error_is_value_error():
    assert issubclass(RecordError, ValueError)


def broken(path, line, replace):
    lines = path.read_text().splitlines()
    lines[line] = replace(lines[line])
    path.write_text("\n".join(lines) + "\n")
    return path


def test_garbled_field(pattern_file):
    broken(pattern_file, 40, lambda line: line.replace("e-", "x-", 1))
    with pytest.raises(RecordError, match=":41: not a number"):
        read_bitstream(pattern_file, VDD)


@pytest.mark.parametrize("fields", [3, 5, 6])
def test_wrong_number_of_columns(pattern_file, fields):
    broken(pattern_file, 7, lambda line: "  ".join((line.split() * 2)[:fields]))
    with pytest.raises(RecordError, match=f":8: {fields} fields, expected 4"):
        read_bitstream(pattern_file, VDD)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_value_not_finite(pattern_file, value):
    broken(pattern_file, 100, lambda line: "  ".join([*line.split()[:3], value]))
    with pytest.raises(RecordError, match=":101: a value is not finite"):
        read_bitstream(pattern_file, VDD)


@pytest.mark.parametrize("change", ["equal", "back"])
def test_time_not_increasing(tmp_path, change):
    time, clock, data = waveforms(PATTERN)
    time = time.copy()
    time[200] = time[199] if change == "equal" else time[198]
    with pytest.raises(RecordError, match="time does not increase"):
        read_bitstream(wrdata(tmp_path / "time.txt", time, clock, data), VDD)


def test_vectors_on_different_time_points(tmp_path):
    time, clock, data = waveforms(PATTERN)
    other = time.copy()
    other[300] += STEP / 4
    path = write(tmp_path / "times.txt", zip(time, clock, other, data))
    with pytest.raises(RecordError, match=":301: the vectors are on different time points"):
        read_bitstream(path, VDD)


# READING DOUT

@pytest.mark.parametrize("instant", [-1e-12, 20e-9 + 1e-12])
def test_instant_outside_simulated_time(instant):
    time = np.array([0.0, 10e-9, 20e-9])
    data = np.full(3, 1.8)
    with pytest.raises(RecordError, match="outside the simulated time"):
        bits_at(time, data, [5e-9, instant] if instant > 0 else [instant, 5e-9], VDD)
    assert bits_at(time, data, [0.0, 20e-9], VDD).tolist() == [1, 1]


def test_no_instants():
    with pytest.raises(RecordError, match="no instants"):
        bits_at(np.array([0.0, 1e-9]), np.zeros(2), [], VDD)


def test_dout_mid_rail_at_edge(tmp_path):
    time, clock, data = waveforms(PATTERN)
    data = data.copy()
    data[np.abs(time - (EDGE + 5 * PERIOD)) < 1.1e-9] = VDD / 2
    with pytest.raises(RecordError, match=r"DOUT is 0\.900 V at 5\.4950e-07 s"):
        read_bitstream(wrdata(tmp_path / "mid.txt", time, clock, data), VDD)


# The band is 0.2 x 1.8 = 0.36 V from each rail.
@pytest.mark.parametrize("level, bit", [(0.355, -1), (1.445, 1), (0.0, -1), (1.8, 1)])
def test_level_just_inside_band(level, bit):
    assert bits_at(np.array([0.0, 1e-9]), np.full(2, level), [0.5e-9], VDD).tolist() == [bit]


@pytest.mark.parametrize("level", [0.365, 1.435, 0.9])
def test_level_just_outside_band(level):
    with pytest.raises(RecordError, match="no logic level"):
        bits_at(np.array([0.0, 1e-9]), np.full(2, level), [0.5e-9], VDD)


@pytest.mark.parametrize("warmup, count", [(0, 17), (1, 16), (16, 1)])
def test_too_few_edges(pattern_file, warmup, count):
    with pytest.raises(RecordError, match=f"16 falling clock edges, {warmup + count} needed"):
        read_bitstream(pattern_file, VDD, warmup=warmup, count=count)


def test_warmup_past_every_edge(pattern_file):
    with pytest.raises(RecordError, match="no instants"):
        read_bitstream(pattern_file, VDD, warmup=16)


@pytest.mark.parametrize("warmup, count", [(-1, None), (-3, 2), (0, -1)])
def test_negative_warmup_or_count(pattern_file, warmup, count):
    with pytest.raises(RecordError):
        read_bitstream(pattern_file, VDD, warmup=warmup, count=count)


# NGSPICE OUTPUT

def test_ngspice_wrdata_read_back(tmp_path):
    levels = " ".join(
        f"{index * 100 - 25}n {0 if PATTERN[index - 1] < 0 else 1.8} {index * 100 - 24}n {0 if bit < 0 else 1.8}"
        for index, bit in enumerate(PATTERN)
        if index
    )
    first = 0 if PATTERN[0] < 0 else 1.8
    deck = [
        "* clock and data for the wrdata reader",
        "vclk clk 0 pulse(0 1.8 0 1n 1n 48n 100n)",
        f"vdout dout 0 pwl(0 {first} {levels})",
        ".control",
        f"tran 0.5n {len(PATTERN) * 100}n",
        "wrdata wave.txt v(clk) v(dout)",
        ".endc",
        ".end",
    ]
    run_ngspice(tmp_path, deck)
    path = tmp_path / "wave.txt"
    assert {len(line.split()) for line in path.read_text().splitlines() if line.strip()} == {4}
    assert read_bitstream(path, VDD).tolist() == PATTERN
    time, vectors = read_wrdata(path, ("clk", "dout"))
    assert falling_edges(time, vectors["clk"], VDD)[:3] == pytest.approx(EDGE + PERIOD * np.arange(3), abs=1e-12)
