from pathlib import Path

import pytest

from borlap.primitives.tgate import tgate
from ngspice_run import bench_deck, figures, run_ngspice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "tgate_ron.sp"
DAC, FIRST, WIDE = "tgate_wn1p0_wp3p0_l0p15", "tgate_wn1p0_wp2p0_l0p15", "tgate_wn1p0_wp5p0_l0p15"
PFET_WIDTH = {DAC: 3.0, FIRST: 2.0, WIDE: 5.0}


def run(folder, gate=DAC, built=None):
    """The bench at tt with another gate in place of the DAC gate."""
    built = gate if built is None else built
    include = f"{tgate(wp=PFET_WIDTH[built], out=folder).name}.spice"
    bench = folder / "bench.sp"
    bench.write_text(BENCH.read_text().replace(DAC, gate))
    return run_ngspice(folder, bench_deck(bench, [include]), check=False)


def test_worst_is_the_high_end_where_the_pfet_is_weaker(tmp_path):
    found = figures(run(tmp_path).stdout)
    assert found["ron_high_ohm"] > found["ron_low_ohm"]
    assert found["ron_ohm"] == found["ron_high_ohm"]


def test_worst_is_the_low_end_where_the_pfet_is_stronger(tmp_path):
    found = figures(run(tmp_path, gate=WIDE).stdout)
    assert found["ron_low_ohm"] > found["ron_high_ohm"]
    assert found["ron_ohm"] == found["ron_low_ohm"]


def test_high_end_scales_with_the_pfet_width(tmp_path):
    (tmp_path / "dac").mkdir()
    (tmp_path / "first").mkdir()
    dac = figures(run(tmp_path / "dac").stdout)
    first = figures(run(tmp_path / "first", gate=FIRST).stdout)
    assert 1.35 < first["ron_high_ohm"] / dac["ron_high_ohm"] < 1.65
    assert first["ron_low_ohm"] == pytest.approx(dac["ron_low_ohm"], rel=1e-6)


def test_missing_cell_fails_with_no_figure(tmp_path):
    done = run(tmp_path, built=FIRST)
    assert done.returncode != 0
    assert "unknown subckt" in done.stdout + done.stderr
    assert not figures(done.stdout)
