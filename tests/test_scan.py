import tomllib

from borlap import scan
from borlap.primitives.diff_pair import diff_pair


def test_scans_cover_every_length_on_the_grid():
    assert len(scan.SCANS["pair_l"]) == 3 * 371
    lengths = sorted({arguments["l"] for _, arguments in scan.SCANS["pair_l"]})
    assert lengths[0] == 0.15 and lengths[-1] == 2.0 and len(lengths) == 371


def test_written_configuration_lists_what_was_drawn(tmp_path, monkeypatch):
    arguments = {"kind": "pfet", "w": 2.0, "fingers": 4, "pattern": "ABBA", "dummies": 2}
    monkeypatch.setitem(scan.SCANS, "pair_l", [(diff_pair, {**arguments, "l": 1.19}), (diff_pair, {**arguments, "l": 1.36})])
    config = scan.write("pair_l", tmp_path)
    listed = tomllib.loads(config.read_text())["library"]["cells"]
    assert listed == ["diff_pair_pfet_w2p0_l1p19_f4_abba_d2", "diff_pair_pfet_w2p0_l1p36_f4_abba_d2"]
    assert all((tmp_path / "pair_l" / f"{name}.gds").exists() for name in listed)
