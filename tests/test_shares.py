"""Tests of the common-mode variance shares"""
import math

import pytest

from jalcmx import shares
from jalcmx.measure import MeasureError

NETLIST = """.subckt jalcmx_ota A B
XMS1 FP VBN VSS VSS sg13_lv_nmos w=16u l=4u ng=2 m=1 as=1p ad=1p ps=1u pd=1u
XMC1 DC VCTRL TAILC TAILC sg13_lv_pmos w=4u l=1u ng=1 m=1
XCC A B cap_cmim w=5u l=5u m=1
.ends
"""


def test_devices_reads_mos_sizes_only():
    found = shares.devices(NETLIST, "xota")
    assert found == {"xota.MS1": ("sg13_lv_nmos", 16.0, 4.0), "xota.MC1": ("sg13_lv_pmos", 4.0, 1.0)}


def test_devices_refuses_a_missing_length():
    with pytest.raises(MeasureError):
        shares.devices("XMS1 FP VBN VSS VSS sg13_lv_nmos w=16u ng=2\n", "xota")


def test_sensitivities_per_volt_with_sign():
    log = "nominal 0.002\nshifted xota.MS1 0.0044\nshifted xota.MC1 0.001\n"
    nominal, slopes = shares.sensitivities(log, 1e-3)
    assert nominal == 0.002
    assert slopes["xota.MS1"] == pytest.approx(2.4)
    assert slopes["xota.MC1"] == pytest.approx(-1.0)


@pytest.mark.parametrize("log", ["shifted xota.MS1 0.004\n", "nominal 0.002\n", "nominal 0.002\nshifted xota.MS1\n",
                                 "nominal 0.002\nshifted xota.MS1 nan\n"])
def test_sensitivities_refuse_garbled_logs(log):
    with pytest.raises((MeasureError, ValueError)):
        shares.sensitivities(log, 1e-3)


def test_shares_from_pelgrom_sigma():
    sizes = shares.devices(NETLIST, "xota")
    # sigma of MS1 is 3.9 / 8 mV and of MC1 2.2 / 2 mV
    rows, total = shares.shares({"xota.MS1": 2.0, "xota.MC1": -1.0}, sizes)
    table = {group: (sigma, share) for group, sigma, share in rows}
    assert table["fold sinks"][0] == pytest.approx(0.975)
    assert table["control pair"][0] == pytest.approx(1.1)
    assert total == pytest.approx(math.hypot(0.975, 1.1))
    assert table["control pair"][1] == pytest.approx(100 * 1.1**2 / (0.975**2 + 1.1**2))
    assert [row[0] for row in rows][:2] == ["control pair", "fold sinks"]


def test_shares_order_does_not_depend_on_input_order():
    sizes = shares.devices(NETLIST, "xota")
    first, _ = shares.shares({"xota.MS1": 4.0, "xota.MC1": -1.0}, sizes)
    second, _ = shares.shares({"xota.MC1": -1.0, "xota.MS1": 4.0}, sizes)
    assert first == second and first[0][0] == "fold sinks"


def test_shares_refuse_a_device_without_size_or_group():
    sizes = shares.devices(NETLIST, "xota")
    with pytest.raises(MeasureError):
        shares.shares({"xota.MX9": 1.0}, sizes)
    with pytest.raises(MeasureError):
        shares.shares({"xota.MQ": 1.0}, {**sizes, "xota.MQ": ("sg13_lv_nmos", 1.0, 1.0)})
