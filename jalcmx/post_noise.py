"""Noise bench figures, an estimate from .noise in each held phase plus kT/C of the corner's sampling capacitance"""
import argparse
import os
import sys
from pathlib import Path

from jalcmx import measure
from jalcmx.post_held import check_state, sampling_unit

GAIN = 2.0
# a side's sampling capacitance at gain 2 is the bank's eight units
SAMPLING_UNITS = 8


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
        capacitance = SAMPLING_UNITS * sampling_unit(folder)
        result["sampling_capacitance_pf"] = capacitance * 1e12
        result["input_uvrms"] = measure.input_noise_uvrms(result["output_amplify_uvrms"] * 1e-6, GAIN,
                                                          capacitance, temperature)
        return result

    return measure.print_figures("noise", compute)


if __name__ == "__main__":
    sys.exit(main())
