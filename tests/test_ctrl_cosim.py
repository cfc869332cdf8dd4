"""Control logic model timing tests"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ctrl_cosim  # noqa: E402

LIBERTY = Path(__file__).parent / "cases" / "ctrl_cosim" / "cells.lib"


def test_arc_interpolates_both_indices():
    print("Liberty lookup between grid points")
    cell = ctrl_cosim.Cell(LIBERTY.read_text(), "inv")
    delay, slew = cell.arc("Y", "A", "rise", 0.2, 0.02)
    assert delay == pytest.approx(0.25)
    assert slew == pytest.approx(0.09)
    delay, slew = cell.arc("Y", "A", "fall", 0.1, 0.03)
    assert delay == pytest.approx(0.15)
    assert slew == pytest.approx(0.09)


def test_pin_capacitance_and_swing():
    text = LIBERTY.read_text()
    assert ctrl_cosim.Cell(text, "inv").capacitance("A") == pytest.approx(0.002)
    assert ctrl_cosim.swing(text) == pytest.approx(0.6)


def test_ramp_puts_its_midpoint_at_the_delay():
    edges = ctrl_cosim.ramps({"rise": (0.5, 0.06), "fall": (0.4, 0.12)}, 0.6)
    assert edges["rise"] == pytest.approx((0.45, 0.1))
    assert edges["fall"] == pytest.approx((0.3, 0.2))


def test_missing_arc_and_garbled_table_fail():
    text = LIBERTY.read_text()
    with pytest.raises(ctrl_cosim.LibertyError):
        ctrl_cosim.Cell(text, "inv").arc("Y", "B", "rise", 0.2, 0.02)
    with pytest.raises(ctrl_cosim.LibertyError):
        ctrl_cosim.Cell(text, "nand")
    garbled = text.replace('"0.30, 0.40"', '"0.30"')
    with pytest.raises(ctrl_cosim.LibertyError):
        ctrl_cosim.Cell(garbled, "inv").arc("Y", "A", "rise", 0.2, 0.02)
