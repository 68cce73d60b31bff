from pathlib import Path

import pytest

from borlap.primitives.tgate import tgate
from ngspice_run import bench_deck, figures, run_ngspice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "midrail_ron.sp"
LIMIT_NS = 97.65625 / 10  # T/10 at fs = 10.24 MHz
SLOW_COLD = {"vdd": 1.62, "corner": "ss", "temp": -40}
SHORT, RETURN = "tgate_wn6p0_wp12p0_l0p15_f4", "tgate_wn6p0_wp2p0_l0p15"
GATES = {
    SHORT: {"wn": 6.0, "wp": 12.0, "l": 0.15, "fingers": 4},
    RETURN: {"wn": 6.0, "wp": 2.0, "l": 0.15, "fingers": 1},
    "tgate_wn3p0_wp2p0_l0p15": {"wn": 3.0, "wp": 2.0, "l": 0.15, "fingers": 1},
    "tgate_wn4p0_wp8p0_l0p15_f4": {"wn": 4.0, "wp": 8.0, "l": 0.15, "fingers": 4},
    "tgate_wn2p0_wp4p0_l0p15": {"wn": 2.0, "wp": 4.0, "l": 0.15, "fingers": 1},
}
SLOTS = {"cd2": (SHORT, 0.1e-12), "cs2": (RETURN, 0.2e-12)}


def run(folder, swaps=None, built=None, **corner):
    """The bench with gates swapped in by name, each gate it names built unless built lists others."""
    swaps = swaps or {}
    text = BENCH.read_text()
    for old, new in swaps.items():
        text = text.replace(old, new)
    if built is None:
        built = [swaps.get(SHORT, SHORT), swaps.get(RETURN, RETURN)]
    includes = [f"{tgate(**GATES[name], out=folder).name}.spice" for name in built]
    bench = folder / "bench.sp"
    bench.write_text(text)
    return run_ngspice(folder, bench_deck(bench, includes, **corner), check=False)


def test_rc_is_ron_times_the_capacitor(tmp_path):
    found = figures(run(tmp_path).stdout)
    for slot, (_, capacitance) in SLOTS.items():
        assert found[f"rc_{slot}_ns"] == pytest.approx(found[f"ron_{slot}_ohm"] * capacitance * 1e9, rel=1e-5)


def test_chosen_gates_keep_a_fifth_below_the_limit_at_slow_cold(tmp_path):
    found = figures(run(tmp_path, **SLOW_COLD).stdout)
    for slot in SLOTS:
        assert 0 < found[f"rc_{slot}_ns"] <= 0.8 * LIMIT_NS, f"rc_{slot}_ns = {found[f'rc_{slot}_ns']}"


@pytest.mark.parametrize("slot, narrower", [("cd2", "tgate_wn4p0_wp8p0_l0p15_f4"), ("cs2", "tgate_wn3p0_wp2p0_l0p15")])
def test_narrower_gate_reads_more(tmp_path, slot, narrower):
    (tmp_path / "chosen").mkdir()
    (tmp_path / "narrower").mkdir()
    chosen = figures(run(tmp_path / "chosen", **SLOW_COLD).stdout)
    swapped = figures(run(tmp_path / "narrower", {SLOTS[slot][0]: narrower}, **SLOW_COLD).stdout)
    assert swapped[f"ron_{slot}_ohm"] > 1.2 * chosen[f"ron_{slot}_ohm"]


# The plan's 2/0.15 + 4/0.15 um gate is 9% over T/10 on Cd2 and twice over on Cs2
@pytest.mark.parametrize("slot", SLOTS)
def test_gate_past_the_limit_reads_above_it(tmp_path, slot):
    found = figures(run(tmp_path, {SLOTS[slot][0]: "tgate_wn2p0_wp4p0_l0p15"}, **SLOW_COLD).stdout)
    assert found[f"rc_{slot}_ns"] > LIMIT_NS


def test_missing_cell_fails_with_no_figure(tmp_path):
    done = run(tmp_path, built=[SHORT])
    assert done.returncode != 0
    assert "unknown subckt" in done.stdout + done.stderr
    assert not figures(done.stdout)
