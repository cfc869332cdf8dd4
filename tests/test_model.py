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


def slew_then_exponential(t, start, target, delay, slew_rate, linear_range, tau):
    """A step written out by hand: still until delay, slewing until the error is linear_range, then one pole."""
    error = target - start
    sign = math.copysign(1.0, error)
    slewing = max(abs(error) - linear_range, 0.0) / slew_rate
    after = np.asarray(t, dtype=float) - delay
    tail = target - sign * min(abs(error), linear_range) * np.exp(-np.maximum(after - slewing, 0.0) / tau)
    return np.where(after <= 0, start, np.where(after < slewing, start + sign * slew_rate * after, tail))


KNOWN_STEP = {"delay": 1.0 * NS, "slew_rate": 40e6, "linear_range": 0.2, "tau": 4.0 * NS}


def test_steps_of_half_and_quarter_scale_predict_the_full_scale_step():
    # fit on steps of 0.25 and 0.5 V of either sign from zero, 49 ns each, as the bench records them
    t = np.arange(0.0, 49 * NS, 0.1 * NS)
    records = [(t, slew_then_exponential(t, 0.0, target, **KNOWN_STEP), 0.0, target)
               for target in (0.25, -0.25, 0.5, -0.5)]
    fitted = model_fit.fit_steps(records)
    assert fitted["poles"] == "one"

    # the 1.0 V step from -0.5 V, which the fit never saw: 20 ns of slewing, so its error at 40 ns
    # (1.73 mV) moves twelvefold with a slew rate twice too high and fivefold with a linear range
    # or time constant twice too large
    t = np.arange(0.0, 200 * NS, 0.1 * NS)
    known = slew_then_exponential(t, -0.5, 0.5, **KNOWN_STEP)
    predicted = model_fit.step_response(t, -0.5, 0.5, fitted)
    at_40 = np.searchsorted(t, 40 * NS)
    assert known[at_40] - 0.5 == pytest.approx(-1.73e-3, rel=0.01)
    assert predicted[at_40] - predicted[-1] == pytest.approx(known[at_40] - known[-1], rel=0.05)
    assert np.max(np.abs(predicted - known)[t > 5 * NS]) < 1e-3
    assert model_fit.late_residual(t, known, -0.5, 0.5, fitted) < 1e-3


def test_a_step_fit_of_one_sign_and_size_alone_is_refused_below_slewing():
    t = np.arange(0.0, 49 * NS, 0.1 * NS)
    records = [(t, slew_then_exponential(t, 0.0, 0.05, **KNOWN_STEP), 0.0, 0.05)]
    with pytest.raises(measure.MeasureError, match="too small"):
        model_fit.fit_steps(records)


def synthetic_stage(step, cubic=0.0, memory=0.0, memory3=0.0, predicted_slowdown=1.0, loop_gain=500.0,
                    track=lambda side: 0.0):
    """A stage record on the bench's clock: each amplify phase steps from the held output to
    u + cubic u^3, u the level less the loop-gain error, and keeps memory (last - level) +
    memory3 (last^3 - level^3) of the output at the end of the phase before. A tracking cycle
    samples its ramp short by the ramp's rate times track(s), s each side's distance from the
    common mode."""
    windows, levels = model_bench.STAGE_WINDOWS, model_bench.STAGE_LEVELS
    time = np.arange(0.0, windows[-1][1] + 2 * NS, 0.05 * NS)
    clock_points = model_bench.pulses(windows, 1.2)
    clock = np.interp(time, [p[0] for p in clock_points], [p[1] for p in clock_points])
    differential = np.zeros_like(time)
    held = ended = 0.0
    for index, ((start, stop), level) in enumerate(zip(windows, levels)):
        rise, fall = start + model_bench.EDGE / 2, stop + model_bench.EDGE / 2
        rate = model_bench.TRACK_RATES.get(index, 0.0)
        side = level / 4
        level = level - 2 * rate * track(abs(side))
        linear = level / (1 + 1 / loop_gain)
        target = linear + cubic * linear**3 + memory * (ended - level) + memory3 * (ended**3 - level**3)
        scale = predicted_slowdown if index == model_bench.PREDICTED else 1.0
        amplify = (time >= rise) & (time < fall)
        differential[amplify] = slew_then_exponential((time[amplify] - rise) / scale, held, target, **step)
        ended = held = float(slew_then_exponential((fall - rise) / scale, held, target, **step))
        following = windows[index + 1][0] + model_bench.EDGE / 2 if index + 1 < len(windows) else time[-1] + 1
        differential[(time >= fall) & (time < following)] = held
    return {"time": time, "v(clk)": clock, "v(outp)": 0.6 + differential / 2, "v(outn)": 0.6 - differential / 2}


STAGE_STEP = {"delay": 1.0 * NS, "slew_rate": 60e6, "linear_range": 0.2, "tau": 3.0 * NS}


def test_stage_fit_never_sees_the_predicted_step():
    clean = model_bench.fit_stage(synthetic_stage(STAGE_STEP), 2.0)
    slowed = model_bench.fit_stage(synthetic_stage(STAGE_STEP, predicted_slowdown=2.0), 2.0)
    step, prediction = clean[0], clean[1]
    assert step["slew_rate"] == pytest.approx(60e6, rel=0.01)
    assert step["linear_range"] == pytest.approx(0.2, rel=0.02)
    assert step["tau1"] == pytest.approx(3.0 * NS, rel=0.02)
    assert prediction["size_v"] == pytest.approx(1.0, abs=3e-3)

    # the stretched step twice as slow leaves every fitted parameter as it was, and shows only in the prediction
    assert slowed[0] == step
    slewing_ns = (prediction["size_v"] - 0.2) / 0.06
    assert prediction["error_40_v"] == pytest.approx(-0.2 * math.exp(-(39 - slewing_ns) / 3), rel=0.01)
    assert abs(slowed[1]["error_40_v"]) > 100 * abs(prediction["error_40_v"])
    assert slowed[1]["late_residual_v"] > 0.1


@pytest.mark.parametrize("memory, memory3", [(0.0, 0.0), (1e-3, 0.0), (7e-4, 1.2e-3)])
def test_staircase_reads_memory_as_memory_not_as_nonlinearity(memory, memory3):
    # each level keeps a share of the last output that grows towards the ends of the range, as
    # the stage does; the staircase reaches each level from below and from above
    transfer = model_bench.fit_stage(synthetic_stage(STAGE_STEP, cubic=-1e-3, memory=memory, memory3=memory3), 2.0)[3]
    assert transfer["k3"] == pytest.approx(-1e-3, rel=0.01)
    assert abs(transfer["k2"]) < 1e-6
    assert transfer["memory"] == pytest.approx(memory, abs=1e-6)
    assert transfer["memory3"] == pytest.approx(memory3, abs=1e-5)
    assert transfer["worst_residual_v"] < 1e-7


def peaked_delay(u):
    """A delay that halves within 125 mV of the common mode, as the stage's does at slow_cold."""
    return 0.45 * NS + 0.6 * NS / (1 + (u / 0.056) ** 2)


@pytest.mark.parametrize("delay", [lambda u: 0.0 * u, lambda u: 0.8 * NS + 0.0 * u, peaked_delay])
def test_ramps_give_the_sampling_delay_at_each_distance_from_the_common_mode(delay):
    # a record whose ramps fall short by their rate times the delay at their level, with the
    # memory of the phase before that the staircase reads
    fit = model_bench.fit_stage(synthetic_stage(STAGE_STEP, cubic=-1e-3, memory=7e-4, memory3=1.2e-3, track=delay), 2.0)
    radii = np.arange(model_bench.TRACK_RADII) * model_bench.TRACK_SPACING
    assert fit[4]["delays"] == pytest.approx(delay(radii), abs=2e-12)
    assert fit[4]["worst_residual_s"] < 2e-12
    assert fit[3]["memory"] == pytest.approx(7e-4, abs=1e-6)


def test_tracking_fit_refuses_ramps_of_one_sign_or_off_the_spacing():
    level = np.repeat([0.25, 0.1875, 0.125, 0.0625, 0.0], 2)
    with pytest.raises(measure.MeasureError, match="both signs"):
        model_fit.fit_tracking(level, np.full(10, 4e6), np.full(10, 1e-3), 0.03125, 5)
    with pytest.raises(measure.MeasureError, match="spacing"):
        model_fit.fit_tracking(level + 0.01, np.tile([4e6, -4e6], 5), np.full(10, 1e-3), 0.03125, 5)


def test_staircase_one_way_reads_memory_as_nonlinearity():
    # the staircase of the bench before went down alone, so every level followed the same step
    # and the share of the last output, larger towards the ends of the range, bent the cubic into
    # an even term that a sine does not show
    def stage(levels, last):
        linear = levels / (1 + 1 / 500.0)
        return linear - 1e-3 * linear**3 + 7e-4 * (last - levels) + 1.2e-3 * (last**3 - levels**3)

    down = np.round(np.linspace(0.5, -0.5, 11), 6)
    output = np.zeros_like(down)
    last = 0.6
    for index, level in enumerate(down):
        output[index] = last = stage(level, last)
    one_way = model_fit.fit_transfer(down, output, 2.0)
    assert one_way["k2"] == pytest.approx(3 * 1.2e-3 * 0.1, rel=0.05)

    # down and up again, with the last outputs, gives the cubic back
    both = np.concatenate([down, down[::-1][1:]])
    output, previous = np.zeros_like(both), np.zeros_like(both)
    last = 0.6
    for index, level in enumerate(both):
        previous[index] = last
        output[index] = last = stage(level, last)
    fitted = model_fit.fit_transfer(both, output, 2.0, previous)
    assert fitted["k3"] == pytest.approx(-1e-3, rel=1e-3)
    assert fitted["memory3"] == pytest.approx(1.2e-3, rel=1e-6)


def test_transfer_fit_refuses_memory_it_cannot_separate():
    # a staircase one way only: every level follows the same step, so memory and cubic are one,
    # even where 1 uV of noise on the last outputs keeps the columns apart in floating point
    levels = np.linspace(0.5, -0.5, 11)
    noise = 1e-6 * np.random.default_rng(1).standard_normal(levels.size)
    with pytest.raises(measure.MeasureError, match="do not separate"):
        model_fit.fit_transfer(levels, 0.998 * levels, 2.0, 0.998 * levels + 0.1 + noise)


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

GROUPS_FLAT = """.subckt other TP B1P
X1 TP B1P cap_cmim w=20u l=20u
.ends
.subckt jalcmx_core TP TN B1P B2P B3P B4P B1N B2N B3N B4N
X1 TP B1P cap_cmim l=9u w=9u
X2 B1N TN cap_cmim l=9u w=9u
X3 TP B2P cap_cmim l=9u w=9u
X4 TN B2N cap_cmim l=9u w=9u
X5 TP B3P cap_cmim l=9u w=18u
X6 TN B3N cap_cmim l=9u w=18u
X7 TP B4P cap_cmim l=18u w=18u
X8 TN B4N cap_cmim l=18u w=18u
X9 HP OUTP cap_cmim l=9u w=18u
.ends
"""

# the schematic core holds its capacitors one level down, on nets of other names
GROUPS_NESTED = """.subckt bank A1 A2 A3 A4 TOP
X1 TOP A1 cap_cmim w=9u l=9u
X2 TOP A2 cap_cmim w=9u l=9u
X3 TOP A3 cap_cmim w=9u l=9u
X4 TOP A3 cap_cmim w=9u l=9u
X5 TOP A4 cap_cmim w=9u l=9u
X6 TOP A4 cap_cmim w=9u l=9u
X7 TOP A4 cap_cmim w=9u l=9u
X8 TOP A4 cap_cmim w=9u l=9u
.ends
.subckt jalcmx_core TP TN B1P B2P B3P B4P B1N B2N B3N B4N
Xbankp B1P B2P B3P B4P TP bank
Xbankn B1N B2N B3N
+ B4N TN bank
XM1 TP B1P TN VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""


@pytest.mark.parametrize("text", [GROUPS_FLAT, GROUPS_NESTED], ids=["flat", "nested"])
def test_group_areas_are_read_from_the_core(text):
    areas = model_fit.read_group_areas(text)
    assert [areas[group] / areas[1] for group in range(1, 5)] == pytest.approx([1, 1, 2, 4])
    assert [model_fit.drawn_gain(areas, code) for code in range(4)] == pytest.approx([1, 2, 4, 8])


def test_group_areas_refuse_a_netlist_without_the_bank():
    with pytest.raises(measure.MeasureError, match="no capacitors of group 1, 2, 3, 4"):
        model_fit.read_group_areas(".subckt jalcmx_core A B\nR1 A B 1k\n.ends\n")


def test_group_areas_refuse_a_missing_group():
    with pytest.raises(measure.MeasureError, match="no capacitors of group 3"):
        model_fit.read_group_areas(GROUPS_FLAT.replace("B3P", "B5P").replace("B3N", "B5N"))


# records and the bench's entry

def complete_records(points=model_bench.SINE_POINTS):
    sines = "".join(f"sine {code} 0.1\n" for _ in range(points) for code in model_bench.SINE_CODES)
    return sines + "step 350.0 -0.5\n" * 200 + "startup 0 0.6 0.6\nstartup 1 0.6 0.6\n"


@pytest.mark.parametrize("line", ["sine 1 x", "sine 0.1", "sine 2 0.1"])
def test_model_records_refuse_an_unparsed_line(line):
    with pytest.raises(measure.MeasureError, match="unparsed"):
        model_bench.read_model_records(complete_records() + line + "\n")


def test_model_records_are_read_by_code():
    sines, step, startup = model_bench.read_model_records(complete_records())
    assert sorted(sines) == [0, 1, 3]
    assert all(samples.size == model_bench.SINE_POINTS for samples in sines.values())
    assert step.shape == (200, 2) and sorted(startup) == [0, 1]


def test_model_records_refuse_a_short_record():
    with pytest.raises(measure.MeasureError, match="incomplete"):
        model_bench.read_model_records(complete_records(10))


def test_model_records_refuse_a_missing_code():
    text = "".join(line + "\n" for line in complete_records().splitlines() if not line.startswith("sine 3"))
    with pytest.raises(measure.MeasureError, match="incomplete"):
        model_bench.read_model_records(text)


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1


def test_bench_fails_on_garbled_simulator_output(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(GROUPS_FLAT)
    (tmp_path / "model_stage.txt").write_text("time v(clk) v(outp) v(outn)\n0 0 0.6 garbled\n")
    (tmp_path / "model_cm.txt").write_text("time v(clk) v(run) v(outp) v(outn)\n0 0 1.2 0.6 0.6\n")
    code = model_bench.main(["--folder", str(tmp_path), "--header", "h", "--netlist", str(netlist), "--vdd", "1.2", "--reuse"])
    assert code == 1
    assert "unparsed" in capsys.readouterr().err


def test_bench_fails_on_missing_simulator_output(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(GROUPS_FLAT)
    code = model_bench.main(["--folder", str(tmp_path), "--header", "h", "--netlist", str(netlist), "--vdd", "1.2", "--reuse"])
    assert code == 1
    assert "no such file" in capsys.readouterr().err


# the model itself, in Icarus

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_follows_its_equations(tmp_path):
    parameters = {"GROUP1": 1.0, "GROUP2": 1.0, "GROUP3": 2.0, "GROUP4": 4.0, "LOOP_GAIN": 1000.0, "OFFSET": 0.0, "K2": 0.0, "K3": 0.0,
                  "DELAY": 1.0, "SLEW_RATE": 0.08, "LINEAR_RANGE": 0.2, "TAU1": 3.0, "TAU2": 3.0, "WEIGHT1": 1.0,
                  "RING_FREQ": 0.0, "RING_SINE": 0.0, "HOLD_GAIN": 1.0, "HOLD_FEED": 0.0, "HOLD_OFFSET": 0.0,
                  "VCM": 0.6, "VDD": 1.2, "CR_OVER_CC": 0.25, "INJECTION": 1e-3, "LEAKAGE": 0.0}
    sines, step, startup = model_bench.run_model(tmp_path, parameters)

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
    for samples in sines.values():
        assert model_fit.sfdr_db(samples, model_bench.SINE_BIN) > 120


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_keeps_its_memory_of_the_last_output(tmp_path):
    parameters = {"GROUP1": 1.0, "GROUP2": 1.0, "GROUP3": 2.0, "GROUP4": 4.0, "LOOP_GAIN": 1000.0, "OFFSET": 0.0, "K2": 0.0, "K3": 0.0,
                  "MEMORY": 7e-4, "MEMORY3": 1.2e-3,
                  "DELAY": 1.0, "SLEW_RATE": 0.08, "LINEAR_RANGE": 0.2, "TAU1": 3.0, "TAU2": 3.0, "WEIGHT1": 1.0,
                  "RING_FREQ": 0.0, "RING_SINE": 0.0, "HOLD_GAIN": 1.0, "HOLD_FEED": 0.0, "HOLD_OFFSET": 0.0,
                  "VCM": 0.6, "VDD": 1.2, "CR_OVER_CC": 0.25, "INJECTION": 1e-3, "LEAKAGE": 0.0}
    _, step, _ = model_bench.run_model(tmp_path, parameters)

    # three settled cycles at -0.5 V of ideal output from a zero start, then the stretched one at +0.5 V
    def target(ideal, last):
        return ideal / (1 + 1 / 1000.0) + 7e-4 * (last - ideal) + 1.2e-3 * (last**3 - ideal**3)

    last = 0.0
    for _ in range(3):
        last = target(-0.5, last)
    assert step[-1, 1] == pytest.approx(target(0.5, last), abs=1e-7)
    assert target(0.5, last) - 0.5 / (1 + 1 / 1000.0) == pytest.approx(-7e-4 - 1.2e-3 * 0.25, rel=0.01)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_samples_a_moving_input_short_by_its_delay(tmp_path):
    # each side of u = A sin(w t) is sampled short by its slope times the delay at u, linear
    # between the delays at the spacing's multiples; the same table serves every gain, whose
    # sides swing A = 0.125, 0.25 and 0.03125 V about VCM for the same output
    delays = peaked_delay(np.arange(5) * 0.03125) / NS
    parameters = {"GROUP1": 1.0, "GROUP2": 1.0, "GROUP3": 2.0, "GROUP4": 4.0, "LOOP_GAIN": 1000.0, "OFFSET": 0.0, "K2": 0.0, "K3": 0.0,
                  "DELAY": 1.0, "SLEW_RATE": 0.08, "LINEAR_RANGE": 0.2, "TAU1": 3.0, "TAU2": 3.0, "WEIGHT1": 1.0,
                  "RING_FREQ": 0.0, "RING_SINE": 0.0, "TRACK_SPACING": 0.03125,
                  **{f"TRACK_DELAY{k}": delays[k] for k in range(5)}, "HOLD_GAIN": 1.0, "HOLD_FEED": 0.0,
                  "HOLD_OFFSET": 0.0, "VCM": 0.6, "VDD": 1.2, "CR_OVER_CC": 0.25, "INJECTION": 1e-3, "LEAKAGE": 0.0}
    sines, _, _ = model_bench.run_model(tmp_path, parameters)
    omega = 2 * math.pi * model_bench.SINE_BIN / (model_bench.SINE_POINTS * 100.0)
    phase = omega * (50.0 + 100.0 * np.arange(model_bench.SINE_SETTLE_CYCLES, model_bench.SINE_SETTLE_CYCLES + model_bench.SINE_POINTS))
    for code, amplitude in ((1, 0.125), (0, 0.25), (3, 0.03125)):
        side = amplitude * np.sin(phase)
        delay = np.interp(np.abs(side), np.arange(5) * 0.03125, delays)
        expected = model_fit.sfdr_db(2 * (side - delay * amplitude * omega * np.cos(phase)), model_bench.SINE_BIN)
        assert expected < 80
        assert model_fit.sfdr_db(sines[code], model_bench.SINE_BIN) == pytest.approx(expected, abs=0.3)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_derives_gains_1_and_8_from_the_gain_2_fit(tmp_path):
    # the same 1.0 Vpp output at every code, with a cubic and an offset at the summing node
    parameters = {"GROUP1": 1.0, "GROUP2": 1.0, "GROUP3": 2.0, "GROUP4": 4.0, "LOOP_GAIN": 400.0,
                  "OFFSET": 1e-3, "K2": 0.0, "K3": -1e-3,
                  "DELAY": 1.0, "SLEW_RATE": 0.08, "LINEAR_RANGE": 0.2, "TAU1": 3.0, "TAU2": 3.0, "WEIGHT1": 1.0,
                  "RING_FREQ": 0.0, "RING_SINE": 0.0, "HOLD_GAIN": 1.0, "HOLD_FEED": 0.0, "HOLD_OFFSET": 0.0,
                  "VCM": 0.6, "VDD": 1.2, "CR_OVER_CC": 0.25, "INJECTION": 1e-3, "LEAKAGE": 0.0}
    sines, _, _ = model_bench.run_model(tmp_path, parameters)

    # gain 1 keeps the feedback factor of gain 2, so its output matches gain 2's
    assert np.max(np.abs(sines[0] - sines[1])) < 1e-9

    # gain 8 has a quarter of the feedback factor: a quarter of the loop gain, four times the
    # offset and four times the cubic, with slewing and settling scaled to match
    for code, share in ((1, 1.0), (3, 0.25)):
        samples = sines[code]
        amplitude = 0.5 / (1 + 1 / (400.0 * share))
        assert np.mean(samples) == pytest.approx(1e-3 / share, abs=2e-5)
        assert model_fit.sfdr_db(samples, model_bench.SINE_BIN) == pytest.approx(
            cubic_sfdr_db(amplitude, -1e-3 / share), abs=0.2)
