"""Datasheet plots"""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jalcmx import measure  # noqa: E402
from jalcmx.model_bench import SINE_BIN, read_model_records  # noqa: E402
from jalcmx.post_loop import return_ratio  # noqa: E402
from jalcmx.post_noise import GAIN  # noqa: E402
from jalcmx import post_gain  # noqa: E402


def settling_error(axis, elapsed, output, final, label=None):
    error = np.abs(output - final) / abs(final) * 100
    axis.semilogy(elapsed * 1e9, np.maximum(error, 1e-4), label=label)
    axis.axhline(0.1, color="red", linestyle="--")
    axis.axvline(40, color="red", linestyle="--")
    axis.set_ylabel("error (% of final)")
    axis.set_xlabel("time after the amplify edge (ns)")


def settling(source, target):
    data = measure.read_wrdata(source, ["time", "v(clk)", "v(outp)", "v(outn)"])
    time = data["time"]
    level = 0.5 * data["v(clk)"].max()
    falls = measure.crossings(time, data["v(clk)"], level, "fall")
    # take the third stretched amplify phase, the rising step with the load tracking
    start = [edge for edge in measure.crossings(time, data["v(clk)"], level, "rise")
             if falls[falls > edge].size and falls[falls > edge][0] - edge > 300e-9][2]
    window = (time > start - 10e-9) & (time < start + 100e-9)
    differential = data["v(outp)"] - data["v(outn)"]
    final = measure.sample(time, differential, [start + 390e-9])[0]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot((time[window] - start) * 1e9, differential[window])
    upper.set_ylabel("differential output (V)")
    settling_error(lower, time[window] - start, differential[window], final)
    upper.set_title("Rising 1.0 V step, ADC load tracking, tt (scripts/plots.py)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def gain_codes(source, target):
    data = measure.read_wrdata(source, ["time", "v(outp)", "v(outn)"])
    time = data["time"]
    differential = data["v(outp)"] - data["v(outn)"]
    starts = post_gain.edges()
    figure, axis = plt.subplots(figsize=(6, 3.5))
    drawn = set()
    for number, (code, role, _, _, _) in enumerate(post_gain.schedule()):
        if role != "step" or code in drawn:
            continue
        drawn.add(code)
        start = starts[number] + post_gain.HALF
        final = measure.sample(time, differential, [starts[number + 1] - measure.EDGE_GUARD])[0]
        window = (time > start) & (time < start + 100e-9)
        settling_error(axis, time[window] - start, differential[window], final,
                       label="gain %d" % post_gain.gain_of(code))
    axis.set_title("Falling 1.0 V output step at each code, tt (scripts/plots.py)")
    axis.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def startup(sources, target):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for label, source in sources:
        data = measure.read_wrdata(source, ["time", "v(outp)", "v(outn)"])
        axes.plot(data["time"] * 1e6, 0.5 * (data["v(outp)"] + data["v(outn)"]), label=label)
    axes.axvline(0.2995 + 3.0, color="red", linestyle="--")
    axes.set_xlabel("time (us), enable at 0.3 us")
    axes.set_ylabel("output common mode (V)")
    axes.set_title("Start-up from either rail, tt (scripts/plots.py)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def loops(folder, target):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for kind, label in (("dm", "differential"), ("cm", "common mode")):
        frequency, gain = return_ratio(folder, "loop_amplify", kind)
        upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    upper.axhline(0, color="red", linestyle="--")
    upper.set_ylabel("loop gain (dB)")
    upper.set_title("Loop gain in the amplify phase, tt (scripts/plots.py)")
    upper.legend()
    lower.axhline(-180, color="red", linestyle="--")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def noise(source, target):
    data = measure.read_wrdata(source, ["frequency", "onoise_spectrum"])
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.loglog(data["frequency"].real, np.abs(data["onoise_spectrum"]) / GAIN * 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("Noise density of the held amplify phase, tt (scripts/plots.py)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def spectrum(source, target):
    # the sine at gain 2 (code 1), the specification's stage
    sine = read_model_records(source.read_text())[0][1]
    power = np.abs(np.fft.rfft(sine - np.mean(sine))) ** 2
    level = 10 * np.log10(np.maximum(power / power[SINE_BIN], 1e-20))
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(np.arange(level.size), level)
    axes.set_xlabel(f"bin of {sine.size} samples (signal in bin {SINE_BIN})")
    axes.set_ylabel("dBc")
    axes.set_ylim(-140, 5)
    axes.set_title("Model spectrum at gain 2, 1.0 Vpp differential, tt (scripts/plots.py)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", required=True, help="settle.txt of a settle run")
    parser.add_argument("--startup-low", required=True, help="startup.txt with start_high = 0")
    parser.add_argument("--startup-high", required=True, help="startup.txt with start_high = 1")
    parser.add_argument("--loop", required=True, help="folder of a loop run")
    parser.add_argument("--noise", required=True, help="noise_amplify.txt of a noise run")
    parser.add_argument("--model", required=True, help="model_records.txt of a model run")
    parser.add_argument("--gain", required=True, help="gain.txt of a gain run")
    parser.add_argument("--folder", default="doc/plots")
    options = parser.parse_args()
    folder = Path(options.folder)
    print("plots: settling")
    settling(Path(options.settle), folder / "settling.png")
    print("plots: settling at each gain code")
    gain_codes(Path(options.gain), folder / "gain_settling.png")
    print("plots: start-up")
    startup([("from 0 V", Path(options.startup_low)), ("from VDD", Path(options.startup_high))], folder / "startup.png")
    print("plots: loop gain")
    loops(Path(options.loop), folder / "loop_gain.png")
    print("plots: noise density")
    noise(Path(options.noise), folder / "noise.png")
    print("plots: model spectrum")
    spectrum(Path(options.model), folder / "model_spectrum.png")


if __name__ == "__main__":
    main()
