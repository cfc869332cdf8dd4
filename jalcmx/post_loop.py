"""Loop-gain bench figures"""
import argparse
import os
import sys
from pathlib import Path

from jalcmx import measure
from jalcmx.post_held import check_state


def return_ratio(folder, name, kind):
    voltage = measure.read_wrdata(folder / f"{name}_{kind}_v.txt", ["frequency", "v(outp)", "v(outn)"])
    current = measure.read_wrdata(folder / f"{name}_{kind}_i.txt", ["frequency", "i(vprp)", "i(vprn)"])
    sign = -1.0 if kind == "dm" else 1.0
    load_voltage = 0.5 * (voltage["v(outp)"] + sign * voltage["v(outn)"])
    probe_current = 0.5 * (current["i(vprp)"] + sign * current["i(vprn)"])
    return voltage["frequency"].real, measure.loop_gain(load_voltage, probe_current)


def margin(folder, name, kind):
    return measure.phase_margin_deg(*return_ratio(folder, name, kind))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args(argv).folder)

    def compute():
        result = {}
        ratios = []
        for mode in ("amplify", "hold"):
            name = f"loop_{mode}"
            result[f"op_error_{mode}_mv"] = check_state(folder, name) * 1e3
            result[f"dm_pm_{mode}_deg"] = margin(folder, name, "dm")
            result[f"cm_pm_{mode}_deg"] = margin(folder, name, "cm")
            ratios.append(measure.crossover_hz(*return_ratio(folder, name, "cm"))
                          / measure.crossover_hz(*return_ratio(folder, name, "dm")))
        result["cm_dm_crossover_ratio"] = max(ratios)
        return result

    return measure.print_figures("loop", compute)


if __name__ == "__main__":
    sys.exit(main())
