import pytest

from borlap.analysis import ngspice


def test_figures_read_and_garbled_value_refused():
    assert ngspice.figures("noise\nron_ohm = 1.5e3\nother text = here too\n") == {"ron_ohm": 1500.0}
    with pytest.raises(ngspice.SimulationError, match="ron_ohm"):
        ngspice.figures("ron_ohm = 0.01/abs(i(vbl))\n")


def test_missing_ngspice_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run(tmp_path, ["* nothing", ".end"])


def test_run_is_one_thread_and_reports_failure(tmp_path):
    done = ngspice.run(tmp_path, ["* broken", "x1 a b no_such_cell", ".end"])
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert done.returncode != 0
