"""Settling bench figures"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from jalcmx import measure

STRETCHED = 500e-9


def step_errors(data, delay):
    """Settling errors of the stretched amplify phases of one run, in order of time."""
    time = data["time"]
    clock = data["v(clk)"]
    level = 0.5 * clock.max()
    rises = measure.crossings(time, clock, level, "rise")
    falls = measure.crossings(time, clock, level, "fall")
    differential = data["v(outp)"] - data["v(outn)"]
    errors = []
    for start in rises:
        later = falls[falls > start]
        if later.size and later[0] - start > STRETCHED:
            errors.append(measure.settling_error_pct(time, differential, start, delay, later[0] - measure.EDGE_GUARD, 0.5))
    if len(errors) != 2:
        raise measure.MeasureError(f"{len(errors)} stretched amplify phases, expected a rising and a falling step")
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--delay-ns", type=float, default=40.0)
    options = parser.parse_args(argv)
    names = ["time", "v(clk)", "v(outp)", "v(outn)"]

    def compute():
        result = {}
        for load in ("reset", "track"):
            data = measure.read_wrdata(Path(options.folder) / f"settle_{load}.txt", names)
            rise, fall = step_errors(data, options.delay_ns * 1e-9)
            result[f"error_rise_{load}_pct"] = rise
            result[f"error_fall_{load}_pct"] = fall
        result["error_pct"] = max(result.values())
        return result

    return measure.print_figures("settle", compute)


if __name__ == "__main__":
    sys.exit(main())
