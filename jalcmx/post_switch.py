"""Mid-rail switch bench figures"""
import argparse
import os
import sys
from pathlib import Path

from jalcmx import measure

# copies in the deck, each written as NAME_node, NAME_dv, NAME_i and NAME_c
SWITCHES = ("msb", "msc", "ls_nmos", "ls_gate", "ls_vbns", "ls_vbps",
            "cmfb_out", "cmfb_vcm", "cmfb_vctrl", "cmfb_vbcm")

# the output level of the operating point, which the held loops can also leave at a rail
OUTPUT_SWITCH = "cmfb_out"
OUTPUT_LEVEL_V = 0.6
OUTPUT_WINDOW_V = 0.1

# a tenth of the 50 ns phase
PHASE_SHARE_NS = 5.0


def switch_figures(data, names=SWITCHES):
    """Level, resistance and RC of each switch from one operating point of its copy."""
    rows = {len(values) for values in data.values()}
    if rows != {1}:
        raise measure.MeasureError(f"expected one operating point, found {sorted(rows)} rows")

    figures = {}
    for name in names:
        level = float(data[f"{name}_node"][0].real)
        offset = float(data[f"{name}_dv"][0].real)
        current = float(data[f"{name}_i"][0].real)
        capacitance = float(data[f"{name}_c"][0].real)
        if offset <= 0:
            raise measure.MeasureError(f"{name}: offset of {offset:.3g} V across the copy, expected a positive one")
        if current <= 0:
            raise measure.MeasureError(f"{name}: {current:.3g} A against an offset of {offset:.3g} V")
        if capacitance <= 0:
            raise measure.MeasureError(f"{name}: capacitance of {capacitance:.3g} F")
        resistance = offset / current
        figures[f"{name}_node_v"] = level
        figures[f"{name}_ohm"] = resistance
        figures[f"{name}_rc_ns"] = resistance * capacitance * 1e9
    figures["worst_rc_ns"] = max(figures[f"{name}_rc_ns"] for name in names)
    return figures


def check_output(figures, name=OUTPUT_SWITCH):
    level = figures[f"{name}_node_v"]
    if abs(level - OUTPUT_LEVEL_V) > OUTPUT_WINDOW_V:
        raise measure.MeasureError(f"operating point has the output at {level:.3f} V")


def report(figures, names=SWITCHES):
    print(f"{'switch':<12}{'node (V)':>10}{'R (Ohm)':>12}{'RC (ns)':>10}", file=sys.stderr)
    for name in names:
        rc = figures[f"{name}_rc_ns"]
        flag = "  over a tenth of the phase" if rc > PHASE_SHARE_NS else ""
        print(f"{name:<12}{figures[f'{name}_node_v']:>10.4f}{figures[f'{name}_ohm']:>12.4g}{rc:>10.3g}{flag}",
              file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args(argv).folder)

    def compute():
        columns = [f"{name}_{kind}" for name in SWITCHES for kind in ("node", "dv", "i", "c")]
        figures = switch_figures(measure.read_wrdata(folder / "switch_op.txt", columns))
        check_output(figures)
        report(figures)
        return figures

    return measure.print_figures("switch", compute)


if __name__ == "__main__":
    sys.exit(main())
