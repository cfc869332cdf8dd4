"""Mid-rail switch bench tests"""
import pytest

from jalcmx import measure, post_switch


def operating_point(path, switches, extra=""):
    """Write one wrdata row: switches maps a name to (level, offset, current, capacitance)."""
    names = ["xclk.clk_run_b"]
    values = [2.6e-7]
    for name, (level, offset, current, capacitance) in switches.items():
        names += [f"{name}_node", f"{name}_dv", f"{name}_i", f"{name}_c"]
        values += [level, offset, current, capacitance]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.9e}" for value in values) + "\n" + extra)
    return path


def full_set(**changes):
    switches = {name: (0.6, 0.01, 1e-5, 1e-12) for name in post_switch.SWITCHES}
    switches.update(changes)
    return switches


def read(path, names):
    columns = [f"{name}_{kind}" for name in names for kind in ("node", "dv", "i", "c")]
    return measure.read_wrdata(path, columns)


# known answers

def test_resistance_and_rc_of_one_switch(tmp_path):
    print("switch: 10 mV over 10 uA into 1 pF")
    path = operating_point(tmp_path / "op.txt", {"msb": (0.575, 0.01, 1e-5, 1e-12)})
    figures = post_switch.switch_figures(read(path, ["msb"]), ["msb"])
    assert figures["msb_node_v"] == pytest.approx(0.575)
    assert figures["msb_ohm"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["msb_rc_ns"] == pytest.approx(1.0, rel=1e-6)


def test_resistance_follows_offset_and_current(tmp_path):
    print("switch: 10 mV over 2 nA into 125 fF")
    path = operating_point(tmp_path / "op.txt", {"ls_nmos": (0.656, 0.01, 2e-9, 125e-15)})
    figures = post_switch.switch_figures(read(path, ["ls_nmos"]), ["ls_nmos"])
    assert figures["ls_nmos_ohm"] == pytest.approx(5e6, rel=1e-6)
    assert figures["ls_nmos_rc_ns"] == pytest.approx(625.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [((1e-5, 1e-12), (1e-6, 1e-12)), ((1e-6, 1e-12), (1e-5, 1e-12))])
def test_worst_rc_in_either_order(tmp_path, first, second):
    print(f"switch: worst of currents {first[0]:g} and {second[0]:g} A")
    switches = {"msb": (0.6, 0.01) + first, "msc": (0.6, 0.01) + second}
    path = operating_point(tmp_path / "op.txt", switches)
    figures = post_switch.switch_figures(read(path, ["msb", "msc"]), ["msb", "msc"])
    assert figures["worst_rc_ns"] == pytest.approx(10.0, rel=1e-6)


# refused inputs

@pytest.mark.parametrize("values, message", [
    ((0.6, 0.01, -1e-5, 1e-12), "against an offset"),
    ((0.6, -0.01, 1e-5, 1e-12), "expected a positive one"),
    ((0.6, 0.01, 0.0, 1e-12), "against an offset"),
    ((0.6, 0.01, 1e-5, 0.0), "capacitance"),
])
def test_refuses_wrong_sign_or_zero(tmp_path, values, message):
    print(f"switch: refuses {values}")
    path = operating_point(tmp_path / "op.txt", {"msb": values})
    with pytest.raises(measure.MeasureError, match=message):
        post_switch.switch_figures(read(path, ["msb"]), ["msb"])


def test_refuses_more_than_one_row(tmp_path):
    print("switch: refuses a second row")
    path = operating_point(tmp_path / "op.txt", {"msb": (0.6, 0.01, 1e-5, 1e-12)},
                           extra="2.6e-7 0.6 0.01 1e-5 1e-12\n")
    with pytest.raises(measure.MeasureError, match="one operating point"):
        post_switch.switch_figures(read(path, ["msb"]), ["msb"])


def test_refuses_output_at_a_rail():
    print("switch: refuses an operating point with the output at 1.1 V")
    with pytest.raises(measure.MeasureError, match="output at 1.100"):
        post_switch.check_output({"cmfb_out_node_v": 1.1})


# whole script

def test_main_prints_every_figure(tmp_path, capsys):
    print("switch: whole script on a full operating point")
    switches = full_set(msc=(0.575, 0.01, 2e-5, 1e-12))
    operating_point(tmp_path / "switch_op.txt", switches)
    assert post_switch.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    lines = dict(line.split(" = ") for line in printed if " = " in line)
    assert len(lines) == 3 * len(post_switch.SWITCHES) + 1
    assert float(lines["msc_ohm"]) == pytest.approx(500.0, rel=1e-5)
    assert float(lines["msb_rc_ns"]) == pytest.approx(1.0, rel=1e-5)
    assert float(lines["worst_rc_ns"]) == pytest.approx(1.0, rel=1e-5)


def test_main_fails_on_missing_file(tmp_path, capsys):
    print("switch: whole script without its file")
    assert post_switch.main(["--folder", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_main_fails_on_missing_switch(tmp_path, capsys):
    print("switch: whole script with one copy left out")
    switches = full_set()
    del switches["cmfb_vbcm"]
    operating_point(tmp_path / "switch_op.txt", switches)
    assert post_switch.main(["--folder", str(tmp_path)]) == 1
    assert "no column cmfb_vbcm_node" in capsys.readouterr().err


def test_main_fails_on_garbled_file(tmp_path, capsys):
    print("switch: whole script on a garbled file")
    path = operating_point(tmp_path / "switch_op.txt", full_set())
    path.write_text(path.read_text().replace("1.000000000e-05", "x", 1))
    assert post_switch.main(["--folder", str(tmp_path)]) == 1
    assert "unparsed" in capsys.readouterr().err
