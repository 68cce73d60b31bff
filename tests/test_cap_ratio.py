import functools
import itertools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from borlap.analysis.cap_ratio import COMBINED, FREQUENCY, CapRatioError, kit_header, measure, ratio_error_pct
from borlap.analysis.switch_ron import assignments, evaluate, parameters, spice_lines, spice_number
from ngspice_run import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "cap_ratio.py"
LIMIT = 0.2  # %, the cap_ratio row
MIM = "sky130_fd_pr__cap_mim_m3_1"
SWITCHES = {"mc_mm_switch": "0", "mc_pr_switch": "0", "corner_factor": "1", "process_mc_factor": "1", "mismatch_factor": "1"}


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text("\n".join(kit_header("tt")) + "\n")
    return path


def case(name):
    return CASES / f"cap_ratio_{name}.spice"


# EXPECTED VALUES

@functools.cache
def mim_scope():
    """The tt parameters and the cap_mim_m3_1 subcircuit text that the header's models give."""
    kit = Path(os.environ["PDK_ROOT"]) / COMBINED / "continuous"
    scope = dict(SWITCHES)
    for name in ("parameters_cap_nom.spice", "models_global.spice"):
        scope.update(parameters(spice_lines(kit / name), name))
    lines = spice_lines(kit / "models_capacitors.spice")
    start = next(index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", MIM])
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return scope, lines[start:end]


def kit_mim(w, l):
    """The capacitance of one MiM device, from the kit's own expressions."""
    scope, body = mim_scope()
    scope = dict(scope)
    scope.update(assignments(body[0], MIM))
    scope.update(parameters(body, MIM))
    scope.update({"w": repr(w), "l": repr(l)})
    elements = [line for line in body if line[0].lower() == "c"]
    assert len(elements) == 1, f"{MIM} holds {len(elements)} capacitors"
    value = assignments(elements[0], MIM)["c"]
    return evaluate(value, scope, MIM)


def expected(name, count):
    """C between TOPk and BOTk summed from the case's C lines and MiM lines."""
    totals = [0.0] * count
    for line in spice_lines(case(name)):
        words = line.split()
        if words[0][0].lower() == "c":
            nodes, value = words[1:3], spice_number(words[3])
        elif words[0][0].lower() == "x" and words[3] == MIM:
            sizes = assignments(" ".join(words[4:]), name)
            nodes, value = words[1:3], kit_mim(float(sizes["w"]), float(sizes["l"]))
        else:
            continue
        for group in range(1, count + 1):
            if sorted(node.upper() for node in nodes) == [f"BOT{group}", f"TOP{group}"]:
                totals[group - 1] += value
    return totals


# FIGURE

@pytest.mark.parametrize(
    "name, past",
    [("plain_inside", False), ("plain_past", True), ("mim_inside", False), ("mim_past", True)],
)
def test_limit_cases(header, tmp_path, name, past):
    measured = measure(header, case(name), [1, 4], tmp_path)
    for value, wanted in zip(measured, expected(name, 2)):
        assert value == pytest.approx(wanted, rel=1e-6)
    figure = ratio_error_pct(measured, [1, 4])
    assert figure == pytest.approx(ratio_error_pct(expected(name, 2), [1, 4]), abs=1e-4)
    assert (figure > LIMIT) == past, f"{name}: {figure:.4f} %"
    assert abs(figure - LIMIT) < 0.015


@pytest.mark.parametrize(
    "name, swapped",
    [("plain_past", "plain_past_swapped"), ("plain_low", "plain_low_swapped"), ("mim_past", "mim_past_swapped")],
)
def test_group_order(header, tmp_path, name, swapped):
    forward = measure(header, case(name), [1, 4], tmp_path / "forward")
    backward = measure(header, case(swapped), [4, 1], tmp_path / "backward")
    assert backward == pytest.approx(forward[::-1], rel=1e-9)
    assert ratio_error_pct(backward, [4, 1]) == pytest.approx(ratio_error_pct(forward, [1, 4]), abs=1e-9)


def test_worst_taken_whichever_group_is_high(header, tmp_path):
    high = measure(header, case("plain_past"), [1, 4], tmp_path / "high")
    low = measure(header, case("plain_low"), [1, 4], tmp_path / "low")
    assert high[1] / 4 > high[0] and low[1] / 4 < low[0]
    assert ratio_error_pct(high, [1, 4]) == pytest.approx(0.21, abs=1e-6)
    assert ratio_error_pct(low, [1, 4]) == pytest.approx(0.21, abs=1e-6)


def test_three_groups_in_every_order(header, tmp_path):
    measured = measure(header, case("plain_three"), [2, 1, 4], tmp_path)
    assert measured == pytest.approx(expected("plain_three", 3), rel=1e-6)
    worst = ratio_error_pct(measured, [2, 1, 4])
    assert worst == pytest.approx((350.5 / 349.9 - 1) * 100, abs=1e-5)
    for order in itertools.permutations(range(3)):
        values = [measured[index] for index in order]
        ratios = [[2, 1, 4][index] for index in order]
        assert ratio_error_pct(values, ratios) == pytest.approx(worst, abs=1e-12)


def test_series_wiring_and_floating_piece(header, tmp_path):
    measured = measure(header, case("series"), [1, 4], tmp_path)
    damping = (2 * math.pi * FREQUENCY * 1e3 * 350e-15) ** 2
    assert damping < 1e-5
    assert measured == pytest.approx([350e-15 / (1 + damping), 1900e-15], rel=1e-8)


@pytest.mark.parametrize("frequency", [1e5, 1e7])
def test_frequency_does_not_matter(header, tmp_path, frequency):
    nominal = measure(header, case("mim_past"), [1, 4], tmp_path / "nominal")
    other = measure(header, case("mim_past"), [1, 4], tmp_path / "other", frequency=frequency)
    assert other == pytest.approx(nominal, rel=1e-6)


def test_ratio_error_needs_matching_lists():
    with pytest.raises(ValueError):
        ratio_error_pct([350e-15, 1400e-15], [1, 4, 2])


# REFUSED INPUTS

@pytest.mark.parametrize(
    "name, message",
    [
        ("no_subckt", "no .subckt"),
        ("truncated", "has no .ends"),
        ("garbled_value", "can't find model '3.5x0f'"),
        ("nokit", "unknown subckt"),
        ("one_group", "lack TOP2 BOT2"),
        ("open_group", "TOP2-BOT2 capacitance is 0 F"),
        ("negative", "TOP2-BOT2 capacitance is -1.4e-12 F"),
    ],
)
def test_bad_netlist_refused(header, tmp_path, name, message):
    with pytest.raises(CapRatioError, match=re.escape(message)):
        measure(header, case(name), [1, 4], tmp_path)


def test_missing_netlist_refused(header, tmp_path):
    with pytest.raises(CapRatioError, match="no netlist"):
        measure(header, tmp_path / "absent.spice", [1, 4], tmp_path)


def test_missing_header_refused(tmp_path):
    with pytest.raises(CapRatioError, match="no header"):
        measure(tmp_path / "absent.spice", case("plain_past"), [1, 4], tmp_path)


def test_named_cell_must_exist(header, tmp_path):
    with pytest.raises(CapRatioError, match="no subcircuit nokit_array"):
        measure(header, case("plain_past"), [1, 4], tmp_path, cell="nokit_array")


def test_kit_header_refuses_unknown_corner():
    with pytest.raises(CapRatioError, match="corner must be one of"):
        kit_header("nokit")


def test_kit_header_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CapRatioError, match="PDK_ROOT"):
        kit_header("tt")


# COMMAND

def command(tmp_path, netlist, header, *ratios):
    """The bench as signoff starts it: system python3, project root, settings in the environment."""
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    python = shutil.which("python3")
    assert python, "no python3 on PATH"
    return subprocess.run(
        [python, str(BENCH.relative_to(ROOT)), "--ratios", *ratios],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300,
    )


def test_system_python_imports_reader():
    done = subprocess.run(["python3", "-c", "import borlap.analysis.cap_ratio"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_command_prints_only_figures(header, tmp_path):
    done = command(tmp_path, case("mim_past"), header, "1", "4")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = [-+0-9.e]+", line) for line in lines), done.stdout
    values = figures(done.stdout)
    assert sorted(values) == ["c1_ff", "c2_ff", "ratio_error_pct", "u1_ff", "u2_ff"]
    wanted = expected("mim_past", 2)
    assert values["c1_ff"] == pytest.approx(wanted[0] * 1e15, abs=1e-3)
    assert values["c2_ff"] == pytest.approx(wanted[1] * 1e15, abs=1e-3)
    assert values["u2_ff"] == pytest.approx(values["c2_ff"] / 4, abs=1e-3)
    assert values["ratio_error_pct"] == pytest.approx(ratio_error_pct(wanted, [1, 4]), abs=1e-5)


@pytest.mark.parametrize(
    "netlist, ratios",
    [("absent", ["1", "4"]), ("truncated", ["1", "4"]), ("one_group", ["1", "4"]), ("plain_past", ["1"]), ("plain_past", ["1", "0"])],
)
def test_command_fails_loudly(header, tmp_path, netlist, ratios):
    path = tmp_path / "absent.spice" if netlist == "absent" else case(netlist)
    done = command(tmp_path, path, header, *ratios)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "cap_ratio" in done.stderr
