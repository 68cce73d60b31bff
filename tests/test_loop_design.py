import pytest

from borlap.model.compare import Figures, compare, model_figures
from borlap.model.loop import Loop

# The plan's figures for the ideal loop at -6 dBFS (its section Modulator): 84 dB, v1 at 0.68 and v2 at
# 0.52 of VDDA differential, here per side at 1.62 V.
PLAN = Figures(sndr_db=84.0, sndr_fit_db=84.0, v1_peak=0.68 * 1.62 / 2, v2_peak=0.52 * 1.62 / 2)
SWING = 0.6  # V per side, the swing the OTA must give at 1.62 V


def test_design_loop_meets_the_plan_within_the_swing():
    found = model_figures(Loop(vdd=1.62, swing=(SWING, SWING)), -6)
    misses = compare(found, PLAN)
    assert misses == [], "; ".join(misses)
    assert found.clipped == (0, 0)


@pytest.mark.parametrize("swing", [0.50, 0.53])
def test_a_swing_too_small_misses_the_plan(swing):
    assert any(miss.startswith("sndr_fit_db") for miss in compare(model_figures(Loop(vdd=1.62, swing=(swing, swing)), -6), PLAN))
