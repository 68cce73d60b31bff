import tomllib
from pathlib import Path

import pytest

from borlap.analysis.ngspice import SimulationError
from ngspice_run import bench_deck, figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dout.sp"
CLOCK = ROOT / "tests" / "cases" / "clkgen_standin.spice"
COMPARATOR = ROOT / "tests" / "cases" / "comparator_standin.spice"
CLK_FALLS = 53.928125  # ns into each period: 5 ns, half the 0.2 ns edge, then 48.83 ns high
STROBE = 10.0  # the stand-in's phi1 crosses mid-supply here
PERIOD = 97.65625


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "mod.toml").read_text())["spec"]
    return next(spec["min"] for spec in rows if spec["name"] == row)


def read(folder, delay, other=None, gain=1.5, comparator=COMPARATOR):
    deck = bench_deck(BENCH, [CLOCK, comparator], 1.8)
    other = delay if other is None else other
    deck.insert(2, f".param ck_gap12=2n ck_gap21=2n ck_lead1=1.5n ck_lead2=1.5n ck_late=0.7n "
                   f"cmp_delay={delay}n cmp_other={other}n cmp_gain={gain}")
    return figures(run_ngspice(folder, deck).stdout)


@pytest.mark.parametrize("setup", [4.9, 5.1])
def test_setup_either_side_of_the_limit(tmp_path, setup):
    found = read(tmp_path, CLK_FALLS - STROBE - setup)
    assert found["setup_ns"] == pytest.approx(setup, abs=0.03)
    assert found["hold_ns"] == pytest.approx(PERIOD - setup, abs=0.03)
    assert (found["setup_ns"] >= limit("dout_setup")) == (setup > 5)


@pytest.mark.parametrize("gain, slow", [(1.5, "low"), (0.75, "high")])
def test_setup_and_hold_are_the_worse_edge_either_way(tmp_path, gain, slow):
    found = read(tmp_path, 20.0, 30.0, gain)
    fast = "high" if slow == "low" else "low"
    assert found[f"setup_{slow}_ns"] == pytest.approx(CLK_FALLS - STROBE - 30.0, abs=0.03)
    assert found[f"setup_{fast}_ns"] == pytest.approx(CLK_FALLS - STROBE - 20.0, abs=0.03)
    assert found["setup_ns"] == found[f"setup_{slow}_ns"]
    assert found["hold_ns"] == pytest.approx(PERIOD + STROBE - CLK_FALLS + 20.0, abs=0.03)


def test_missing_output_leaves_no_setup(tmp_path):
    cell = tmp_path / "no_dout.spice"
    cell.write_text("".join(line for line in COMPARATOR.read_text().splitlines(True) if not line.startswith("bdout")))
    with pytest.raises(SimulationError, match="setup"):
        read(tmp_path, 20.0, comparator=cell)
