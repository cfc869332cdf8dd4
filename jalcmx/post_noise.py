"""Noise bench figures, an estimate from .noise in each held phase plus sampled kT/C"""
import argparse
import os
import sys
from pathlib import Path

from jalcmx import measure
from jalcmx.post_held import check_state

GAIN = 2.0
SAMPLING_CAPACITANCE = 1e-12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args(argv).folder)
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))

    def compute():
        result = {}
        for mode in ("amplify", "hold"):
            name = f"noise_{mode}"
            check_state(folder, name)
            spectrum = measure.read_wrdata(folder / f"{name}.txt", ["frequency", "onoise_spectrum"])
            output = measure.integrated_rms(spectrum["frequency"].real, spectrum["onoise_spectrum"].real)
            result[f"output_{mode}_uvrms"] = output * 1e6
        result["input_uvrms"] = measure.input_noise_uvrms(result["output_amplify_uvrms"] * 1e-6, GAIN,
                                                          SAMPLING_CAPACITANCE, temperature)
        return result

    return measure.print_figures("noise", compute)


if __name__ == "__main__":
    sys.exit(main())
