import io

import pytest

from borlap.model import study
from borlap.model.compare import Figures


def test_four_coefficient_sets():
    sets = study.designs()
    assert sorted(sets) == ["equal, g1 = 1/4", "equal, g1 = 1/5", "exact, g1 = 1/4", "exact, g1 = 1/5"]
    for name, capacitors in sets.items():
        assert capacitors.a1 == pytest.approx(1 / int(name[-1]))
        assert capacitors.a2 == pytest.approx(0.5)
        wanted = 2 * capacitors.a1 * capacitors.a2 if name.startswith("exact") else capacitors.a2
        assert capacitors.b2 == pytest.approx(wanted)


def test_open_unit_raises_the_first_gain():
    capacitors = study.designs()["exact, g1 = 1/4"]
    assert study.open_unit(capacitors).a1 == pytest.approx(1 / 3)
    assert study.open_unit(capacitors).b2 == capacitors.b2


def fake_sweep(monkeypatch, values):
    levels = [-12 + 0.5 * k for k in range(25)]
    table = dict(zip(levels, values))
    monkeypatch.setattr(study, "model_figures", lambda loop, level, *rest: Figures(table[level], 0.0, 0.0, 0.0))


@pytest.mark.parametrize("rising", [True, False])
def test_overload_takes_the_peak_and_the_first_level_6_db_below(monkeypatch, rising):
    values = [70.0 + k for k in range(15)] + [83.0, 78.5, 77.9, 60, 50, 40, 30, 20, 10, 0]
    if not rising:
        values[3], values[14] = 84.0, 73.0  # the peak now sits early
    fake_sweep(monkeypatch, values)
    peak, at, over = study.overload(None)
    if rising:
        assert (peak, at, over) == (84.0, -5.0, -3.5)  # 77.9 < 84 - 6, 78.5 is not
    else:
        assert (peak, at, over) == (84.0, -10.5, -10.0)  # 74 right after the peak is below 78


def test_overload_none_when_it_never_falls(monkeypatch):
    fake_sweep(monkeypatch, [80.0] * 25)
    assert study.overload(None)[2] is None


def test_table_is_markdown():
    text = study.table(("a", "b"), [(1, 2)])
    assert text.splitlines() == ["| a | b |", "|---|---|", "| 1 | 2 |"]
