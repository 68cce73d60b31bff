import pytest

from borlap.analysis.cap_ratio import CapRatioError, read_subckt
from borlap.analysis.switch_ron import ModelError, logical_lines


def test_continuations_joined_and_comments_dropped():
    text = "* title\n.subckt top a b\n+ c ; trailing\nc1 a b 1p $ inline\n; whole line\n.ends\n"
    assert [line.split() for line in logical_lines(text)] == [[".subckt", "top", "a", "b", "c"], ["c1", "a", "b", "1p"], [".ends"]]


def test_dollar_inside_a_name_is_kept():
    assert logical_lines("c1 net$1 b 1p\n") == ["c1 net$1 b 1p"]


def test_continuation_with_nothing_before_fails():
    with pytest.raises(ModelError, match="continuation"):
        logical_lines("+ c 1p\n", "deck.spice")


def test_netlist_reader_reports_the_same_fault_as_its_own(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text("+ c 1p\n.subckt top a\n.ends\n")
    with pytest.raises(CapRatioError, match="continuation"):
        read_subckt(netlist)
