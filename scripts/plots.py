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


def settling(source, target):
    data = measure.read_wrdata(source, ["time", "v(clk)", "v(outp)", "v(outn)"])
    time = data["time"]
    level = 0.5 * data["v(clk)"].max()
    falls = measure.crossings(time, data["v(clk)"], level, "fall")
    start = [edge for edge in measure.crossings(time, data["v(clk)"], level, "rise")
             if falls[falls > edge].size and falls[falls > edge][0] - edge > 500e-9][0]
    window = (time > start - 10e-9) & (time < start + 100e-9)
    differential = data["v(outp)"] - data["v(outn)"]
    final = measure.sample(time, differential, [start + 990e-9])[0]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot((time[window] - start) * 1e9, differential[window])
    upper.set_ylabel("differential output (V)")
    error = np.abs(differential[window] - final) / abs(final) * 100
    lower.semilogy((time[window] - start) * 1e9, np.maximum(error, 1e-4))
    lower.axhline(0.1, color="red", linestyle="--")
    lower.axvline(40, color="red", linestyle="--")
    lower.set_ylabel("error (% of final)")
    lower.set_xlabel("time after the amplify edge (ns)")
    upper.set_title("Rising 1.0 V step, ADC load tracking, tt (scripts/plots.py)")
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", required=True, help="settle_track.txt of a settle run")
    parser.add_argument("--startup-low", required=True, help="startup.txt with start_high = 0")
    parser.add_argument("--startup-high", required=True, help="startup.txt with start_high = 1")
    parser.add_argument("--folder", default="doc/plots")
    options = parser.parse_args()
    folder = Path(options.folder)
    print("plots: settling")
    settling(Path(options.settle), folder / "settling.png")
    print("plots: start-up")
    startup([("from 0 V", Path(options.startup_low)), ("from VDD", Path(options.startup_high))], folder / "startup.png")


if __name__ == "__main__":
    main()
