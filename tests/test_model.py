"""Model fit and model bench tests"""
import math
import shutil

import numpy as np
import pytest

from jalcmx import measure, model_bench, model_fit

NS = 1e-9


def step_record(params, start=-0.5, target=0.5, stop=200 * NS):
    t = np.arange(0.0, stop, 0.1 * NS)
    return t, model_fit.step_response(t, start, target, params)


# step fits

def test_first_order_step_is_fitted_with_one_pole():
    known = {"delay": 1.0 * NS, "slew_rate": 80e6, "linear_range": 0.2, "tau1": 3.0 * NS}
    t, v = step_record(known)
    fitted = model_fit.fit_step(t, v, v[0], v[-1])
    assert fitted["poles"] == "one"
    assert fitted["slew_rate"] == pytest.approx(80e6, rel=0.01)
    assert fitted["linear_range"] == pytest.approx(0.2, rel=0.01)
    assert fitted["tau1"] == pytest.approx(3.0 * NS, rel=0.01)
    assert fitted["delay"] == pytest.approx(1.0 * NS, abs=0.05 * NS)


def test_falling_step_keeps_its_sign():
    known = {"delay": 1.0 * NS, "slew_rate": 80e6, "linear_range": 0.2, "tau1": 3.0 * NS}
    t, v = step_record(known, start=0.5, target=-0.5)
    assert v[60] == pytest.approx(0.5 - 80e6 * 5 * NS)
    fitted = model_fit.fit_step(t, v, v[0], v[-1])
    assert fitted["slew_rate"] == pytest.approx(80e6, rel=0.01)


def test_ringing_step_is_fitted_with_a_complex_pair():
    known = {"delay": 1.5 * NS, "slew_rate": 60e6, "linear_range": 0.2, "tau1": 4.0 * NS,
             "ring_freq": 35e6, "ring_sine": 0.0}
    t, v = step_record(known)
    fitted = model_fit.fit_step(t, v, v[0], v[-1])
    assert fitted["poles"] == "ring"
    assert fitted["one_pole_residual_v"] > model_fit.ONE_POLE_TOLERANCE
    assert fitted["ring_freq"] == pytest.approx(35e6, rel=0.02)
    assert fitted["tau1"] == pytest.approx(4.0 * NS, rel=0.02)
    assert fitted["settling_residual_v"] < 1e-5


def test_two_real_poles_with_a_zero_are_fitted():
    known = {"delay": 1.0 * NS, "slew_rate": 70e6, "linear_range": 0.25, "tau1": 8.0 * NS,
             "tau2": 2.0 * NS, "weight1": 0.3}
    t, v = step_record(known)
    fitted = model_fit.fit_step(t, v, v[0], v[-1])
    assert fitted["poles"] in ("two", "ring")
    assert fitted["settling_residual_v"] < 0.1 * model_fit.ONE_POLE_TOLERANCE
    late = t > 30 * NS
    assert np.max(np.abs(model_fit.step_response(t[late], v[0], v[-1], fitted) - v[late])) < 2e-5


@pytest.mark.parametrize("damage", ["nan", "short", "flat"])
def test_step_fit_refuses_bad_records(damage):
    known = {"delay": 1.0 * NS, "slew_rate": 80e6, "linear_range": 0.2, "tau1": 3.0 * NS}
    t, v = step_record(known)
    if damage == "nan":
        v[500] = np.nan
    elif damage == "short":
        t, v = t[:10], v[:10]
    else:
        v = np.full_like(v, 0.5)
    with pytest.raises(measure.MeasureError):
        model_fit.fit_step(t, v, v[0], 0.5 if damage == "flat" else v[-1])


# transfer and spectrum

def cubic_sfdr_db(amplitude, k3):
    """SFDR of u + k3 u^3 for u = amplitude cos: fundamental a + 3/4 k3 a^3 over the third harmonic k3 a^3 / 4."""
    return 20 * math.log10((amplitude + 0.75 * k3 * amplitude**3) / (0.25 * abs(k3) * amplitude**3))


def test_cubic_nonlinearity_gives_its_closed_form_sfdr():
    points, signal_bin, k3 = 1024, 211, -2e-3
    u = 0.5 * np.sin(2 * np.pi * signal_bin * np.arange(points) / points + 0.3)
    assert model_fit.sfdr_db(u + k3 * u**3, signal_bin) == pytest.approx(cubic_sfdr_db(0.5, k3), abs=0.01)
    assert cubic_sfdr_db(0.5, k3) == pytest.approx(78.06, abs=0.01)


@pytest.mark.parametrize("second, third", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_sfdr_takes_the_largest_spur_in_either_order(second, third):
    points, signal_bin = 1024, 211
    phase = 2 * np.pi * signal_bin * np.arange(points) / points
    samples = 0.5 * np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase)
    assert model_fit.sfdr_db(samples, signal_bin) == pytest.approx(20 * math.log10(0.5 / max(second, third)), abs=0.01)


def test_sfdr_refuses_a_signal_in_another_bin():
    samples = np.sin(2 * np.pi * 100 * np.arange(1024) / 1024)
    with pytest.raises(measure.MeasureError, match="largest bin"):
        model_fit.sfdr_db(samples, 211)


def test_transfer_fit_recovers_loop_gain_and_cubic():
    ideal = np.linspace(-0.5, 0.5, 11)
    linear = ideal / (1 + 1 / 2000.0)
    output = 1e-3 + linear + 0.01 * linear**2 - 0.02 * linear**3
    fitted = model_fit.fit_transfer(ideal, output, 2.0)
    assert fitted["loop_gain"] == pytest.approx(2000.0, rel=1e-6)
    assert fitted["k2"] == pytest.approx(0.01, rel=1e-6)
    assert fitted["k3"] == pytest.approx(-0.02, rel=1e-6)
    assert fitted["offset"] == pytest.approx(1e-3, rel=1e-6)


def test_transfer_fit_refuses_a_gain_above_the_drawn_one():
    ideal = np.linspace(-0.5, 0.5, 11)
    with pytest.raises(measure.MeasureError, match="finite loop gain"):
        model_fit.fit_transfer(ideal, 1.01 * ideal, 2.0)


def test_hold_fit_recovers_gain_and_feedthrough():
    ended = np.array([0.5, 0.4, 0.3, -0.1, -0.5, 0.2])
    ideal = np.array([0.4, 0.3, -0.2, 0.1, 0.5, -0.4])
    fitted = model_fit.fit_hold(ended, ideal, 1.09 * ended - 0.05 * ideal + 2e-4)
    assert fitted["hold_gain"] == pytest.approx(1.09)
    assert fitted["hold_feed"] == pytest.approx(-0.05)
    assert fitted["hold_offset"] == pytest.approx(2e-4)


# common mode

def cm_cycles(alpha, injection, leakage, half_period, first, cycles):
    values = [first]
    for _ in range(cycles - 1):
        e = values[-1]
        for _ in range(2):
            e = injection + alpha * (e - injection) + leakage * half_period
        values.append(e)
    return np.array(values)


def test_cm_recursion_gives_ratio_and_injection():
    alpha, injection, leakage = 0.83, 1.5e-3, -2e3
    errors = cm_cycles(alpha, injection, leakage, 50 * NS, 0.06, 9)
    fitted = model_fit.fit_cm_recursion(errors, 50 * NS, leakage)
    assert fitted["cr_over_cc"] == pytest.approx(1 / alpha - 1, rel=1e-6)
    assert fitted["injection"] == pytest.approx(injection, rel=1e-6)
    assert fitted["steady"] == pytest.approx(injection + leakage * 50 * NS / (1 - alpha), rel=1e-6)


def test_cm_recursion_refuses_growth():
    with pytest.raises(measure.MeasureError, match="not a decay"):
        model_fit.fit_cm_recursion(0.01 * 1.2 ** np.arange(6), 50 * NS, 0.0)


def test_leakage_is_the_slope_under_a_decaying_tail():
    t = np.linspace(0, 400 * NS, 400)
    assert model_fit.fit_leakage(t, 0.6 - 3e3 * t + 2e-3 * np.exp(-t / (60 * NS))) == pytest.approx(-3e3, rel=1e-3)


# capacitors from the netlist

def test_capacitor_ratio_is_read_from_the_core():
    text = """.subckt other TP BSP
X1 TP BSP cap_cmim w=20u l=20u
.ends
.subckt jalcmx_core TP TN BSP BSN BFP BFN
X1 TP BSP cap_cmim l=9u w=9u
X2 BSN TN cap_cmim l=9u w=9u
X3 TP BFP cap_cmim l=9u w=4.5u
X4 TN BFN cap_cmim l=9u w=4.5u
.ends
"""
    assert model_fit.read_capacitor_ratio(text) == pytest.approx(2.0)


def test_capacitor_ratio_refuses_a_netlist_without_the_array():
    with pytest.raises(measure.MeasureError, match="no sampling or feedback"):
        model_fit.read_capacitor_ratio(".subckt jalcmx_core A B\nR1 A B 1k\n.ends\n")


# records and the bench's entry

def test_model_records_refuse_an_unparsed_line():
    with pytest.raises(measure.MeasureError, match="unparsed"):
        model_bench.read_model_records("sine 0.1\nsine x\n")


def test_model_records_refuse_a_short_record():
    text = "sine 0.1\n" * 10 + "step 350.0 -0.5\n" * 200 + "startup 0 0.6 0.6\nstartup 1 0.6 0.6\n"
    with pytest.raises(measure.MeasureError, match="incomplete"):
        model_bench.read_model_records(text)


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1


def test_bench_fails_on_garbled_simulator_output(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt jalcmx_core TP BSP BFP\nX1 TP BSP cap_cmim w=9u l=9u\nX2 TP BFP cap_cmim w=9u l=9u\n.ends\n")
    (tmp_path / "model_stage.txt").write_text("time v(clk) v(outp) v(outn)\n0 0 0.6 garbled\n")
    (tmp_path / "model_cm.txt").write_text("time v(clk) v(run) v(outp) v(outn)\n0 0 1.2 0.6 0.6\n")
    code = model_bench.main(["--folder", str(tmp_path), "--header", "h", "--netlist", str(netlist), "--vdd", "1.2", "--reuse"])
    assert code == 1
    assert "unparsed" in capsys.readouterr().err


def test_bench_fails_on_missing_simulator_output(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt jalcmx_core TP BSP BFP\nX1 TP BSP cap_cmim w=9u l=9u\nX2 TP BFP cap_cmim w=9u l=9u\n.ends\n")
    code = model_bench.main(["--folder", str(tmp_path), "--header", "h", "--netlist", str(netlist), "--vdd", "1.2", "--reuse"])
    assert code == 1
    assert "no such file" in capsys.readouterr().err


# the model itself, in Icarus

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_follows_its_equations(tmp_path):
    parameters = {"CS_OVER_CF": 1.0, "LOOP_GAIN": 1000.0, "OFFSET": 0.0, "K2": 0.0, "K3": 0.0,
                  "DELAY": 1.0, "SLEW_RATE": 0.08, "LINEAR_RANGE": 0.2, "TAU1": 3.0, "TAU2": 3.0, "WEIGHT1": 1.0,
                  "RING_FREQ": 0.0, "RING_SINE": 0.0, "HOLD_GAIN": 1.0, "HOLD_FEED": 0.0, "HOLD_OFFSET": 0.0,
                  "VCM": 0.6, "VDD": 1.2, "CR_OVER_CC": 0.25, "INJECTION": 1e-3, "LEAKAGE": 0.0}
    sine, step, startup = model_bench.run_model(tmp_path, parameters)

    # step from -0.25 V to +0.25 V of input: slewing then one pole, as the fit computes it
    gain = 2.0 / (1 + 1 / 1000.0)
    # the testbench prints 0.05 ns after each update
    expected = model_fit.step_response(step[:, 0] - 350.05 * NS, -0.25 * gain, 0.25 * gain,
                                        {"delay": 1 * NS, "slew_rate": 0.08e9, "linear_range": 0.2, "tau1": 3 * NS})
    assert np.max(np.abs(step[:, 1] - expected)) < 1e-6
    assert step[100, 1] == pytest.approx(-0.25 * gain + 0.08 * 9.0, abs=1e-6)

    # 30 amplify phases after RUN, so 59 bank transfers from each rail towards VCM plus the injection offset
    alpha = 1 / 1.25
    for rail, (at_30, steady) in startup.items():
        assert steady == pytest.approx(0.601, abs=1e-9)
        assert at_30 - steady == pytest.approx((1.2 * rail - 0.601) * alpha**59, rel=1e-2)

    # a stage without static nonlinearity, settled to 1e-6 at the end of amplify, has no spur above -120 dB
    assert model_fit.sfdr_db(sine, model_bench.SINE_BIN) > 120
