"""Settling bench figures"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from jalcmx import measure

STRETCHED = 300e-9

# settling band of the settling time, share of the final value
BAND_PCT = 0.1


def step_figures(data, delay):
    """Error at delay, worst error after delay and settling time of each stretched amplify phase, in order of time."""
    time = data["time"]
    clock = data["v(clk)"]
    level = 0.5 * clock.max()
    rises = measure.crossings(time, clock, level, "rise")
    falls = measure.crossings(time, clock, level, "fall")
    differential = data["v(outp)"] - data["v(outn)"]
    steps = []
    for start in rises:
        later = falls[falls > start]
        if later.size and later[0] - start > STRETCHED:
            final_time = later[0] - measure.EDGE_GUARD
            steps.append({
                "error": measure.settling_error_pct(time, differential, start, delay, final_time, 0.5),
                "worst": measure.worst_error_pct(time, differential, start, delay, final_time),
                "time": measure.settling_time(time, differential, start, final_time, BAND_PCT),
            })
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--delay-ns", type=float, default=40.0)
    parser.add_argument("--loads", default="reset,track", help="ADC loads of the deck's steps, in order")
    options = parser.parse_args(argv)
    names = ["time", "v(clk)", "v(outp)", "v(outn)"]

    def compute():
        loads = options.loads.split(",")
        data = measure.read_wrdata(Path(options.folder) / "settle.txt", names)
        steps = step_figures(data, options.delay_ns * 1e-9)
        if len(steps) != 2 * len(loads):
            raise measure.MeasureError(f"{len(steps)} stretched amplify phases, expected a rising and a "
                                       f"falling step for each of {len(loads)} loads")
        result = {}
        for index, load in enumerate(loads):
            rise, fall = steps[2 * index:2 * index + 2]
            result[f"error_rise_{load}_pct"] = rise["error"]
            result[f"error_fall_{load}_pct"] = fall["error"]
        result["error_pct"] = max(result.values())
        result["worst_error_pct"] = max(step["worst"] for step in steps)
        result["settling_time_ns"] = max(step["time"] for step in steps) * 1e9
        return result

    return measure.print_figures("settle", compute)


if __name__ == "__main__":
    sys.exit(main())
