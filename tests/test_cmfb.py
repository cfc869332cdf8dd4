"""CMFB comparison tests"""
import re
from pathlib import Path

import numpy as np
import pytest

from jalcmx import cmfb, measure, netlist

CASES = Path(__file__).parent / "cases"
PERIOD = 100e-9


def clock(time):
    """10 MHz clock, high from 50 ns in each period, with 0.2 ns edges."""
    phase = np.mod(time, PERIOD)
    wave = np.clip((phase - 50e-9) / 0.2e-9, 0, 1) - np.clip((phase - 100e-9 + 0.2e-9) / 0.2e-9, 0, 1)
    return 1.2 * np.clip(wave, 0, 1)


def function_record(zero_ripples, full_ripples, spike=0.0):
    """Outputs with a sine of the given peak-to-peak common mode in each cycle, zero input first, then full scale.

    Cycle k runs from the falling edge at k x 100 ns, and the differential output is a large
    square wave that a sound common mode never shows. A spike may follow every clock edge for 1 ns."""
    ripples = list(zero_ripples) + list(full_ripples)
    time = np.arange(0, (len(ripples) + 1.5) * PERIOD, 0.05e-9)
    step = len(zero_ripples) * PERIOD
    cycle = np.floor((time - 0.1e-9) / PERIOD).astype(int)
    amplitude = np.array([0.0] + ripples + [0.0])[np.clip(cycle + 1, 0, len(ripples) + 1)] / 2
    common = 0.6 + amplitude * np.sin(2 * np.pi * (time - 0.1e-9) / PERIOD)
    after_edge = np.mod(time - 0.1e-9, PERIOD / 2) < 1e-9
    common = common + np.where(after_edge, spike, 0.0)
    sign = np.where(np.mod(cycle, 2) == 0, 1.0, -1.0)
    level = np.where(time > step, 0.125 * np.clip((time - step) / 1e-9, 0, 1), 0.0) * sign
    differential = 4 * level
    return {
        "time": time, "v(clk)": clock(time),
        "v(inp)": 0.6 + level, "v(inn)": 0.6 - level,
        "v(outp)": common + differential / 2, "v(outn)": common - differential / 2,
    }


def startup_record(factor, first_error=0.2, cycles=40, sample_step=0.0):
    """Outputs whose common-mode error shrinks by factor at each falling edge after enable at 300 ns.

    The common mode is sample_step higher while the clock is low."""
    time = np.arange(0, cycles * PERIOD, 0.1e-9)
    edges = np.floor((time - 300.1e-9) / PERIOD)
    error = np.where(time < 300.1e-9, -0.6, -first_error * factor ** np.clip(edges, 0, None))
    enable = 1.2 * np.clip((time - 299.3e-9) / 0.2e-9, 0, 1)
    error = error + np.where(clock(time) < 0.6, sample_step, 0.0)
    return {"time": time, "v(clk)": clock(time), "v(en)": enable,
            "v(outp)": 0.6 + error + 0.2, "v(outn)": 0.6 + error - 0.2}


def write_record(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


# common-mode ripple

def test_ripple_reads_the_last_zero_cycle_and_the_worst_full_cycle():
    print("cmfb: ripple of a known sine common mode")
    figures = cmfb.ripple_figures(function_record([4e-3, 4e-3, 2e-3], [3e-3, 10e-3, 5e-3]))
    assert figures["cm_ripple_zero_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["cm_ripple_full_mv"] == pytest.approx(10.0, rel=0.01)


@pytest.mark.parametrize("full", [[10e-3, 6e-3], [6e-3, 10e-3]])
def test_ripple_picks_the_worst_full_cycle_in_either_order(full):
    figures = cmfb.ripple_figures(function_record([2e-3, 2e-3], full))
    assert figures["cm_ripple_full_mv"] == pytest.approx(10.0, rel=0.01)


def test_settled_ripple_leaves_out_the_edge_spikes():
    figures = cmfb.ripple_figures(function_record([2e-3, 2e-3], [4e-3, 4e-3], spike=0.05))
    assert figures["cm_ripple_zero_mv"] == pytest.approx(51.0, rel=0.01)
    assert figures["cm_ripple_zero_settled_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["cm_ripple_full_settled_mv"] == pytest.approx(4.0, rel=0.01)


def test_ripple_ignores_the_differential_output():
    data = function_record([2e-3, 2e-3], [4e-3, 4e-3])
    data["v(outp)"], data["v(outn)"] = data["v(outp)"] + 0.05 * data["v(clk)"], data["v(outn)"] - 0.05 * data["v(clk)"]
    assert cmfb.ripple_figures(data)["cm_ripple_zero_mv"] == pytest.approx(2.0, rel=0.01)


def test_ripple_needs_both_kinds_of_cycle():
    quiet = function_record([2e-3, 2e-3], [2e-3, 2e-3])
    quiet["v(inp)"] = quiet["v(inn)"]
    with pytest.raises(measure.MeasureError, match="full scale"):
        cmfb.ripple_figures(quiet)
    with pytest.raises(measure.MeasureError, match="zero input"):
        cmfb.ripple_figures(function_record([], [2e-3, 2e-3]))


# convergence

@pytest.mark.parametrize("factor", [0.7, 0.35])
def test_convergence_reads_the_factor_per_cycle(factor):
    print(f"cmfb: convergence of a known factor {factor}")
    figures = cmfb.convergence_figures(startup_record(factor))
    assert figures["cm_convergence_per_cycle"] == pytest.approx(factor, rel=0.01)


def test_convergence_reads_both_phase_ends():
    figures = cmfb.convergence_figures(startup_record(0.5, sample_step=3e-3))
    assert figures["cm_amplify_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["cm_sample_mv"] == pytest.approx(3.0, abs=1e-3)


def test_convergence_takes_magnitudes_of_a_ringing_error():
    errors = 0.05 * (-0.6) ** np.arange(20)
    assert cmfb.convergence_factor(errors) == pytest.approx(0.6, rel=1e-6)


def test_convergence_refuses_an_error_that_stays_large():
    with pytest.raises(measure.MeasureError, match="never falls"):
        cmfb.convergence_factor(np.full(20, 0.05))


def test_convergence_refuses_a_common_mode_still_moving():
    with pytest.raises(measure.MeasureError, match="still moves"):
        cmfb.convergence_figures(startup_record(0.97, cycles=30))


# capacitor area from the netlist

def test_area_and_switches_of_a_known_subcircuit():
    print("cmfb: area of a known netlist")
    text = (CASES / "cmfb_pair.spice").read_text()
    assert cmfb.capacitor_area_um2(text, "known_cmfb") == pytest.approx(291.0)
    assert cmfb.switch_figures(text, "known_cmfb") == pytest.approx({"switches": 4, "switch_width_um": 3.0})


@pytest.mark.parametrize("name, message", [
    ("garbled_cmfb", "unparsed number"),
    ("short_cmfb", "lacks w or l"),
    ("nokit_cmfb", "no subcircuit"),
])
def test_area_refuses_a_garbled_netlist(name, message):
    text = (CASES / "cmfb_pair.spice").read_text()
    with pytest.raises(measure.MeasureError, match=message):
        cmfb.capacitor_area_um2(text, name)


def test_spice_numbers():
    assert netlist.spice_number("7.23u") == pytest.approx(7.23e-6)
    assert netlist.spice_number("2meg") == pytest.approx(2e6)
    assert netlist.spice_number("1e-15") == pytest.approx(1e-15)


# command line

def test_command_prints_figures(tmp_path, capsys):
    path = write_record(tmp_path / "function.txt", function_record([2e-3, 2e-3], [4e-3, 6e-3]))
    assert cmfb.main(["--function", str(path), "--netlist", str(CASES / "cmfb_pair.spice"), "--cell", "known_cmfb"]) == 0
    out = capsys.readouterr().out
    assert "cm_ripple_full_mv = 6" in out
    assert "capacitor_area_um2 = 291" in out


@pytest.mark.parametrize("option, text", [
    ("--function", None),
    ("--function", "time v(clk)\n0 0\n1e-9 1.2\n"),
    ("--startup", "time v(clk) v(en) v(outp) v(outn)\n0 0 0 x 0\n"),
    ("--netlist", None),
])
def test_command_fails_on_missing_or_garbled_input(tmp_path, option, text):
    path = tmp_path / "input.txt"
    if text is not None:
        path.write_text(text)
    assert cmfb.main([option, str(path)]) == 1


# comparison table

def comparison_script():
    import importlib.util
    path = Path(__file__).parent.parent / "scripts" / "cmfb_comparison.py"
    spec = importlib.util.spec_from_file_location("cmfb_comparison", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_table_reads_printed_figures_and_marks_missing_ones(tmp_path):
    print("cmfb: comparison table from printed figures")
    script = comparison_script()
    (tmp_path / "post.log").write_text("error_pct = 0.0013\nsettling_time_ns = 29.4\n")
    found, other = script.printed(tmp_path)
    assert found == {"error_pct": 0.0013, "settling_time_ns": 29.4} and other == []
    figures = {"dual": {"settle.error_pct": 0.0013}, "single": {"settle.error_pct": 0.0016}}
    rows = {re.split(r"\s{2,}", line)[0]: re.split(r"\s{2,}", line)[1:] for line in script.table(figures).splitlines()}
    assert rows["Differential settling error 40 ns into amplify"] == ["0.0013", "0.0016", "% of final"]
    assert rows["Settling time to 0.1%"] == ["none", "none", "ns"]


def test_table_keeps_the_message_of_a_refused_bench(tmp_path):
    script = comparison_script()
    (tmp_path / "post.log").write_text("function: common mode still moves 0.3 mV per cycle\n")
    found, other = script.printed(tmp_path)
    assert found == {} and "still moves" in other[0]
    with pytest.raises(measure.MeasureError, match="no such file"):
        script.printed(tmp_path / "none")


def test_run_folder_keeps_slow_and_slow_cold_apart(tmp_path):
    print("cmfb: run folders of two corners that share a prefix")
    script = comparison_script()
    for folder in ("dual_settle/spec/settle/slow", "dual_settle/spec/settle/slow_cold",
                   "dual_startup/spec/startup/slow_start_high_0.0", "dual_startup/spec/startup/slow_cold_start_high_0.0"):
        (tmp_path / folder).mkdir(parents=True)
    assert script.run_folder(tmp_path, "dual", "settle", "slow").name == "slow"
    assert script.run_folder(tmp_path, "dual", "startup", "slow").name == "slow_start_high_0.0"
    assert script.run_folder(tmp_path, "dual", "startup", "slow_cold").name == "slow_cold_start_high_0.0"
    with pytest.raises(measure.MeasureError, match="0 run folders of settle at tt"):
        script.run_folder(tmp_path, "dual", "settle", "tt")
