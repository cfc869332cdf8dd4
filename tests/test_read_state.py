"""Starting-state reader tests"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import read_state  # noqa: E402

DECK = """deck
.param corner_cold=0 t1={12*half}
.if (vdd > 1.23)
.ic v(OUTP)=0.1000 v(Xdut.VCTRL)=0.2000
.elseif (vdd > 1.17)
.ic v(OUTP)=0.3000 v(Xdut.VCTRL)=0.4000
.elseif (corner_cold == 1)
.ic v(OUTP)=0.5000
+ v(Xdut.VCTRL)=0.6000
.else
.ic v(OUTP)=0.7000 v(Xdut.VCTRL)=0.8000
.endif
.control
set stop_time=1u
.endc
.control
save v(OUTP)
tran 0.1n $stop_time 0 0.5n
wrdata out.txt v(OUTP)
.endc
"""


def test_branch_of_one_corner_is_replaced(tmp_path):
    print("writing slow and cold's branch")
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    read_state.write_branch(deck, "slow_cold", [("OUTP", 0.61234), ("Xdut.VCTRL", 0.3)])
    text = deck.read_text()
    assert ".ic v(OUTP)=0.6123 v(Xdut.VCTRL)=0.3000\n.else" in text
    assert "v(OUTP)=0.7000" in text and "v(OUTP)=0.3000" in text


def test_fast_hot_branch_comes_before_fast(tmp_path):
    print("writing fast's branch where ff at 125 C opens the block")
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.replace(".if (vdd > 1.23)\n", ".if (vdd > 1.23 && corner_hot == 1)\n"
                                 ".ic v(OUTP)=0.9000 v(Xdut.VCTRL)=0.9500\n.elseif (vdd > 1.23)\n"))
    read_state.write_branch(deck, "fast", [("OUTP", 0.15), ("Xdut.VCTRL", 0.25)])
    read_state.write_branch(deck, "fast_hot", [("OUTP", 0.95), ("Xdut.VCTRL", 0.85)])
    text = deck.read_text()
    assert ".elseif (vdd > 1.23)\n.ic v(OUTP)=0.1500 v(Xdut.VCTRL)=0.2500\n" in text
    assert "corner_hot == 1)\n.ic v(OUTP)=0.9500 v(Xdut.VCTRL)=0.8500\n" in text
    with pytest.raises(read_state.StateError):
        read_state.write_branch(tmp_path / "deck.sp", "fast_hot", [("OUTP", 0.6)])
    deck.write_text(DECK)
    with pytest.raises(read_state.StateError):
        read_state.write_branch(deck, "fast_hot", [("OUTP", 0.6), ("Xdut.VCTRL", 0.3)])


def test_other_nodes_are_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    with pytest.raises(read_state.StateError):
        read_state.write_branch(deck, "tt", [("OUTN", 0.6), ("Xdut.VCTRL", 0.3)])


def test_probe_cuts_the_first_transient():
    nodes = read_state.state_nodes(DECK)
    assert nodes == ["OUTP", "Xdut.VCTRL"]
    probe = read_state.probe_deck(DECK, nodes, 549.0)
    assert "tran 0.1n 550.0n 0 0.5n" in probe
    assert "meas tran state1 find v(Xdut.VCTRL) at=549.0n" in probe
    assert "wrdata" not in probe
    with pytest.raises(read_state.StateError):
        read_state.probe_deck(DECK.replace("tran 0.1n", "op ;"), nodes, 549)


def test_parameter_is_set_once():
    assert ".param corner_cold=0 t1=4000n" in read_state.set_parameters(DECK, ["t1=4000n"])
    with pytest.raises(read_state.StateError):
        read_state.set_parameters(DECK, ["cycles=120"])
