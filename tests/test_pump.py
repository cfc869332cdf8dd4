"""Charge pump bench tests"""
import numpy as np
import pytest

from jalcmx import measure, post_pump

VDD = 1.2


def write_raw(path, vectors, flags="real"):
    """Write vectors (name: array, time first) as an ngspice binary raw file."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    return path


# raw files

def test_raw_round_trip(tmp_path):
    print("pump: raw file with two vectors")
    time = np.linspace(0, 1e-6, 11)
    path = write_raw(tmp_path / "a.raw", {"time": time, "v(vpp)": 1.5 + time * 1e3})
    data = post_pump.read_raw(path)
    assert data["v(vpp)"][-1] == pytest.approx(1.501)
    assert data["time"][5] == pytest.approx(0.5e-6)


def test_raw_refuses_truncation_and_complex(tmp_path):
    print("pump: truncated and complex raw files")
    time = np.linspace(0, 1e-6, 11)
    path = write_raw(tmp_path / "a.raw", {"time": time, "v(vpp)": time})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(measure.MeasureError, match="data bytes"):
        post_pump.read_raw(path)
    path = write_raw(tmp_path / "b.raw", {"time": time, "v(vpp)": time}, flags="complex")
    with pytest.raises(measure.MeasureError, match="complex"):
        post_pump.read_raw(path)
    with pytest.raises(measure.MeasureError, match="no such file"):
        post_pump.read_raw(tmp_path / "c.raw")


# netlists

DECK = """title
Xdut A B VPP 0 cell
XL1 A VPP 0 driver
.subckt driver IN VP VSS
XMP out IN VP VP sg13_lv_pmos w=1u l=0.13u
XMN out IN VSS VSS sg13_lv_nmos w=1u
+ l=0.13u
.ends driver
"""
CELLS = """.subckt cell IN OUT VPP VSS
XM1 OUT IN mid VSS sg13_lv_nmos w=1u l=0.13u
XM2 mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XR1 OUT VPP VSS rhigh w=0.5e-6 l=10e-6
.ends cell
"""


def test_transistors_are_flattened_with_their_nets():
    print("pump: two levels of hierarchy")
    devices = {d[0]: d[1:] for d in post_pump.transistors([DECK, CELLS])}
    assert set(devices) == {"xdut.xm1", "xdut.xm2", "xl1.xmp", "xl1.xmn"}
    assert devices["xdut.xm1"] == ("n", "b", "a", "xdut.mid", "0")
    assert devices["xl1.xmp"] == ("p", "xl1.out", "a", "vpp", "vpp")
    assert devices["xl1.xmn"] == ("n", "xl1.out", "a", "0", "0")


def test_transistors_refuse_wrong_port_count():
    print("pump: an instance with a net too few")
    with pytest.raises(measure.MeasureError, match="ports"):
        post_pump.transistors(["Xdut A B 0 cell\n", CELLS])


def test_mim_area_of_one_cell():
    print("pump: two MIM capacitors in the cell, one outside it")
    text = CELLS.replace("XR1", "XC1 OUT VSS cap_cmim w=20u l=10u m=1\nXC2 IN VSS cap_cmim w=2u l=3u m=1\nXR1")
    text += ".subckt other A B\nXC3 A B cap_cmim w=50u l=50u m=1\n.ends other\n"
    assert post_pump.mim_area_um2(text, "cell") == pytest.approx(206.0)


def test_mim_area_refuses_a_cell_without_one():
    print("pump: no MIM capacitor in the cell")
    with pytest.raises(measure.MeasureError, match="no cap_cmim"):
        post_pump.mim_area_um2(CELLS, "cell")


# stress

def stress_data(gate_n, gate_p):
    time = np.array([0.0, 1e-9, 2e-9])
    return {"time": time, "v(g1)": np.array(gate_n), "v(g2)": np.array(gate_p),
            "v(dn)": np.full(3, 1.0), "v(dp)": np.full(3, 0.6),
            "v(vpp)": np.full(3, 1.5), "v(top)": np.array([1.2, 1.7, 1.2])}


@pytest.mark.parametrize("gate_n, gate_p, worst, value", [
    ([0.0, 0.0, 0.0], [1.5, 1.5, 0.1], "p1", 1.4),
    ([0.0, 1.6, 0.0], [1.5, 1.5, 1.5], "n1", 1.6),
])
def test_stress_picks_the_worse_device_in_either_order(gate_n, gate_p, worst, value):
    print(f"pump: worst terminal voltage, {worst} at {value} V expected")
    devices = [("n1", "n", "dn", "g1", "0", "0"), ("p1", "p", "dp", "g2", "vpp", "vpp")]
    (across, name), _ = post_pump.stress(stress_data(gate_n, gate_p), devices)
    assert name == worst
    assert across == pytest.approx(value)


def test_junction_bias_has_its_sign():
    print("pump: a PMOS drain 0.2 V above its well, an NMOS source 0.1 V below VSS")
    data = stress_data([0.0, 0.0, 0.0], [1.5, 1.5, 1.5])
    data["v(low)"] = np.array([0.0, -0.1, 0.0])
    _, (forward, name) = post_pump.stress(data, [("p1", "p", "top", "g2", "vpp", "vpp")])
    assert (forward, name) == (pytest.approx(0.2), "p1")
    _, (forward, name) = post_pump.stress(data, [("n1", "n", "vpp", "g1", "low", "0")])
    assert (forward, name) == (pytest.approx(0.1), "n1")
    _, (forward, _) = post_pump.stress(data, [("n2", "n", "vpp", "g1", "top", "0")])
    assert forward < 0


def test_stress_refuses_a_missing_net():
    print("pump: a device on a net the record lacks")
    with pytest.raises(measure.MeasureError, match="no vector v\\(gone\\)"):
        post_pump.stress(stress_data([0, 0, 0], [0, 0, 0]), [("n1", "n", "gone", "g1", "0", "0")])


# start

def test_start_time_of_a_known_ramp():
    print("pump: VPP ramps from 1.2 V to 1.5 V over 1 us")
    time = np.linspace(0, 5e-6, 5001)
    vpp = np.clip(1.2 + 0.3 * (time - 0.5e-6) / 1e-6, 1.2, 1.5)
    # leaves 1.48 V (20 mV under the steady 1.5 V) for the last time at 1.4333 us
    assert post_pump.start_time(time, vpp, 0.5e-6, (3e-6, 5e-6)) == pytest.approx(0.9333e-6, rel=2e-3)


def test_start_time_sees_a_late_excursion():
    print("pump: an overshoot after the ramp sets the start time")
    time = np.linspace(0, 5e-6, 5001)
    vpp = np.where(time < 1e-6, 1.2, 1.5)
    vpp = np.where((time > 2e-6) & (time < 2.1e-6), 1.56, vpp)
    assert post_pump.start_time(time, vpp, 0.5e-6, (3e-6, 5e-6)) == pytest.approx(1.6e-6, abs=2e-9)


def test_releases_must_be_two():
    print("pump: one release of PD")
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError, match="1 releases"):
        post_pump.releases(time, np.where(time < 0.5e-6, VDD, 0.0), VDD / 2)


# decisions

def decision_record(pumps, hold_glitch=None, drop_toggle=None, fb_offsets=None):
    """A 100 ns clock with 0.2 ns edges every 50 ns from 0; pumps lists the decision at each edge."""
    time = np.arange(0, 50e-9 * len(pumps) + 50e-9, 0.1e-9)
    edge_index = np.floor(time / 50e-9 + 1e-9).astype(int)
    ramp = np.clip((time - edge_index * 50e-9) / 0.2e-9, 0, 1)
    clock = np.where(edge_index % 2 == 0, ramp * VDD, (1 - ramp) * VDD)
    pump_r = np.zeros_like(time)
    pump_f = np.zeros_like(time)
    phase = np.zeros_like(time)
    state = 0.0
    fb = np.full_like(time, 0.6)
    for k, pump in enumerate(pumps):
        inside = (time >= k * 50e-9 + 0.5e-9) & (time < (k + 1) * 50e-9)
        wave = pump_r if k % 2 == 0 else pump_f
        if pump:
            wave[inside] = VDD
            if drop_toggle != k:
                state = VDD - state
        if hold_glitch == k:
            wave[(time >= k * 50e-9 + 2e-9) & (time < k * 50e-9 + 3e-9)] = VDD
        phase[time >= k * 50e-9 + 1e-9] = state
        offset = (fb_offsets or {}).get(k, -0.01 if pump else 0.01)
        fb[(time >= k * 50e-9 - 5e-9) & (time < k * 50e-9 + 5e-9)] = 0.6 + offset
    return {"time": time, "v(clk)": clock, "v(xdut.pump_r)": pump_r, "v(xdut.pump_f)": pump_f,
            "v(xdut.phase)": phase, "v(xdut.fb)": fb, "v(vcm)": np.full_like(time, 0.6)}


PATTERN = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1]


def test_decisions_count_clean_edges():
    print("pump: ten edges, every decision clean and settled 0.3 ns after its edge")
    count, failures, latest = post_pump.decisions(decision_record(PATTERN), VDD, [(0, 1e-6)])
    assert count == 10
    assert failures == []
    assert latest == pytest.approx(0.3e-9, abs=0.1e-9)


def test_decisions_catch_a_glitch_a_lost_toggle_and_a_wrong_sign():
    print("pump: a glitch on a hold, a pump without its toggle, a hold with FB 5 mV low")
    record = decision_record(PATTERN, hold_glitch=4, drop_toggle=6, fb_offsets={7: -0.005})
    count, failures, _ = post_pump.decisions(record, VDD, [(0, 1e-6)])
    assert count == 10
    assert len(failures) == 3
    assert any("glitch" in line for line in failures)
    assert any("0 phase changes" in line for line in failures)
    assert any("-5.0 mV" in line for line in failures)


def test_decisions_ignore_a_small_difference():
    print("pump: FB 1 mV low and no pump is not judged")
    record = decision_record(PATTERN, fb_offsets={7: -0.001})
    assert post_pump.decisions(record, VDD, [(0, 1e-6)])[1] == []


def test_decisions_need_an_edge():
    print("pump: windows without an edge")
    with pytest.raises(measure.MeasureError, match="no clock edge"):
        post_pump.decisions(decision_record(PATTERN), VDD, [(2e-6, 3e-6)])


# whole script

def test_main_fails_without_its_files(tmp_path, capsys):
    print("pump: whole script on an empty folder")
    assert post_pump.main(["--folder", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_main_fails_on_a_garbled_raw_file(tmp_path, capsys):
    print("pump: whole script on a raw file without its binary section")
    (tmp_path / "pump.raw").write_text("Title: test\nNo. Variables: 2\n")
    assert post_pump.main(["--folder", str(tmp_path)]) == 1
    assert "no binary section" in capsys.readouterr().err
