"""Start-up bench figures"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from jalcmx import measure

PERIOD = 100e-9
CYCLES = 30


def figures(data):
    time = data["time"]
    level, enabled = measure.enable_edge(time, data["v(clk)"], data["v(en)"])
    falls = measure.crossings(time, data["v(clk)"], level, "fall")
    falls = falls[falls > enabled]
    target = enabled + CYCLES * PERIOD
    judged = falls[np.argmin(np.abs(falls - target))] - measure.EDGE_GUARD
    if abs(judged + measure.EDGE_GUARD - target) > 0.1 * PERIOD:
        raise measure.MeasureError("no amplify phase ends near 30 cycles after enable")
    if falls.size < CYCLES + 8:
        raise measure.MeasureError(f"{falls.size} cycles after enable, too few to find the steady state")

    def common(times):
        return 0.5 * (measure.sample(time, data["v(outp)"], times) + measure.sample(time, data["v(outn)"], times))

    # check that the end of the record is steady
    last = falls[-4:] - measure.EDGE_GUARD
    drift = measure.drift_per_cycle(common(last))
    if drift > measure.SETTLED_DRIFT_V:
        raise measure.MeasureError(f"common mode still moves {drift * 1e3:.3f} mV per cycle at the end")

    # judge the common mode from the rise of READY on
    ready = measure.crossings(time, data["v(ready)"], level, "rise")
    ready = ready[ready > enabled]
    if ready.size != 1:
        raise measure.MeasureError(f"{ready.size} rises of READY after enable, expected one")
    edges = np.concatenate([falls, measure.crossings(time, data["v(clk)"], level, "rise")])
    after_ready = np.sort(edges[(edges > ready[0]) & (edges <= falls[-1])]) - measure.EDGE_GUARD

    # read the power-down IREF level just before enable
    idle = measure.sample(time, data["v(iref)"], [enabled - 10e-9])[0]
    steady = common(last[-1:])[0]
    return {
        "error_mv": (common([judged])[0] - steady) * 1e3,
        "ready_error_mv": measure.worst_offset(common(after_ready), steady) * 1e3,
        "ready_cycles": (ready[0] - enabled) / PERIOD,
        "steady_cm_v": steady,
        "iref_powerdown_v": idle,
        "iref_running_v": measure.sample(time, data["v(iref)"], [last[-1]])[0],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.txt"))
    options = parser.parse_args(argv)
    names = ["time", "v(clk)", "v(en)", "v(iref)", "v(outp)", "v(outn)", "v(ready)"]
    return measure.print_figures("startup", lambda: figures(measure.read_wrdata(Path(options.file), names)))


if __name__ == "__main__":
    sys.exit(main())
