"""Tests of the boosted-rail stress figures"""
import pytest

from jalcmx import measure, post_stress
from jalcmx.post_pump import transistors

CELLS = """
.subckt jalcmx_pump CLK VPP VDD VSS
XMP1 top CLK VPP VPP sg13_lv_pmos w=1u l=0.13u
XMN1 top CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt shifter IN OUT VPP VDD VSS
XMLA a IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMPA a OUT VPP VPP sg13_lv_pmos w=0.3u l=0.13u
XMPO OUT a VPP VPP sg13_lv_pmos w=1u l=0.13u
XMPD OUT a VDD VPP sg13_lv_pmos w=1u l=0.13u
.ends
.subckt core MGB Y YB VDD VSS
XSW Y MGB YB VSS sg13_lv_nmos w=10u l=0.13u
XINV q Y VDD VDD sg13_lv_pmos w=1u l=0.13u
XBUF r q VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt jalcmx CLK IN VDD VSS
Xpump CLK VPP VDD VSS jalcmx_pump
Xdrv IN MGB VPP VDD VSS shifter
Xcore MGB Y YB VDD VSS core
.ends
"""
DECK = "Xdut CLK IN VDD 0 jalcmx\n"


def chosen():
    return {name for name, *_ in post_stress.boosted_devices(transistors([DECK, CELLS]))}


def test_pump_shifter_and_switch_are_taken():
    names = chosen()
    assert {"xdut.xpump.xmp1", "xdut.xpump.xmn1"} <= names
    assert {"xdut.xdrv.xmla", "xdut.xdrv.xmpa", "xdut.xdrv.xmpo"} <= names
    assert "xdut.xcore.xsw" in names


def test_supply_of_a_boosted_well_does_not_take_in_the_rest():
    names = chosen()
    assert "xdut.xcore.xinv" not in names
    assert "xdut.xcore.xbuf" not in names


def test_missing_pump_fails():
    cells = CELLS.replace("Xpump CLK VPP VDD VSS jalcmx_pump\n", "")
    with pytest.raises(measure.MeasureError):
        post_stress.boosted_devices(transistors([DECK, cells]))


def test_missing_boosted_gate_fails():
    cells = CELLS.replace("Xdrv IN MGB", "Xdrv IN MGX").replace("Xcore MGB", "Xcore MGX")
    with pytest.raises(measure.MeasureError):
        post_stress.boosted_devices(transistors([DECK, cells]))


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    assert post_stress.main(["--folder", str(tmp_path)]) == 1
