from pathlib import Path

import pytest

from borlap.primitives.tgate import tgate
from ngspice_run import bench_deck, figures, run_ngspice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "tgate_ron.sp"
NAMED, DAC, WIDE = "tgate_wn1p0_wp2p0_l0p15", "tgate_wn1p0_wp3p0_l0p15", "tgate_wn1p0_wp5p0_l0p15"
PFET_WIDTH = {NAMED: 2.0, DAC: 3.0, WIDE: 5.0}


def run(folder, named=NAMED, dac=DAC, cells=None):
    """The bench at tt with other cells in place of the two gates it measures."""
    cells = cells if cells is not None else {named, dac}
    includes = [f"{tgate(wp=PFET_WIDTH[name], out=folder).name}.spice" for name in sorted(cells)]
    bench = folder / "bench.sp"
    bench.write_text(BENCH.read_text().replace(NAMED, "NAMED_GATE").replace(DAC, "DAC_GATE")
                     .replace("NAMED_GATE", named).replace("DAC_GATE", dac))
    return run_ngspice(folder, bench_deck(bench, includes), check=False)


def test_worst_is_the_high_end_where_the_pfet_is_weaker(tmp_path):
    found = figures(run(tmp_path).stdout)
    assert found["ron_high_ohm"] > found["ron_low_ohm"]
    assert found["ron_ohm"] == found["ron_high_ohm"]
    assert found["dac_ron_high_ohm"] > found["dac_ron_low_ohm"]
    assert found["dac_ron_ohm"] == found["dac_ron_high_ohm"]


def test_worst_is_the_low_end_where_the_pfet_is_stronger(tmp_path):
    found = figures(run(tmp_path, named=WIDE, dac=WIDE).stdout)
    assert found["ron_low_ohm"] > found["ron_high_ohm"]
    assert found["ron_ohm"] == found["ron_low_ohm"]
    assert found["dac_ron_ohm"] == found["dac_ron_low_ohm"]


def test_dac_gate_is_lower_than_the_named_gate(tmp_path):
    found = figures(run(tmp_path).stdout)
    assert found["dac_ron_high_ohm"] < found["ron_high_ohm"]
    assert found["dac_ron_low_ohm"] == pytest.approx(found["ron_low_ohm"], rel=1e-6)


def test_missing_cell_fails_with_no_figure(tmp_path):
    done = run(tmp_path, cells={NAMED})
    assert done.returncode != 0
    assert "unknown subckt" in done.stdout + done.stderr
    assert not figures(done.stdout)
