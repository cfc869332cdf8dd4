"""Gain-code bench figures"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from jalcmx import measure

HALF = 50e-9
STRETCHED = 200e-9
COMMON_MODE = 0.6
FULL_SCALE = 1.0

# cycles at the start, at gain 2 with zero input, while the code settles through the control logic
WARM_UP = 3

# each block runs at one code: the first amplify phase after the change, a negative and a positive
# full-scale cycle, then a negative step into a stretched amplify phase
BLOCK = (("first", 1, HALF), ("gain", -1, HALF), ("reference", 1, HALF), ("step", -1, STRETCHED))

# codes in order, so that the changes 8 to 1 and 1 to 8 both occur
CODES = (2, 3, 0, 3)


def schedule(codes=CODES):
    """Cycles in order: (code, role, input sign, amplify length, block index)."""
    cycles = [(1, "warm", 0, HALF, None)] * WARM_UP
    for index, code in enumerate(codes):
        cycles += [(code, role, sign, length, index) for role, sign, length in BLOCK]
    return cycles


def edges(codes=CODES):
    """Falling clock edges that start each cycle's sample phase, and the end of the record."""
    starts = [0.0]
    for _, _, _, length, _ in schedule(codes):
        starts.append(starts[-1] + HALF + length)
    return starts


def gain_of(code):
    return 2.0 ** code


def figures(data, codes=CODES):
    time = data["time"]
    differential = data["v(outp)"] - data["v(outn)"]
    cycles = schedule(codes)
    starts = edges(codes)
    if time[-1] < starts[-1] - measure.EDGE_GUARD:
        raise measure.MeasureError(f"record ends at {time[-1] * 1e9:.1f} ns, before the last cycle")

    def out_at(t):
        return float(measure.sample(time, differential, [t])[0])

    def in_at(t):
        return float(measure.sample(time, data["v(inp)"] - data["v(inn)"], [t])[0])

    result = {}
    firsts = {}
    for index, code in enumerate(codes):
        block = {role: number for number, (_, role, _, _, which) in enumerate(cycles) if which == index}
        gain = gain_of(code)
        label = f"g{int(gain)}"

        # check the input of every cycle of the block
        for role, number in block.items():
            sampled = in_at(starts[number] + HALF - measure.EDGE_GUARD)
            if abs(abs(sampled) * gain - 0.5 * FULL_SCALE) > 0.01:
                raise measure.MeasureError(f"{role} cycle at gain {gain:g} samples {sampled:.4f} V, not full scale")

        # judge gain on the two full-scale cycles of normal length
        ends = [starts[block[role] + 1] - measure.EDGE_GUARD for role in ("gain", "reference")]
        sampled = [in_at(starts[block[role]] + HALF - measure.EDGE_GUARD) for role in ("gain", "reference")]
        error = measure.gain_error_pct([out_at(t) for t in ends], sampled, gain=gain, full_scale=FULL_SCALE)
        result.setdefault(f"error_{label}_pct", 0.0)
        result[f"error_{label}_pct"] = max(result[f"error_{label}_pct"], error)

        # compare the first amplify phase after the change with the same step one block later
        first_end = starts[block["first"] + 1] - measure.EDGE_GUARD
        reference_end = starts[block["reference"] + 1] - measure.EDGE_GUARD
        previous = codes[index - 1] if index else 1
        firsts[(previous, code)] = abs(out_at(first_end) - out_at(reference_end)) / FULL_SCALE * 100

        # settle the negative step in the stretched amplify phase
        start = starts[block["step"]] + HALF
        final_time = starts[block["step"] + 1] - measure.EDGE_GUARD
        for name, value in (
                (f"settle_{label}_pct", measure.settling_error_pct(time, differential, start, 40e-9, final_time, 0.5)),
                (f"tail_{label}_pct", measure.worst_error_pct(time, differential, start, 40e-9, final_time)),
                (f"settling_time_{label}_ns", measure.settling_time(time, differential, start, final_time, 0.1) * 1e9)):
            result[name] = max(result.get(name, 0.0), value)

    for (previous, code), value in firsts.items():
        result[f"first_{int(gain_of(previous))}to{int(gain_of(code))}_pct"] = value
    if codes != CODES:
        return result
    result["first_change_pct"] = max(firsts[(3, 0)], firsts[(0, 3)])
    result["error_pct"] = max(result[f"error_g{g}_pct"] for g in (1, 4, 8))
    result["settle_pct"] = max(result[f"settle_g{g}_pct"] for g in (1, 4, 8))
    result["tail_pct"] = max(result[f"tail_g{g}_pct"] for g in (1, 4, 8))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "gain.txt"))
    parser.add_argument("--codes", default=",".join(map(str, CODES)), help="codes of the deck's blocks, in order")
    options = parser.parse_args(argv)
    codes = tuple(int(code) for code in options.codes.split(","))
    names = ["time", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "i(vdd)"]
    return measure.print_figures("gain", lambda: figures(measure.read_wrdata(Path(options.file), names), codes))


if __name__ == "__main__":
    sys.exit(main())
