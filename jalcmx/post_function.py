"""Function bench figures"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from jalcmx import measure

COMMON_MODE = 0.6


def figures(data, zero_cycles):
    """Figures of one function run; cycle k is the k-th falling clock edge's amplify phase."""
    time = data["time"]
    clock = data["v(clk)"]
    level = 0.5 * clock.max()
    amplify_ends = measure.crossings(time, clock, level, "fall") - measure.EDGE_GUARD
    sample_ends = measure.crossings(time, clock, level, "rise") - measure.EDGE_GUARD
    sample_ends = sample_ends[sample_ends < amplify_ends[-1]]
    if len(amplify_ends) < zero_cycles + 2 or len(sample_ends) != len(amplify_ends):
        raise measure.MeasureError(f"{len(amplify_ends)} amplify phases, too few for {zero_cycles} settling cycles")

    def at(name, times):
        return measure.sample(time, data[name], times)

    differential = lambda times: at("v(outp)", times) - at("v(outn)", times)
    common = lambda times: 0.5 * (at("v(outp)", times) + at("v(outn)", times))
    steady = slice(zero_cycles - 3, zero_cycles)
    loaded = slice(zero_cycles, len(amplify_ends))

    # check that the common mode has settled before it is judged
    settling = slice(zero_cycles - 5, zero_cycles)
    for ends in (amplify_ends, sample_ends):
        drift = measure.drift_per_cycle(common(ends[settling]))
        if drift > measure.SETTLED_DRIFT_V:
            raise measure.MeasureError(f"common mode still moves {drift * 1e3:.3f} mV per cycle after {zero_cycles} cycles")

    # judge gain on the full-scale cycles
    output = differential(amplify_ends[loaded])
    sampled = at("v(inp)", sample_ends[loaded]) - at("v(inn)", sample_ends[loaded])
    if np.min(np.abs(sampled)) < 0.2:
        raise measure.MeasureError("the full-scale cycles carry no full-scale input")

    # judge the held output at the end of each following sample phase
    held = differential(sample_ends[zero_cycles + 1:])
    amplified = differential(amplify_ends[zero_cycles:len(amplify_ends) - 1])
    if held.size == 0:
        raise measure.MeasureError("no sample phase follows a full-scale amplify phase")
    hold_change = np.max(np.abs(held - amplified) / np.abs(amplified)) * 100

    both_phases = np.concatenate([common(amplify_ends[steady.start:]), common(sample_ends[steady.start:])])
    return {
        "error_pct": measure.gain_error_pct(output, sampled),
        "cm_offset_mv": measure.worst_offset(both_phases, COMMON_MODE) * 1e3,
        "vod_offset_mv": float(np.mean(differential(amplify_ends[steady]))) * 1e3,
        "hold_change_pct": float(hold_change),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "function.txt"))
    parser.add_argument("--zero-cycles", type=int, default=21)
    options = parser.parse_args(argv)
    names = ["time", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "i(vdd)"]
    return measure.print_figures(
        "function", lambda: figures(measure.read_wrdata(Path(options.file), names), options.zero_cycles))


if __name__ == "__main__":
    sys.exit(main())
