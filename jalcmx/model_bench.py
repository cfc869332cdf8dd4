"""Model bench: block simulations, parameter fit and the real-number model's figures"""
import argparse
import os
import shutil
import string
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from jalcmx import measure, model_fit, post_sine

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
PERIOD = 100 * NS
EDGE = 0.2 * NS

# stage record, in differential output levels (twice the input), one level an amplify phase:
# six cycles at zero, in which the common mode settles from the initial conditions; steps of
# +0.25, -0.25, +0.5 and -0.5 V, each from zero and back, for the step fit; ramps for the
# sampling network's tracking, an input that moves through each of nine levels at the rising
# clock, once rising and once falling; a staircase for the transfer, up from -0.5 to +0.5 V and
# down again in steps of 0.125 V, so that each level but the ends is reached once from below and
# once from above; then the 1.0 V step from -0.5 V in a stretched amplify phase, which the fit
# never sees and the model must predict
WARM_LEVELS = (0.0,) * 6
FIT_STEP_LEVELS = (0.25, 0.0, -0.25, 0.0, 0.5, 0.0, -0.5)
# The levels put each side 0 to 125 mV from VCM in steps of 31.25 mV, the range of the sine at
# gain 2, where the delay changes by half at slow_cold within 125 mV.
TRACK_SPACING = 0.03125
TRACK_RADII = 5
TRACK_LEVELS = tuple(float(level) for level in np.repeat(np.linspace(0.5, -0.5, 9), 2))
# ramp of the differential input, about the largest of the model's sine (3.2 V/us at 2.06 MHz),
# from 20 ns before the rising clock to 5 ns after it, so that the sampling edge falls inside it
TRACK_SLOPE = 4e6
TRACK_SIGNS = (1, -1) * 9
TRACK_LEAD = 20e-9
TRACK_LAG = 5e-9
STAIRCASE_LEVELS = tuple(float(level) for level in np.round(np.concatenate([np.linspace(-0.375, 0.5, 8),
                                                                            np.linspace(0.375, -0.5, 8)]), 6))
PREDICTED_LEVEL = 0.5
STRETCH = 150 * NS
STEP_DELAY = 40 * NS


def stage_plan():
    """Amplify windows and output levels of the stage record, and the index of the predicted step."""
    levels = list(WARM_LEVELS + FIT_STEP_LEVELS + TRACK_LEVELS + STAIRCASE_LEVELS) + [PREDICTED_LEVEL]
    predicted = len(levels) - 1
    windows, start = [], 50 * NS
    for index in range(len(levels)):
        stop = start + PERIOD / 2 + (STRETCH if index == predicted else 0.0)
        windows.append((start, stop))
        start = stop + PERIOD / 2
    return windows, levels, predicted


STAGE_WINDOWS, STAGE_LEVELS, PREDICTED = stage_plan()
# the fit takes the steps that leave a zero output, where the ADC load, which is reset to VCM and
# pulls the output towards zero when it connects, gives no kick that the model leaves out
FIT_STEPS = [k for k in range(len(WARM_LEVELS), len(WARM_LEVELS) + len(FIT_STEP_LEVELS))
             if STAGE_LEVELS[k - 1] == 0 and STAGE_LEVELS[k] != 0]
TRACK = range(len(WARM_LEVELS) + len(FIT_STEP_LEVELS), len(WARM_LEVELS) + len(FIT_STEP_LEVELS) + len(TRACK_LEVELS))
TRACK_RATES = dict(zip(TRACK, (sign * TRACK_SLOPE for sign in TRACK_SIGNS)))
STAIRCASE = range(TRACK.stop, PREDICTED)

# the model testbench's own step: three cycles at negative full scale, then a stretched amplify
# phase at positive full scale, as the stage record's predicted step
MODEL_STEP_WINDOW = (350 * NS, 550 * NS)

# common-mode record: VCM falls by 60 mV after three cycles, then RUN falls after twelve for the leakage
CM_STEP_V = 0.06
CM_VCM_FALL = 305 * NS
CM_CYCLES = 12
CM_WINDOWS = [(50 * NS + k * PERIOD, 100 * NS + k * PERIOD) for k in range(CM_CYCLES)]
CM_RUN_LOW = CM_CYCLES * PERIOD + 5 * NS
CM_STOP = 1600 * NS

# model records in Icarus: a sine of 1.0 Vpp differential output at gains 2, 1 and 8 (codes 1, 0
# and 3), 1024 samples with the signal in bin 211 (2.06 MHz at 10 MHz), coherent, so the spectrum
# takes a rectangular window
SINE_CODES = (1, 0, 3)
SINE_POINTS = 1024
SINE_BIN = 211
SINE_SETTLE_CYCLES = 32
# and the record of the transistor sine bench (benches/sine.sp), whose SFDR the model's is set
# beside: 32 samples with the signal in bin 5 (1.5625 MHz)
TONE_POINTS = post_sine.RECORDED
TONE_BIN = post_sine.SIGNAL_BIN
STARTUP_CYCLES = 30
STEADY_CYCLES = 300
VCM = 0.6


def pwl(points):
    return " ".join(f"{t * 1e9:.4f}n {v:.6g}" for t, v in points)


def pulses(windows, high, lead=0.0, lag=0.0):
    """PWL points of a signal that is high from start + lead to stop + lag of each window."""
    points = [(0.0, 0.0)]
    for start, stop in windows:
        points += [(start + lead, 0.0), (start + lead + EDGE, high), (stop + lag, high), (stop + lag + EDGE, 0.0)]
    return points


def gaps(windows, stop):
    """The sample phases between the amplify windows, from time zero to stop."""
    edges = [0.0] + [t for window in windows for t in window] + [stop]
    return [(edges[2 * k], edges[2 * k + 1]) for k in range(len(edges) // 2) if edges[2 * k + 1] > edges[2 * k]]


def load_switches(windows, stop, vdd):
    """ADC tracking in each amplify phase and reset to VCM in each sample phase, 1 ns in from the opening edge and 0.7 ns from the closing one."""
    adc = pulses(windows, vdd, 1 * NS, -0.7 * NS)
    reset = [(0.0, vdd)]
    for start, end in gaps(windows, stop):
        if start > 0:
            reset += [(start + 1 * NS, 0.0), (start + 1 * NS + EDGE, vdd)]
        if end < stop:
            reset += [(end - 0.7 * NS - EDGE, vdd), (end - 0.7 * NS, 0.0)]
    return pwl(adc), pwl(reset)


def stage_inputs():
    """Differential input of the stage record, which moves 10 ns into each sample phase to the next level.

    In a tracking cycle the input then ramps through its level at the rising clock."""
    points = [(0.0, 0.5 * STAGE_LEVELS[0])]
    for index, ((_, stop), level) in enumerate(zip(STAGE_WINDOWS[:-1], STAGE_LEVELS[1:]), start=1):
        rate = TRACK_RATES.get(index, 0.0)
        if rate:
            rise = STAGE_WINDOWS[index][0]
            first, last = 0.5 * level - rate * TRACK_LEAD, 0.5 * level + rate * TRACK_LAG
            points += [(stop + 10 * NS, points[-1][1]), (stop + 11 * NS, first),
                       (rise - TRACK_LEAD, first), (rise + TRACK_LAG, last)]
        else:
            points += [(stop + 10 * NS, points[-1][1]), (stop + 11 * NS, 0.5 * level)]
    return points


def write_deck(template, folder, name, values):
    text = string.Template((ROOT / "benches" / template).read_text()).substitute(values)
    path = folder / name
    path.write_text(text)
    return path


def run_ngspice(decks, folder):
    """Run the decks side by side, one ngspice each, and fail on any that fails."""
    started = time.time()
    runs = []
    for deck in decks:
        handle = open(deck.with_suffix(".log"), "w")
        runs.append((deck, handle, subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder,
                                                    stdout=handle, stderr=subprocess.STDOUT)))
    for deck, handle, process in runs:
        process.wait()
        handle.close()
        print(f"model: {deck.name} ended after {time.time() - started:.0f} s", file=sys.stderr)
    for deck, _, process in runs:
        log = deck.with_suffix(".log")
        text = log.read_text(errors="replace")
        if process.returncode != 0 or "error" in text.lower() and "simulation(s) aborted" in text.lower():
            raise measure.MeasureError(f"ngspice failed on {deck.name} (exit {process.returncode}), see {log}")


def simulate_transistors(folder, header, netlist, vdd):
    """Run the stage and common-mode decks and return their records."""
    common = {"header": header, "netlist": netlist, "root": str(ROOT)}

    stop = STAGE_WINDOWS[-1][1] + 2 * NS
    inputs = stage_inputs()
    adc, reset = load_switches(STAGE_WINDOWS, stop, vdd)
    stage = write_deck("model_stage.sp", folder, "model_stage.sp", dict(common,
        clock=pwl(pulses(STAGE_WINDOWS, vdd)), adc=adc, reset=reset,
        inp=pwl([(t, VCM + 0.5 * v) for t, v in inputs]), inn=pwl([(t, VCM - 0.5 * v) for t, v in inputs]),
        stop=f"{stop * 1e9:.1f}n"))

    adc, reset = load_switches(CM_WINDOWS, CM_STOP, vdd)
    run = [(0.0, vdd), (CM_RUN_LOW, vdd), (CM_RUN_LOW + EDGE, 0.0)]
    cm = write_deck("model_cm.sp", folder, "model_cm.sp", dict(common,
        clock=pwl(pulses(CM_WINDOWS, vdd)), run=pwl(run), adc=adc, reset=reset,
        vcm=pwl([(0.0, VCM + CM_STEP_V), (CM_VCM_FALL, VCM + CM_STEP_V), (CM_VCM_FALL + 1 * NS, VCM)]),
        start=f"{VCM + CM_STEP_V:.4g}", stop=f"{CM_STOP * 1e9:.1f}n"))

    run_ngspice([stage, cm], folder)
    stage_data = measure.read_wrdata(folder / "model_stage.txt", ["time", "v(clk)", "v(outp)", "v(outn)"])
    cm_data = measure.read_wrdata(folder / "model_cm.txt", ["time", "v(clk)", "v(run)", "v(outp)", "v(outn)"])
    return stage_data, cm_data


def edges(data):
    return measure.clock_edges(data["time"], data["v(clk)"])


def input_at(times):
    points = stage_inputs()
    return np.interp(times, [t for t, _ in points], [v for _, v in points])


def step_record(time, differential, first, final_time):
    """A step from the rising clock to the end of its amplify phase: t from the clock, v, start and final value."""
    inside = (time > first) & (time < final_time)
    step_time = np.concatenate([[first], time[inside], [final_time]])
    step_wave = np.concatenate([measure.sample(time, differential, [first]), differential[inside],
                                measure.sample(time, differential, [final_time])])
    return step_time - first, step_wave, step_wave[0], step_wave[-1]


def fit_stage(data, drawn_gain):
    """Step, hold and transfer parameters from the stage record, and the predicted step.

    The step parameters come from the four steps of 0.25 and 0.5 V from zero alone; of the 1.0 V
    step in the stretched amplify phase only its error at 40 ns and its distance from the fitted
    response are returned, for the model to predict."""
    time = data["time"]
    differential = data["v(outp)"] - data["v(outn)"]
    rises, falls = edges(data)
    if rises.size != len(STAGE_WINDOWS) or falls.size != len(STAGE_WINDOWS):
        raise measure.MeasureError(f"{rises.size} rising and {falls.size} falling clock edges, expected {len(STAGE_WINDOWS)}")
    ends = falls - measure.EDGE_GUARD

    # step: the steps from zero, each to the end of its amplify phase
    step = model_fit.fit_steps([step_record(time, differential, rises[k], ends[k]) for k in FIT_STEPS])

    # predicted: the 1.0 V step in the stretched amplify phase, its error at 40 ns and how far the
    # fitted response strays from it after slewing
    predicted = step_record(time, differential, rises[PREDICTED], ends[PREDICTED])
    predicted_error = measure.sample(time, differential, [rises[PREDICTED] + STEP_DELAY])[0] - predicted[3]
    prediction = {"error_40_v": predicted_error, "size_v": predicted[3] - predicted[2],
                  "late_residual_v": model_fit.late_residual(*predicted, step)}

    # hold: each sample phase after the first amplify phase
    held = measure.sample(time, differential, rises[1:] - measure.EDGE_GUARD)
    ended = measure.sample(time, differential, ends[:-1])
    hold = model_fit.fit_hold(ended, drawn_gain * input_at(rises[1:] - measure.EDGE_GUARD), held)

    # transfer: the staircase, with the output at the end of the amplify phase before each level,
    # so that what the output keeps of the phase before is not read as nonlinearity
    staircase = ends[list(STAIRCASE)]
    before = ends[[k - 1 for k in STAIRCASE]]
    transfer = model_fit.fit_transfer(drawn_gain * input_at(staircase), measure.sample(time, differential, staircase),
                                      drawn_gain, measure.sample(time, differential, before))

    # tracking: what each ramp's output falls short of the transfer's output for its level at the
    # rising clock, after the output of the phase before, referred to the input
    ramps = list(TRACK)
    level = np.array([0.5 * STAGE_LEVELS[k] for k in ramps])
    rate = np.array([TRACK_RATES[k] for k in ramps])
    expected = model_fit.transfer_output(transfer, drawn_gain * level, measure.sample(time, differential, ends[[k - 1 for k in ramps]]))
    lag = (expected - measure.sample(time, differential, ends[ramps])) / transfer["gain"]
    tracking = model_fit.fit_tracking(level, rate, lag, TRACK_SPACING, TRACK_RADII)
    return step, prediction, hold, transfer, tracking


def fit_common_mode(data):
    """Bank transfer ratio, injection offset and leakage drift from the common-mode record."""
    time = data["time"]
    common = 0.5 * (data["v(outp)"] + data["v(outn)"])
    rises, falls = edges(data)
    if falls.size != CM_CYCLES:
        raise measure.MeasureError(f"{falls.size} amplify phases in the common-mode record, expected {CM_CYCLES}")
    level = 0.5 * data["v(run)"].max()
    run_falls = measure.crossings(time, data["v(run)"], level, "fall")
    if run_falls.size != 1:
        raise measure.MeasureError(f"{run_falls.size} falling RUN edges, expected one")
    held = time > run_falls[0] + 20 * NS
    leakage = model_fit.fit_leakage(time[held], common[held])
    after = falls[falls > CM_VCM_FALL] - measure.EDGE_GUARD
    recursion = model_fit.fit_cm_recursion(measure.sample(time, common, after) - VCM, PERIOD / 2, leakage)
    recursion["leakage"] = leakage
    return recursion


def model_parameters(areas, step, hold, transfer, tracking, common, vdd):
    """Parameters of jalcmx_model, in its units of V and ns, the group areas in units of group 1."""
    return {
        "GROUP1": 1.0, "GROUP2": areas[2] / areas[1], "GROUP3": areas[3] / areas[1], "GROUP4": areas[4] / areas[1],
        "LOOP_GAIN": transfer["loop_gain"], "OFFSET": transfer["offset"],
        "K2": transfer["k2"], "K3": transfer["k3"], "MEMORY": transfer["memory"], "MEMORY3": transfer["memory3"],
        "DELAY": step["delay"] * 1e9, "SLEW_RATE": step["slew_rate"] * 1e-9, "LINEAR_RANGE": step["linear_range"],
        "TAU1": step["tau1"] * 1e9, "TAU2": step["tau2"] * 1e9, "WEIGHT1": step["weight1"],
        "RING_FREQ": step["ring_freq"] * 1e-9, "RING_SINE": step["ring_sine"],
        "TRACK_SPACING": TRACK_SPACING,
        **{f"TRACK_DELAY{radius}": delay * 1e9 for radius, delay in enumerate(tracking["delays"])},
        "HOLD_GAIN": hold["hold_gain"], "HOLD_FEED": hold["hold_feed"], "HOLD_OFFSET": hold["hold_offset"],
        "VCM": VCM, "VDD": vdd, "CR_OVER_CC": common["cr_over_cc"], "INJECTION": common["injection"],
        "LEAKAGE": common["leakage"] * 1e-9,
    }


def run_model(folder, parameters, points=SINE_POINTS, signal_bin=SINE_BIN, records="model_records"):
    """Compile and run the model's testbench in Icarus and return its sines by code, step and start-up records.

    The sines hold points samples with the signal in bin signal_bin; records names the run's files."""
    folder = folder.resolve()
    binary = folder / f"{records}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)]
    command += [f"-Pjalcmx_model_tb.{name}={value:.12g}" for name, value in parameters.items()]
    command += [f"-Pjalcmx_model_tb.SINE_POINTS={points}", f"-Pjalcmx_model_tb.SINE_BIN={signal_bin}",
                f"-Pjalcmx_model_tb.SETTLE_CYCLES={SINE_SETTLE_CYCLES}",
                f"-Pjalcmx_model_tb.STARTUP_CYCLES={STARTUP_CYCLES}", f"-Pjalcmx_model_tb.STEADY_CYCLES={STEADY_CYCLES}"]
    command += [str(ROOT / "benches" / "jalcmx_model_tb.sv"), str(ROOT / "rtl" / "jalcmx_model.sv")]
    (folder / f"{records}.cmd").write_text(" ".join(command) + "\n")
    for step in (command, ["vvp", "-n", str(binary)]):
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise measure.MeasureError(f"{step[0]} failed (exit {result.returncode}): {result.stderr.strip()[-400:]}")
    (folder / f"{records}.txt").write_text(result.stdout)
    return read_model_records(result.stdout, points)


def read_model_records(text, points=SINE_POINTS):
    """Sine samples by code, step (time in s, value) and start-up (cm at 30 cycles, steady) by rail from the testbench's lines."""
    sines, step, startup = {code: [] for code in SINE_CODES}, [], {}
    for line in text.splitlines():
        words = line.split()
        try:
            if words[:1] == ["sine"] and len(words) == 3 and int(words[1]) in sines:
                sines[int(words[1])].append(float(words[2]))
            elif words[:1] == ["step"] and len(words) == 3:
                step.append((float(words[1]) * NS, float(words[2])))
            elif words[:1] == ["startup"] and len(words) == 4:
                startup[int(words[1])] = (float(words[2]), float(words[3]))
            elif "$finish" in line or not words:
                continue
            else:
                raise ValueError
        except ValueError:
            raise measure.MeasureError(f"unparsed model line: {line.strip()}") from None
    counts = [len(samples) for samples in sines.values()]
    if any(count != points for count in counts) or len(step) < 100 or sorted(startup) != [0, 1]:
        raise measure.MeasureError(f"model records incomplete: {'/'.join(map(str, counts))} sine samples at codes "
                                   f"{'/'.join(map(str, SINE_CODES))}, {len(step)} step points, "
                                   f"start-up from rails {sorted(startup)}")
    values = np.array([v for samples in sines.values() for v in samples] + [v for _, v in step]
                      + [v for pair in startup.values() for v in pair])
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("the model's records are not finite")
    return {code: np.array(samples) for code, samples in sines.items()}, np.array(step), startup


def model_error_40(step):
    """Model's error 40 ns into its stretched amplify phase, against its value 1 ns before the phase ends."""
    time, value = step[:, 0], step[:, 1]
    first, final_time = MODEL_STEP_WINDOW[0], MODEL_STEP_WINDOW[1] - measure.EDGE_GUARD
    return measure.sample(time, value, [first + STEP_DELAY])[0] - measure.sample(time, value, [final_time])[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--reuse", action="store_true", help="fit the transistor records already in the folder")
    options = parser.parse_args(argv)
    missing = [name for name in ("folder", "header", "netlist") if not getattr(options, name)]
    if missing or not np.isfinite(options.vdd):
        print(f"model: no {', '.join(missing) or 'supply'} given, and the SIGNOFF_ variables are not set", file=sys.stderr)
        return 1
    folder = Path(options.folder)
    started = time.time()

    def compute():
        netlist = Path(options.netlist)
        if not netlist.is_file():
            raise measure.MeasureError(f"{netlist}: no such file")
        areas = model_fit.read_group_areas(netlist.read_text())
        drawn_gain = model_fit.drawn_gain(areas)
        if options.reuse:
            stage = measure.read_wrdata(folder / "model_stage.txt", ["time", "v(clk)", "v(outp)", "v(outn)"])
            cm = measure.read_wrdata(folder / "model_cm.txt", ["time", "v(clk)", "v(run)", "v(outp)", "v(outn)"])
        else:
            stage, cm = simulate_transistors(folder, options.header, str(netlist), options.vdd)

        # fit the parameters
        step, prediction, hold, transfer, tracking = fit_stage(stage, drawn_gain)
        common = fit_common_mode(cm)
        parameters = model_parameters(areas, step, hold, transfer, tracking, common, options.vdd)
        (folder / "model_parameters.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))
        print(f"model: {step['poles']} pole fit of the {len(FIT_STEPS)} steps of 0.25 and 0.5 V from zero, "
              f"worst residual after slewing {step['settling_residual_v'] * 1e3:.3f} mV "
              f"(one pole: {step['one_pole_residual_v'] * 1e3:.3f} mV); on the predicted {prediction['size_v']:.3f} V "
              f"step {prediction['late_residual_v'] * 1e3:.3f} mV", file=sys.stderr)

        # run the model
        sines, model_step, startup = run_model(folder, parameters)
        tone = run_model(folder, parameters, TONE_POINTS, TONE_BIN, "model_records_tone")[0]
        model_error = model_error_40(model_step)
        print(f"model: done in {time.time() - started:.0f} s", file=sys.stderr)
        return {
            "sfdr_db": model_fit.sfdr_db(sines[1], SINE_BIN),
            "sfdr_gain1_db": model_fit.sfdr_db(sines[0], SINE_BIN),
            "sfdr_gain8_db": model_fit.sfdr_db(sines[3], SINE_BIN),
            "sfdr_tone_db": model_fit.sfdr_db(tone[1], TONE_BIN),
            "agreement_pct": abs(model_error - prediction["error_40_v"]) / 1.0 * 100,
            "cm_30_low_mv": (startup[0][0] - startup[0][1]) * 1e3,
            "cm_30_high_mv": (startup[1][0] - startup[1][1]) * 1e3,
            "error_40_transistors_pct": prediction["error_40_v"] * 100,
            "error_40_model_pct": model_error * 100,
            "step_poles": {"one": 1, "two": 2, "ring": 2}[step["poles"]],
            "step_fit_residual_mv": step["settling_residual_v"] * 1e3,
            "step_prediction_residual_mv": prediction["late_residual_v"] * 1e3,
            "slew_rate_v_per_us": step["slew_rate"] * 1e-6,
            "gain": transfer["gain"],
            "loop_gain": transfer["loop_gain"],
            "k2_per_v": transfer["k2"],
            "k3_per_v2": transfer["k3"],
            "memory": transfer["memory"],
            "memory3_per_v2": transfer["memory3"],
            "transfer_fit_residual_uv": transfer["worst_residual_v"] * 1e6,
            **{f"track_delay{radius}_ns": delay * 1e9 for radius, delay in enumerate(tracking["delays"])},
            "track_fit_residual_ps": tracking["worst_residual_s"] * 1e12,
            "hold_gain": hold["hold_gain"],
            "cr_over_cc": common["cr_over_cc"],
            "injection_mv": common["injection"] * 1e3,
            "leakage_mv_per_us": common["leakage"] * 1e-3,
            "steady_cm_offset_mv": common["steady"] * 1e3,
        }

    return measure.print_figures("model", compute)


if __name__ == "__main__":
    sys.exit(main())
