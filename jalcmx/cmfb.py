"""CMFB comparison figures"""
import argparse
import sys
from pathlib import Path

import numpy as np

from jalcmx import measure, netlist

COMMON_MODE = 0.6

# a differential input under this throughout a cycle counts as zero
ZERO_INPUT_V = 0.01

# a sampled differential input above this counts as full scale
FULL_SCALE_INPUT_V = 0.2

# the switching transients at the output die out within this time after a clock edge
SETTLED_GUARD_S = 5e-9

# common-mode errors inside this window give the convergence factor
CONVERGENCE_WINDOW_V = (10e-3, 0.1e-3)



def cycle_ripples(time, clock, outp, outn, inp, inn, guard=0.0):
    """Peak-to-peak output common mode of each whole cycle, from one falling clock edge to the next.

    Points less than guard after either clock edge are left out. Returns the ripples with the
    sampled differential input of each cycle, read at the end of its sample phase, and the
    largest differential input seen anywhere in it."""
    level = 0.5 * clock.max()
    falls = measure.crossings(time, clock, level, "fall")
    rises = measure.crossings(time, clock, level, "rise")
    common = 0.5 * (outp + outn)
    differential = np.abs(inp - inn)
    ripples, sampled, largest = [], [], []
    for start, end in zip(falls[:-1], falls[1:]):
        inside = (time >= start) & (time <= end)
        rise = rises[(rises > start) & (rises < end)]
        if rise.size != 1 or np.count_nonzero(inside) < 3:
            raise measure.MeasureError(f"the cycle from {start * 1e9:.1f} ns has {rise.size} rising edges or too few points")
        kept = inside & ~((time >= start) & (time < start + guard)) & ~((time >= rise[0]) & (time < rise[0] + guard))
        if np.count_nonzero(kept) < 3:
            raise measure.MeasureError(f"the guard of {guard * 1e9:g} ns leaves too few points in the cycle from {start * 1e9:.1f} ns")
        ripples.append(np.ptp(common[kept]))
        sampled.append(measure.sample(time, differential, [rise[0] - measure.EDGE_GUARD])[0])
        largest.append(differential[inside].max())
    return np.array(ripples), np.array(sampled), np.array(largest)


def ripple_figures(data, guard=SETTLED_GUARD_S):
    """Common-mode ripple in the last whole zero-input cycle and the worst over the full-scale cycles, in mV.

    Each is given over the whole cycle and again without the switching transients, leaving out
    guard after each clock edge."""
    result = {}
    for suffix, skipped in (("", 0.0), ("_settled", guard)):
        ripples, sampled, largest = cycle_ripples(
            data["time"], data["v(clk)"], data["v(outp)"], data["v(outn)"], data["v(inp)"], data["v(inn)"], skipped)
        zero = np.nonzero(largest < ZERO_INPUT_V)[0]
        full = np.nonzero(sampled > FULL_SCALE_INPUT_V)[0]
        if zero.size == 0:
            raise measure.MeasureError("no whole cycle at zero input")
        if full.size == 0:
            raise measure.MeasureError("no whole cycle at full scale")
        result[f"cm_ripple_zero{suffix}_mv"] = float(ripples[zero[-1]]) * 1e3
        result[f"cm_ripple_full{suffix}_mv"] = float(ripples[full].max()) * 1e3
    return result


def convergence_factor(errors, window=CONVERGENCE_WINDOW_V):
    """Factor by which the common-mode error shrinks each cycle, from per-cycle errors in order.

    The factor is the geometric mean over the cycles from the first error inside the window's
    upper bound to the last one above its lower bound."""
    magnitude = np.abs(np.asarray(errors, dtype=float))
    upper, lower = window
    below = np.nonzero(magnitude < upper)[0]
    if below.size == 0:
        raise measure.MeasureError(f"the common-mode error never falls under {upper * 1e3:g} mV")
    first = below[0]
    above = np.nonzero(magnitude[first:] > lower)[0]
    if above.size < 2:
        raise measure.MeasureError(f"fewer than two cycles between {upper * 1e3:g} and {lower * 1e3:g} mV")
    last = first + above[-1]
    return float((magnitude[last] / magnitude[first]) ** (1.0 / (last - first)))


def convergence_figures(data):
    """Common-mode convergence factor per cycle after enable, against the last cycle's common mode,
    and the common mode less 0.6 V at the ends of the last amplify and sample phases, in mV."""
    time = data["time"]
    level, enabled = measure.enable_edge(time, data["v(clk)"], data["v(en)"])
    falls = measure.crossings(time, data["v(clk)"], level, "fall")
    rises = measure.crossings(time, data["v(clk)"], level, "rise")
    ends = falls[falls > enabled] - measure.EDGE_GUARD
    if ends.size < 10:
        raise measure.MeasureError(f"{ends.size} cycles after enable, too few")
    common = 0.5 * (measure.sample(time, data["v(outp)"], ends) + measure.sample(time, data["v(outn)"], ends))
    drift = measure.drift_per_cycle(common[-4:])
    if drift > measure.SETTLED_DRIFT_V:
        raise measure.MeasureError(f"common mode still moves {drift * 1e3:.3f} mV per cycle at the end")

    # read the steady common mode at the ends of the last two phases
    last_sample = rises[(rises > ends[-2]) & (rises < ends[-1])] - measure.EDGE_GUARD
    if last_sample.size != 1:
        raise measure.MeasureError("no sample phase ends inside the last cycle")
    sample_common = 0.5 * (measure.sample(time, data["v(outp)"], last_sample) + measure.sample(time, data["v(outn)"], last_sample))
    return {
        "cm_convergence_per_cycle": convergence_factor(common[:-1] - common[-1]),
        "cm_amplify_mv": float(common[-1] - COMMON_MODE) * 1e3,
        "cm_sample_mv": float(sample_common[0] - COMMON_MODE) * 1e3,
    }


def capacitor_area_um2(text, name):
    """Total cap_cmim area of a subcircuit, from each instance's w, l and m, in um2."""
    area = 0.0
    capacitors = [parameters for _, parameters in netlist.instances(netlist.subcircuit_lines(text, name), "cap_cmim")]
    if not capacitors:
        raise measure.MeasureError(f"subcircuit {name} has no cap_cmim")
    for parameters in capacitors:
        if "w" not in parameters or "l" not in parameters:
            raise measure.MeasureError(f"a cap_cmim of {name} lacks w or l")
        area += parameters["w"] * parameters["l"] * parameters.get("m", 1.0) * 1e12
    return area


def switch_figures(text, name):
    """Number of switches and their total gate width in um, over both sg13_lv device types."""
    body = netlist.subcircuit_lines(text, name)
    devices = [parameters for kind in ("sg13_lv_nmos", "sg13_lv_pmos") for _, parameters in netlist.instances(body, kind)]
    if not devices:
        raise measure.MeasureError(f"subcircuit {name} has no transistor")
    if any("w" not in parameters for parameters in devices):
        raise measure.MeasureError(f"a transistor of {name} lacks w")
    count = sum(parameters.get("m", 1.0) for parameters in devices)
    width = sum(parameters["w"] * parameters.get("m", 1.0) for parameters in devices) * 1e6
    return {"switches": count, "switch_width_um": width}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--function", help="wrdata file of the function bench")
    parser.add_argument("--startup", help="wrdata file of the start-up bench")
    parser.add_argument("--netlist", help="netlist that holds the CMFB subcircuit")
    parser.add_argument("--cell", default="jalcmx_cmfb", help="name of the CMFB subcircuit")
    options = parser.parse_args(argv)
    if not (options.function or options.startup or options.netlist):
        parser.error("give at least one of --function, --startup and --netlist")

    def compute():
        result = {}
        if options.function:
            names = ["time", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
            result.update(ripple_figures(measure.read_wrdata(Path(options.function), names)))
        if options.startup:
            names = ["time", "v(clk)", "v(en)", "v(outp)", "v(outn)"]
            result.update(convergence_figures(measure.read_wrdata(Path(options.startup), names)))
        if options.netlist:
            path = Path(options.netlist)
            if not path.is_file():
                raise measure.MeasureError(f"{path}: no such file")
            text = path.read_text()
            result["capacitor_area_um2"] = capacitor_area_um2(text, options.cell)
            result.update(switch_figures(text, options.cell))
        return result

    return measure.print_figures("cmfb", compute)


if __name__ == "__main__":
    sys.exit(main())
