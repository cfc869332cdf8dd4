"""Transistor sine bench figures: the stage's SFDR at gain 2, read 40 ns into amplify and at its end"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from jalcmx import measure, model_fit

# a sine in bin 5 of 32 samples, one a clock cycle, after 8 cycles from the function bench's
# starting state; after 21 cycles, as that bench waits, the figures read within 0.2 dB at tt,
# slow and slow_cold and 1.3 dB higher at fast, above 100 dB (design notes)
WARM_CYCLES = 8
RECORDED = 32
SIGNAL_BIN = 5
DELAY = 40e-9


def figures(data):
    time = data["time"]
    rises, falls = measure.clock_edges(time, data["v(clk)"])
    # amplify phase k runs from rise k to the next fall
    falls = falls[falls > rises[0]]
    count = min(len(rises), len(falls))
    if count < WARM_CYCLES + RECORDED:
        raise measure.MeasureError(f"{count} amplify phases, fewer than {WARM_CYCLES + RECORDED}")
    record = slice(WARM_CYCLES, WARM_CYCLES + RECORDED)
    differential = data["v(outp)"] - data["v(outn)"]
    at_delay = measure.sample(time, differential, rises[record] + DELAY)
    at_end = measure.sample(time, differential, falls[record] - measure.EDGE_GUARD)
    return {
        "sfdr_db": model_fit.sfdr_db(at_delay, SIGNAL_BIN),
        "sfdr_end_db": model_fit.sfdr_db(at_end, SIGNAL_BIN),
        "amplitude_vpp": float(np.ptp(at_end)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sine.txt"))
    options = parser.parse_args(argv)
    names = ["time", "v(clk)", "v(outp)", "v(outn)"]
    return measure.print_figures("sine", lambda: figures(measure.read_wrdata(Path(options.file), names)))


if __name__ == "__main__":
    sys.exit(main())
