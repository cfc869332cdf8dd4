"""Supply bench figures"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from jalcmx import measure

# full-scale cycles of the deck at each gain, as first and one past the last
# Cycle k samples from k*100 ns and amplifies until its falling clock edge at (k+1)*100 ns.
WINDOWS = {2: (4, 10), 8: (11, 17)}


def figures(data):
    time = data["time"]
    clock = data["v(clk)"]
    level = 0.5 * clock.max()
    amplify_ends = measure.crossings(time, clock, level, "fall")
    sample_ends = measure.crossings(time, clock, level, "rise")
    if len(amplify_ends) < max(last for _, last in WINDOWS.values()) or len(sample_ends) < len(amplify_ends):
        raise measure.MeasureError(f"{len(amplify_ends)} amplify phases, too few for the deck's windows")
    if np.min(data["v(xdut.run)"][time > sample_ends[3]]) < level:
        raise measure.MeasureError("RUN is low after the third cycle")

    def at(name, times):
        return measure.sample(time, data[name], times)

    result = {}
    for gain, (first, last) in WINDOWS.items():
        ends = amplify_ends[first:last] - measure.EDGE_GUARD
        starts = sample_ends[first:last] - measure.EDGE_GUARD
        output = at("v(outp)", ends) - at("v(outn)", ends)
        sampled = at("v(inp)", starts) - at("v(inn)", starts)
        if np.min(np.abs(sampled)) < 0.2 / gain:
            raise measure.MeasureError(f"the gain-{gain} window carries no full-scale input")
        label = "" if gain == 2 else f"_g{gain}"
        result[f"error{label}_pct"] = measure.gain_error_pct(output, sampled, gain=gain)

        # average the supply over whole clock cycles
        window = (time >= amplify_ends[first - 1]) & (time <= amplify_ends[last - 1])
        supply = -np.trapezoid(data["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0])
        result[f"idd{label}_ma"] = supply * 1e3
    result["worst_error_pct"] = max(result["error_pct"], result["error_g8_pct"])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "supply.txt"))
    options = parser.parse_args(argv)
    names = ["time", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "i(vdd)", "v(xdut.run)"]
    return measure.print_figures("supply", lambda: figures(measure.read_wrdata(Path(options.file), names)))


if __name__ == "__main__":
    sys.exit(main())
