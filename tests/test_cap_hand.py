import math
import re
import subprocess
from pathlib import Path

import pytest

from borlap.analysis.cap_ratio import SETTINGS, CapRatioError, deck, group_ports, kit_header, measure, read_subckt
from borlap.analysis.switch_ron import assignments, parameters, spice_lines, spice_number
from ngspice_run import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CELL = "cap_array_w13p065_l13p065_r1x4"
LAYOUT = ROOT / "build" / "prims" / f"{CELL}.gds"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
CONFIG = "signoff/prims.toml"
MIM = "sky130_fd_pr__cap_mim_m3_1"
SIDE = 13.065  # um, w and l of the reference unit
RATIOS = [1, 4]
TOLERANCE = 0.02
UNIT_TARGET = 350e-15  # F, the row's 0.35 pF unit
KIT_NUMBERS = {"camimc": r"res_[a-z]+__cap_[a-z]+__lin\.spice", "cpmimc": r"res_[a-z]+__cap_[a-z]+__lin\.spice",
               "tol_m3": r"res_[a-z]+__cap_[a-z]+\.spice", "m3_dw": r"models_resistors\.spice"}


# KIT NUMBERS

def included(header, pattern):
    found = []
    for line in spice_lines(header):
        words = line.split(None, 1)
        if words[0].lower() == ".include" and re.fullmatch(pattern, Path(words[1].strip("'\"")).name):
            found.append(Path(words[1].strip("'\"")))
    assert len(found) == 1, f"{header}: {len(found)} includes match {pattern}"
    return found[0]


def kit_numbers(header):
    """camimc (F/um2), cpmimc (F/um), tol_m3 and m3_dw (m) from the files the corner's header includes."""
    numbers = {}
    for name, pattern in KIT_NUMBERS.items():
        path = included(header, pattern)
        text = parameters(spice_lines(path), path).get(name)
        assert text is not None, f"{path}: no {name}"
        numbers[name] = spice_number(text)
        assert numbers[name] is not None, f"{path}: {name} = {text} is not a number"
    return numbers


def hand_unit(numbers, w=SIDE, l=SIDE):
    """Area and perimeter capacitance of one plate, w and l in um, each changed by m3_dw + tol_m3."""
    change = (numbers["m3_dw"] + numbers["tol_m3"]) * 1e6
    width, length = w + change, l + change
    return numbers["camimc"] * width * length + numbers["cpmimc"] * 2 * (width + length)


# NETLIST

def between(netlist, top, bottom):
    """MiM sizes (w, l) and the sum of plain capacitors joining exactly top and bottom."""
    devices, wiring = [], 0.0
    for line in spice_lines(netlist):
        words = line.split()
        if sorted(word.upper() for word in words[1:3]) != sorted([top, bottom]):
            continue
        if words[0][0].lower() == "x" and words[3] == MIM:
            sizes = assignments(" ".join(words[4:]), netlist)
            devices.append((spice_number(sizes["w"]), spice_number(sizes["l"])))
        elif words[0][0].lower() == "c":
            wiring += spice_number(words[3])
    return devices, wiring


def devices_only(netlist, folder):
    """A copy of the netlist holding its subcircuit lines and MiM devices alone."""
    kept = [line for line in spice_lines(netlist) if line.split()[0].lower() in (".subckt", ".ends")
            or (line[0].lower() == "x" and line.split()[3] == MIM)]
    path = Path(folder) / "devices.spice"
    path.write_text("\n".join(["* MiM devices of " + Path(netlist).name, *kept]) + "\n")
    return path


def hand(netlist, numbers):
    """Hand C of each group: its count of units at the kit's figure, plus its extracted wiring."""
    totals, devices = [], []
    for group in range(1, len(RATIOS) + 1):
        sizes, wiring = between(netlist, f"TOP{group}", f"BOT{group}")
        devices.append(sizes)
        totals.append((sum(hand_unit(numbers, w, l) for w, l in sizes), wiring))
    return totals, devices


def within(measured, estimated):
    return abs(measured / estimated - 1) <= TOLERANCE


# FIXTURES

@pytest.fixture(scope="module")
def array():
    """The array's extracted netlist, extracted again where the layout is newer."""
    stale = EXTRACTED.is_file() and LAYOUT.is_file() and LAYOUT.stat().st_mtime > EXTRACTED.stat().st_mtime
    if not EXTRACTED.is_file() or stale:
        done = subprocess.run(["signoff", "extract", CONFIG, CELL], cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, f"signoff extract {CONFIG} {CELL} failed:\n{done.stdout}{done.stderr}"
    assert EXTRACTED.is_file(), f"no {EXTRACTED}"
    return EXTRACTED


@pytest.fixture
def netlist(array):
    return array


def corner_header(folder, corner):
    path = Path(folder) / f"header_{corner}.spice"
    path.write_text("\n".join(kit_header(corner)) + "\n")
    return path


# HAND AGAINST THE READER

def test_unit_is_the_rows_size(tmp_path):
    unit = hand_unit(kit_numbers(corner_header(tmp_path, "tt")))
    assert abs(unit / UNIT_TARGET - 1) < 0.005, f"{unit * 1e15:.2f} fF"


def test_groups_hold_their_units(netlist):
    assert read_subckt(netlist)[1][:4] == ["TOP1", "BOT1", "TOP2", "BOT2"]
    for group, ratio in enumerate(RATIOS, 1):
        sizes, _ = between(netlist, f"TOP{group}", f"BOT{group}")
        assert sizes == [(SIDE, SIDE)] * ratio


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_reader_matches_hand(netlist, tmp_path, corner):
    header = corner_header(tmp_path, corner)
    estimated, _ = hand(netlist, kit_numbers(header))
    measured = measure(header, netlist, RATIOS, tmp_path / "full")
    alone = measure(header, devices_only(netlist, tmp_path), RATIOS, tmp_path / "alone")
    for group, (value, value_alone, (plates, wiring)) in enumerate(zip(measured, alone, estimated), 1):
        assert within(value_alone, plates), f"C{group} devices {value_alone * 1e15:.2f} fF, hand {plates * 1e15:.2f} fF"
        assert within(value, plates + wiring), f"C{group} {value * 1e15:.2f} fF, hand {(plates + wiring) * 1e15:.2f} fF"


# BAND

@pytest.mark.parametrize("factor", [0.5, 2.0, 1 / (2 * math.pi)])
def test_band_catches_wrong_scale(netlist, tmp_path, factor):
    header = corner_header(tmp_path, "tt")
    estimated, _ = hand(netlist, kit_numbers(header))
    measured = measure(header, netlist, RATIOS, tmp_path)
    for value, (plates, wiring) in zip(measured, estimated):
        assert not within(value * factor, plates + wiring)


def test_band_catches_crossed_plates(netlist, tmp_path):
    """Group 1 read as TOP1 against BOT2 and group 2 as TOP2 against BOT1."""
    swap = {"BOT1": "BOT2", "BOT2": "BOT1"}
    lines = []
    for line in spice_lines(netlist):
        words = line.split()
        if words[0].lower() != ".subckt":
            words = [swap.get(word.upper(), word) for word in words]
        lines.append(" ".join(words))
    crossed = tmp_path / "crossed.spice"
    crossed.write_text("\n".join(["* crossed", *lines]) + "\n")
    header = corner_header(tmp_path, "tt")
    estimated, _ = hand(netlist, kit_numbers(header))
    try:
        measured = measure(header, crossed, RATIOS, tmp_path / "crossed")
    except CapRatioError:
        return
    for value, (plates, wiring) in zip(measured, estimated):
        assert not within(value, plates + wiring)


def test_band_catches_driven_plate(netlist, tmp_path):
    """The reader's own deck, with the current read at the driven BOTk instead of TOPk."""
    header = corner_header(tmp_path, "tt")
    estimated, _ = hand(netlist, kit_numbers(header))
    name, ports = read_subckt(netlist)
    pairs = group_ports(ports, len(RATIOS))
    lines = deck(header, netlist, name, ports, pairs)
    for group, (top, bottom) in enumerate(pairs, 1):
        sensed = f"i(vg{group}_{ports.index(top)})"
        index = next(number for number, line in enumerate(lines) if line.startswith(f"let cap_{group} ") and sensed in line)
        lines[index] = lines[index].replace(sensed, f"-i(vg{group}_{ports.index(bottom)})")
    output = run_ngspice(tmp_path, lines, SETTINGS).stdout
    for group, (plates, wiring) in enumerate(estimated, 1):
        value = float(re.search(rf"^cap_{group} = ([^\s,]+)", output, re.M).group(1))
        assert value > plates + wiring
        assert not within(value, plates + wiring), f"C{group} at the driven plate {value * 1e15:.2f} fF"
