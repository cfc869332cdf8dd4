"""Gain-bank bench figures"""
import argparse
import os
import sys
from pathlib import Path

from jalcmx import measure
from jalcmx.post_held import check_state, sampling_unit
from jalcmx.post_loop import margin

# held state, gain and sampling units a side
AMPLIFY = [("g1", 1.0, 4), ("g4", 4.0, 8), ("g8", 8.0, 8)]
HOLD = ["g1"]


def input_noise_uv(folder, name, gain, units, unit, temperature):
    spectrum = measure.read_wrdata(folder / f"{name}_noise.txt", ["frequency", "onoise_spectrum"])
    output = measure.integrated_rms(spectrum["frequency"].real, spectrum["onoise_spectrum"].real)
    return measure.input_noise_uvrms(output, gain, units * unit, temperature), output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args(argv).folder)
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))

    def compute():
        result = {}
        unit = sampling_unit(folder)
        for code, gain, units in AMPLIFY:
            name = f"bank_amplify_{code}"
            result[f"op_error_amplify_{code}_mv"] = check_state(folder, name) * 1e3
            result[f"dm_pm_amplify_{code}_deg"] = margin(folder, name, "dm")
            result[f"cm_pm_amplify_{code}_deg"] = margin(folder, name, "cm")
            noise, output = input_noise_uv(folder, name, gain, units, unit, temperature)
            result[f"output_noise_{code}_uv"] = output * 1e6
            result[f"noise_{code}_uv"] = noise
        for code in HOLD:
            name = f"bank_hold_{code}"
            result[f"op_error_hold_{code}_mv"] = check_state(folder, name) * 1e3
            result[f"dm_pm_hold_{code}_deg"] = margin(folder, name, "dm")
            result[f"cm_pm_hold_{code}_deg"] = margin(folder, name, "cm")

        # worst of the codes for the rows
        # At gains 4 and 8 every switch in the hold phase is in its gain-2 state, so the hold
        # rows take gain 1's held state and the loop bench's gain-2 state stands for the rest.
        amplify = [code for code, _, _ in AMPLIFY]
        result["dm_pm_amplify_deg"] = min(result[f"dm_pm_amplify_{code}_deg"] for code in amplify)
        result["cm_pm_amplify_deg"] = min(result[f"cm_pm_amplify_{code}_deg"] for code in amplify)
        result["dm_pm_hold_deg"] = min(result[f"dm_pm_hold_{code}_deg"] for code in HOLD)
        result["cm_pm_hold_deg"] = min(result[f"cm_pm_hold_{code}_deg"] for code in HOLD)
        result["noise_uv"] = max(result["noise_g4_uv"], result["noise_g8_uv"])
        return result

    return measure.print_figures("bank", compute)


if __name__ == "__main__":
    sys.exit(main())
