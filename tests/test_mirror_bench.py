import re
from pathlib import Path

import pytest

from borlap.primitives.cascode_mirror import cascode_mirror
from ngspice_run import bench_deck, figures, run_ngspice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "mirror_ratio.sp"
REFERENCE = {"kind": "nfet", "w": 8.0, "l": 2.0, "wc": 8.0, "lc": 0.5, "ratio": 4}
CORNERS = {"tt": (1.8, 27), "ss": (1.62, 85), "ff": (1.98, -40)}
IREF_UA = 10.0


def bench_cell():
    return re.search(r"^xmirror .* (\S+)$", BENCH.read_text(), re.MULTILINE).group(1)


def run(folder, ratio=4, corner="tt", output=None, check=True, **sizes):
    """The bench with a mirror of the reference sizes (or sizes) and ratio put in place of the bench's cell."""
    cell = cascode_mirror(**{**REFERENCE, **sizes, "ratio": ratio}, out=None)
    (folder / "mirror.spice").write_text(cell.spice)
    text = BENCH.read_text().replace(bench_cell(), cell.name)
    if output is not None:
        text = text.replace("vout out 0 {vdd/2}", f"vout out 0 {output}")
    bench = folder / "bench.sp"
    bench.write_text(text)
    vdd, temp = CORNERS[corner]
    return run_ngspice(folder, bench_deck(bench, ["mirror.spice"], vdd, corner, temp), ["ngbehavior=hsa"], check=check)


def test_bench_names_the_reference_cell():
    assert bench_cell() == cascode_mirror(**REFERENCE, out=None).name


@pytest.mark.parametrize("corner", CORNERS)
def test_reference_mirror_is_well_inside_the_limit(tmp_path, corner):
    found = figures(run(tmp_path, corner=corner).stdout)
    assert found["ratio_error_pct"] < 0.2
    assert found["ratio_error_pct"] == pytest.approx(abs(found["ratio_error_signed_pct"]), abs=1e-9)
    assert found["iout_ua"] == pytest.approx(4 * IREF_UA, rel=2e-3)
    assert found["vin"] < CORNERS[corner][0] - 0.25, "the input leaves too little room for its current source"


@pytest.mark.parametrize("ratio, signed", [(3, -25.0), (5, 25.0)])
def test_wrong_ratio_reads_as_a_quarter(tmp_path, ratio, signed):
    found = figures(run(tmp_path, ratio=ratio).stdout)
    assert found["ratio_error_signed_pct"] == pytest.approx(signed, abs=0.3)
    assert found["ratio_error_pct"] == pytest.approx(abs(signed), abs=0.3)


def test_collapsed_output_fails_the_row(tmp_path):
    # At 0.3 V the output cascode is in triode at ss, and the error must pass the 2% of the row.
    found = figures(run(tmp_path, corner="ss", output=0.3).stdout)
    assert found["ratio_error_signed_pct"] < -2


def test_missing_cell_fails_with_no_figure(tmp_path):
    (tmp_path / "mirror.spice").write_text(cascode_mirror(**{**REFERENCE, "ratio": 3}, out=None).spice)
    done = run_ngspice(tmp_path, bench_deck(BENCH, ["mirror.spice"], 1.8), ["ngbehavior=hsa"], check=False)
    assert done.returncode != 0
    assert "unknown subckt" in done.stdout + done.stderr
    assert not figures(done.stdout)
