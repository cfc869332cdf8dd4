"""Miller sweep tests"""
import importlib.util
from pathlib import Path

import pytest

from jalcmx.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "miller_sweep"
GROUPS = {"common": ["XRZ0P"], "branch": ["XRZAP", "XRZBP"], "switch": ["XMSBP"]}


@pytest.fixture
def script(monkeypatch):
    path = Path(__file__).parent.parent / "scripts" / "miller_sweep.py"
    spec = importlib.util.spec_from_file_location("miller_sweep", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "GROUPS", GROUPS)
    return module


@pytest.fixture
def devices(script):
    return script.schematic_devices((CASES / "ota.spice").read_text(), (CASES / "core.spice").read_text())


@pytest.fixture
def extracted():
    return (CASES / "extracted.spice").read_text()


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_schematic_devices_take_the_extracted_net_names(devices):
    print("miller_sweep: nets of the cut schematic as the extraction names them")
    switch = devices["switch"][0]
    assert (switch.ends, switch.gate, switch.size) == ({"xota_yp", "xota_ybp"}, "MGB", pytest.approx(10e-6))
    assert devices["common"][0].ends == {"AP", "xota_yp"}


def test_known_scaling(script, devices, extracted):
    print("miller_sweep: common resistor halved and switch doubled on the cut netlist")
    text, changes = script.rewrite(extracted, devices, {"common": 0.5, "switch": 2.0})
    assert instance(text, "X0")[5:] == ["l=0.31u", "w=1u"]
    assert instance(text, "X3")[6:11] == ["ad=3.4p", "pd=21.36u", "as=1.9p", "ps=10.76u", "w=10u"]
    assert instance(text, "X4")[6:11] == ["ad=1.9p", "pd=10.76u", "as=3.4p", "ps=21.36u", "w=10u"]
    for name in ("X1", "X2", "X5", "X6", "Cw0"):
        assert instance(text, name) == instance(extracted, name)
    assert changes == ["XRZ0P: 1 instances, l 0.62 um to 0.31 um", "XMSBP: 2 instances, w 10 um to 20 um"]


def test_branch_scaling_leaves_the_common_resistor(script, devices, extracted):
    print("miller_sweep: branch resistors at 1.5 times")
    text, _ = script.rewrite(extracted, devices, {"branch": 1.5})
    assert [instance(text, name)[5] for name in ("X0", "X1", "X2")] == ["l=0.62u", "l=14.43u", "l=14.085u"]


def test_device_not_found_fails(script, devices, extracted):
    print("miller_sweep: a branch resistor on another net")
    with pytest.raises(MeasureError, match="XRZBP: no rppd"):
        script.rewrite(extracted.replace("X2 xota_ybp ZBP", "X2 xota_ybp ZCP"), devices, {"branch": 0.6})


def test_missing_finger_fails(script, devices, extracted):
    print("miller_sweep: a switch with one of its two fingers left out")
    text = "\n".join(line for line in extracted.splitlines() if not line.startswith("X4 "))
    with pytest.raises(MeasureError, match="against 10 um in the schematic"):
        script.rewrite(text, devices, {"switch": 2.0})


def test_device_missing_from_the_schematic_fails(script, monkeypatch):
    monkeypatch.setattr(script, "GROUPS", {"switch": ["XMSCP"]})
    with pytest.raises(MeasureError, match="XMSCP is not in the amplifier's schematic"):
        script.schematic_devices((CASES / "ota.spice").read_text(), (CASES / "core.spice").read_text())
