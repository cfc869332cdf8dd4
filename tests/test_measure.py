"""Measurement tests"""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jalcmx import measure, post_function, post_settle, post_startup

CASES = Path(__file__).parent / "cases"


def write_columns(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def two_pole(frequency, gain=1000.0, first=1e3, second=1e6):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def analytic_margin(gain=1000.0):
    frequency = np.logspace(1, 8, 200001)
    loop = two_pole(frequency, gain)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index]))


# reading files

def test_read_real_and_complex_columns(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text(" frequency v(a) v(a) i(b)\n 1.0 2.0 3.0 4.0\n 2.0 5.0 6.0 7.0\n")
    data = measure.read_wrdata(path, ["frequency", "V(A)", "i(b)"])
    assert data["V(A)"][1] == 5 + 6j
    assert list(data["i(b)"]) == [4.0, 7.0]


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    ("time v(a)\n", "no data"),
    ("time v(a)\n1.0 x\n", "unparsed"),
    ("time v(a)\n1.0 2.0 3.0\n", "width"),
    ("time v(a)\n1.0 nan\n", "not finite"),
    ("time v(b)\n1.0 2.0\n", "no column"),
])
def test_read_refuses_garbled_input(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(path, ["time", "v(a)"])


def test_read_refuses_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "none.txt", ["time"])


# edges and samples

def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 1, 1001)
    offset = 0.3 / (2 * np.pi)
    wave = np.sin(2 * np.pi * 2 * time + 0.3)
    assert measure.crossings(time, wave, 0.0, "rise") == pytest.approx([(1 - offset) / 2, (2 - offset) / 2], abs=1e-4)
    assert measure.crossings(time, wave, 0.0, "fall") == pytest.approx([(0.5 - offset) / 2, (1.5 - offset) / 2], abs=1e-4)


@pytest.mark.parametrize("edges", [[], [1e-6, 3e-6]])
def test_enable_edge_needs_exactly_one_rise(edges):
    time = np.linspace(0, 4e-6, 4001)
    clock = np.where(np.mod(time, 100e-9) >= 50e-9, 1.2, 0.0)
    enable = np.zeros(time.size)
    for edge in edges:
        enable = np.where((time >= edge) & (time < edge + 1e-6), 1.2, enable)
    with pytest.raises(measure.MeasureError, match="enable edges"):
        measure.enable_edge(time, clock, enable)


def test_enable_edge_finds_the_rise():
    time = np.linspace(0, 4e-6, 4001)
    clock = np.where(np.mod(time, 100e-9) >= 50e-9, 1.2, 0.0)
    level, edge = measure.enable_edge(time, clock, np.where(time >= 1.3e-6, 1.2, 0.0))
    assert level == pytest.approx(0.6)
    assert edge == pytest.approx(1.3e-6, abs=2e-9)


def test_sample_refuses_times_outside_the_record():
    with pytest.raises(measure.MeasureError):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


# figures

def test_gain_error_catches_factor_of_two():
    vid = np.array([0.25, -0.25])
    assert measure.gain_error_pct(2 * vid + 0.003, vid) == pytest.approx(0.3)
    assert measure.gain_error_pct(vid, vid) == pytest.approx(25.0)


@pytest.mark.parametrize("values", [[0.603, 0.595], [0.595, 0.603]])
def test_worst_offset_keeps_sign_in_either_order(values):
    assert measure.worst_offset(values, 0.6) == pytest.approx(-0.005)


def test_drift_is_the_largest_step():
    assert measure.drift_per_cycle([0.0, 1e-4, 4e-4, 4.5e-4]) == pytest.approx(3e-4)
    with pytest.raises(measure.MeasureError):
        measure.drift_per_cycle([0.1])


def test_settling_error_of_an_exponential():
    time = np.linspace(0, 200e-9, 20001)
    tau = 5e-9
    wave = 0.5 - 1.0 * np.exp(-time / tau)
    expected = 1.0 * math.exp(-40e-9 / tau) / 0.5 * 100
    assert measure.settling_error_pct(time, wave, 0.0, 40e-9, 199e-9, 0.5) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="step"):
        measure.settling_error_pct(time, np.full_like(time, 0.5), 0.0, 40e-9, 199e-9, 0.5)


# loop gain

def test_loop_gain_from_ideal_injections():
    frequency = np.logspace(1, 8, 2001)
    loop = two_pole(frequency)
    load_voltage = -1 / (1 + loop)
    probe_current = -np.ones_like(loop)
    found = measure.loop_gain(load_voltage, probe_current)
    assert np.allclose(found, loop, rtol=1e-9)
    assert measure.phase_margin_deg(frequency, found) == pytest.approx(analytic_margin(), abs=0.2)


@pytest.mark.parametrize("gain", [10.0, 1000.0])
def test_crossover_of_an_integrator(gain):
    # T = gain / (1 + j f / 1 kHz) crosses unity near gain * 1 kHz
    frequency = np.logspace(1, 8, 141)
    ratio = gain / (1 + 1j * frequency / 1e3)
    expected = 1e3 * math.sqrt(gain ** 2 - 1)
    assert measure.crossover_hz(frequency, ratio) == pytest.approx(expected, rel=1e-2)


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    frequency = np.logspace(1, 8, 201)
    with pytest.raises(measure.MeasureError, match="not negative"):
        measure.phase_margin_deg(frequency, -two_pole(frequency))
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.phase_margin_deg(frequency, np.full(frequency.size, 10.0 + 0j))


@pytest.mark.parametrize("resistances, gain", [((1e-3, 1e15), 1000.0), ((1e3, 1e4), 1000.0 * 10 / 11)])
def test_loop_gain_of_a_simulated_two_pole_amplifier(tmp_path, resistances, gain):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (CASES / "two_pole_loop.sp").read_text()
    deck = deck.replace(".param vac=1 iac=0 rout=1m rload=1e15",
                        f".param vac=1 iac=0 rout={resistances[0]} rload={resistances[1]}")
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    voltage = measure.read_wrdata(tmp_path / "voltage_run.txt", ["frequency", "v(fb)"])
    current = measure.read_wrdata(tmp_path / "current_run.txt", ["i(vprobe)"])
    loop = measure.loop_gain(voltage["v(fb)"], current["i(vprobe)"])
    assert abs(loop[0]) == pytest.approx(gain, rel=1e-3)
    assert measure.phase_margin_deg(voltage["frequency"].real, loop) == pytest.approx(analytic_margin(gain), abs=1.0)


# noise

def test_integrated_rms_of_a_flat_density():
    frequency = np.linspace(0, 1e6, 101)
    assert measure.integrated_rms(frequency, np.full(101, 1e-8)) == pytest.approx(1e-5)


def test_input_noise_adds_sampled_noise_in_quadrature():
    sampled = math.sqrt(2 * measure.BOLTZMANN * 300.15 / 1e-12) * 1e6
    assert measure.input_noise_uvrms(0.0, 2.0, 1e-12, 27.0) == pytest.approx(sampled)
    assert measure.input_noise_uvrms(2 * sampled * 1e-6, 2.0, 1e-12, 27.0) == pytest.approx(math.sqrt(2) * sampled)


# bench figures on synthetic waveforms

def synthetic_function(cycles=30, zero_cycles=25, gain_error=0.002, common=0.603, hold_droop=0.0):
    time = np.arange(0, cycles * 100e-9, 0.1e-9)
    phase = np.mod(time, 100e-9)
    clock = np.where(phase >= 50e-9, 1.2, 0.0)
    cycle = np.floor(time / 100e-9).astype(int)
    sign = np.where(cycle >= zero_cycles, np.where((cycle - zero_cycles) % 2 == 0, 1.0, -1.0), 0.0)
    vid = 0.25 * sign
    vod = (2 + gain_error) * vid
    held = np.roll(vod, 500) * (1 - hold_droop)
    vod = np.where(phase < 50e-9, held, vod)
    return {"time": time, "v(clk)": clock, "v(inp)": 0.6 + vid / 2, "v(inn)": 0.6 - vid / 2,
            "v(outp)": common + vod / 2, "v(outn)": common - vod / 2, "i(vdd)": np.full(time.size, -0.5e-3)}


def test_function_figures_of_a_known_stage():
    result = post_function.figures(synthetic_function(), 25)
    assert result["error_pct"] == pytest.approx(0.05, rel=1e-3)
    assert result["cm_offset_mv"] == pytest.approx(3.0, rel=1e-3)
    assert result["vod_offset_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["hold_change_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("droop", [0.002, -0.02])
def test_function_finds_the_held_output_change(droop):
    result = post_function.figures(synthetic_function(hold_droop=droop), 25)
    assert result["hold_change_pct"] == pytest.approx(abs(droop) * 100, rel=1e-3)
    assert result["error_pct"] == pytest.approx(0.05, rel=1e-3)


def test_function_refuses_a_drifting_common_mode():
    data = synthetic_function()
    drift = 1e-3 * data["time"] / 100e-9
    data["v(outp)"] = data["v(outp)"] + drift
    data["v(outn)"] = data["v(outn)"] + drift
    with pytest.raises(measure.MeasureError, match="still moves"):
        post_function.figures(data, 25)


def test_settle_finds_both_steps():
    half = 50e-9
    time = np.arange(0, 2500e-9, 0.1e-9)
    starts = [400e-9, 1450e-9]
    clock = np.zeros(time.size)
    wave = np.full(time.size, -0.5)
    for index, start in enumerate(starts):
        inside = (time >= start) & (time < start + 1e-6)
        clock[inside] = 1.2
        target = 0.5 if index == 0 else -0.5
        wave[time >= start] = target - 2 * target * np.exp(-(time[time >= start] - start) / 4e-9)
    data = {"time": time, "v(clk)": clock, "v(outp)": 0.6 + wave / 2, "v(outn)": 0.6 - wave / 2}
    rise, fall = [step["error"] for step in post_settle.step_figures(data, 40e-9)]
    # the clock edge falls between two samples, so the start reads 0.05 ns early
    assert rise == pytest.approx(2 * math.exp(-10) * 100, rel=2e-2)
    assert fall == pytest.approx(2 * math.exp(-10) * 100, rel=2e-2)


def synthetic_settle(errors, half=50e-9):
    """Two stretched amplify phases, a rising and a falling 1.0 V step, each with its error function of time."""
    time = np.arange(0, 2500e-9, 0.05e-9)
    starts = [400e-9, 1450e-9]
    clock = np.zeros(time.size)
    wave = np.full(time.size, -0.5)
    for index, (start, error) in enumerate(zip(starts, errors)):
        inside = (time >= start) & (time < start + 1e-6)
        clock[inside] = 1.2
        target = 0.5 if index == 0 else -0.5
        after = time >= start
        wave[after] = target * (1 - error(time[after] - start))
    return {"time": time, "v(clk)": clock, "v(outp)": 0.6 + wave / 2, "v(outn)": 0.6 - wave / 2}


def exponential(tau):
    return lambda elapsed: 2 * np.exp(-elapsed / tau)


def doublet(elapsed):
    # fast pole from the full step, slow tail of the other sign that cancels it exactly at 40 ns
    return 2 * np.exp(-elapsed / 5e-9) - 2 * np.exp(-7) * np.exp(-elapsed / 40e-9)


@pytest.mark.parametrize("taus", [(4e-9, 5e-9), (5e-9, 4e-9)])
def test_settling_time_of_known_exponentials(taus):
    print("settling of exponentials with time constants", taus)
    steps = post_settle.step_figures(synthetic_settle([exponential(tau) for tau in taus]), 40e-9)
    for step, tau in zip(steps, taus):
        # 2 exp(-t / tau) reaches 0.1 % at tau ln(2000)
        assert step["time"] == pytest.approx(tau * math.log(2000), abs=0.1e-9)
        assert step["error"] == pytest.approx(200 * math.exp(-40e-9 / tau), rel=3e-2)
        assert step["worst"] == pytest.approx(step["error"], rel=1e-2)


def test_worst_error_sees_the_tail_of_a_doublet():
    print("settling of a doublet whose error crosses zero at 40 ns")
    steps = post_settle.step_figures(synthetic_settle([doublet, exponential(4e-9)]), 40e-9)
    elapsed = np.arange(40e-9, 995e-9, 0.01e-9)
    tail = np.max(np.abs(doublet(elapsed))) * 100
    assert steps[0]["error"] < 0.01
    assert tail > 0.035
    assert steps[0]["worst"] == pytest.approx(tail, rel=2e-2)
    assert steps[1]["worst"] < 0.01
    # the error leaves the 0.1 % band for the last time on the fast pole, where doublet() = 0.001
    elapsed = np.arange(0, 60e-9, 0.001e-9)
    exit_time = elapsed[np.nonzero(doublet(elapsed) > 0.001)[0][-1]]
    assert exit_time == pytest.approx(35.2e-9, abs=0.1e-9)
    assert steps[0]["time"] == pytest.approx(exit_time, abs=0.1e-9)


def test_settling_time_of_a_wave_still_outside_the_band_before_the_end():
    # the last sample before the final time is still outside the band, so the exit lies between them
    time = np.linspace(0, 100e-9, 101)
    wave = 0.5 * np.minimum(time / 99.5e-9, 1.0)
    assert measure.settling_time(time, wave, 0.0, 99.5e-9, 0.1) == pytest.approx(99.4e-9, abs=0.2e-9)


def test_settling_time_of_a_ramp():
    # a ramp from zero to its final value at 100 ns enters the 0.1 % band at 99.9 ns
    time = np.linspace(0, 120e-9, 1201)
    wave = 0.5 * np.minimum(time / 100e-9, 1.0)
    assert measure.settling_time(time, wave, 0.0, 110e-9, 0.1) == pytest.approx(99.9e-9, abs=1e-12)
    assert measure.settling_time(time, wave, 0.0, 110e-9, 0.2) == pytest.approx(99.8e-9, abs=1e-12)


def test_settle_refuses_garbled_records(tmp_path):
    print("settle post-processing of garbled records")
    data = synthetic_settle([exponential(4e-9), exponential(4e-9)])
    names = ["time", "v(clk)", "v(outp)", "v(outn)"]
    write_columns(tmp_path / "settle.txt", names, [data[name] for name in names])
    assert post_settle.main(["--folder", str(tmp_path), "--loads", "reset"]) == 0
    assert post_settle.main(["--folder", str(tmp_path), "--loads", "reset,track"]) == 1
    text = (tmp_path / "settle.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "settle.txt").write_text("\n".join(text) + "\n")
    assert post_settle.main(["--folder", str(tmp_path), "--loads", "reset"]) == 1
    (tmp_path / "settle.txt").unlink()
    assert post_settle.main(["--folder", str(tmp_path), "--loads", "reset"]) == 1


@pytest.mark.parametrize("taus", [(3e-9, 4e-9, 5e-9, 6e-9), (6e-9, 5e-9, 4e-9, 3e-9)])
def test_settle_gives_each_load_its_own_steps(tmp_path, taus, monkeypatch):
    print("settle figures of two loads in one record, time constants", taus)
    time = np.arange(0, 4500e-9, 0.05e-9)
    clock = np.zeros(time.size)
    wave = np.full(time.size, -0.5)
    for index, (start, tau) in enumerate(zip([400e-9, 1450e-9, 2500e-9, 3550e-9], taus)):
        clock[(time >= start) & (time < start + 900e-9)] = 1.2
        target = 0.5 if index % 2 == 0 else -0.5
        after = time >= start
        wave[after] = target * (1 - exponential(tau)(time[after] - start))
    names = ["time", "v(clk)", "v(outp)", "v(outn)"]
    write_columns(tmp_path / "settle.txt", names, [time, clock, 0.6 + wave / 2, 0.6 - wave / 2])
    result = {}
    monkeypatch.setattr(post_settle.measure, "print_figures", lambda bench, compute: result.update(compute()))
    post_settle.main(["--folder", str(tmp_path)])
    expected = [200 * math.exp(-40e-9 / tau) for tau in taus]
    for key, value in zip(["error_rise_reset_pct", "error_fall_reset_pct", "error_rise_track_pct",
                           "error_fall_track_pct"], expected):
        assert result[key] == pytest.approx(value, rel=3e-2)
    assert result["error_pct"] == pytest.approx(max(expected), rel=3e-2)


def synthetic_startup(offset=0.004, tau=400e-9, ready_at=3650e-9):
    time = np.arange(0, 4310e-9, 0.5e-9)
    clock = np.where(np.mod(time, 100e-9) >= 50e-9, 1.2, 0.0)
    enable = np.where(time >= 299.5e-9, 1.2, 0.0)
    ready = np.where(time >= ready_at, 1.2, 0.0)
    common = 0.6 + offset * np.exp(-np.maximum(time - 299.5e-9, 0) / tau)
    return {"time": time, "v(clk)": clock, "v(en)": enable, "v(iref)": np.full(time.size, 0.42),
            "v(outp)": common + 0.01, "v(outn)": common - 0.01, "v(ready)": ready}


@pytest.mark.parametrize("offset", [0.004, -0.004])
def test_startup_error_keeps_its_sign(offset):
    result = post_startup.figures(synthetic_startup(offset))
    # the figure is taken against the common mode at the end of the record, not against 0.6 V
    expected = offset * (math.exp(-(3298.75e-9 - 299.5e-9) / 400e-9) - math.exp(-(4298.75e-9 - 299.5e-9) / 400e-9)) * 1e3
    assert result["error_mv"] == pytest.approx(expected, rel=2e-2)
    assert result["iref_powerdown_v"] == pytest.approx(0.42)


@pytest.mark.parametrize("offset", [0.004, -0.004])
def test_ready_error_is_the_first_phase_end_after_ready(offset):
    # an early READY at 1000 ns sees the common mode at the clock edge of 1050 ns, less the guard
    result = post_startup.figures(synthetic_startup(offset, ready_at=1000e-9))
    end = 1049.75e-9 - measure.EDGE_GUARD
    expected = offset * (math.exp(-(end - 299.5e-9) / 400e-9) - math.exp(-(4298.75e-9 - 299.5e-9) / 400e-9)) * 1e3
    assert result["ready_error_mv"] == pytest.approx(expected, rel=2e-2)
    assert result["ready_cycles"] == pytest.approx(7.005, abs=0.01)


def test_startup_refuses_a_ready_that_never_rises():
    with pytest.raises(measure.MeasureError, match="rises of READY"):
        post_startup.figures(synthetic_startup(ready_at=5000e-9))


def test_startup_refuses_a_record_that_has_not_settled():
    with pytest.raises(measure.MeasureError, match="still moves"):
        post_startup.figures(synthetic_startup(0.5, tau=3e-6))
