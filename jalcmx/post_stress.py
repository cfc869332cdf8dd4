"""Boosted-rail stress bench figures"""
import argparse
import os
import sys
from pathlib import Path

from jalcmx import measure
from jalcmx.post_pump import device_stress, read_raw, transistors, worst_of

# the limits of the stress rows, which the log's list of devices over them follows
STRESS_LIMIT_V = 1.55
JUNCTION_LIMIT_V = 0.3

# nets that carry the boosted rail, as the stage top names them
BOOSTED = ("xdut.vpp", "xdut.mgb", "xdut.mgc", "xdut.p1h", "xdut.p2h", "xdut.s1h", "xdut.s4h")
PUMP = "xdut.xpump."
SUPPLIES = ("vdd", "0")


def boosted_devices(devices):
    """Every transistor of the pump, and every one with a terminal on a net of the boosted rail.

    The rail's nets are the boosted lines and every terminal other than a supply of a PMOS whose
    well sits on one of them, which takes in the inner nodes of the level shifters.
    """
    nets = set(BOOSTED)
    for name, kind, drain, gate, source, body in devices:
        if kind == "p" and body in BOOSTED:
            nets.update(net for net in (drain, gate, source) if net not in SUPPLIES)
    chosen = [device for device in devices
              if device[0].startswith(PUMP) or any(net in nets for net in device[2:])]
    if not any(device[0].startswith(PUMP) for device in chosen):
        raise measure.MeasureError("no transistor of the pump in the netlist")
    if not any(device[3] in BOOSTED[1:] for device in chosen):
        raise measure.MeasureError("no transistor gated by a boosted line in the netlist")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args(argv).folder)

    def compute():
        print("stress: reading stress.raw", file=sys.stderr)
        data = read_raw(folder / "stress.raw")
        texts = []
        for name in ("run.sp", "cells.spice"):
            if not (folder / name).is_file():
                raise measure.MeasureError(f"{folder / name}: no such file")
            texts.append((folder / name).read_text())
        devices = boosted_devices(transistors(texts))
        print(f"stress: {len(devices)} transistors on the boosted rail", file=sys.stderr)
        each = device_stress(data, devices)
        (across, worst), (forward, leaky) = worst_of(each)
        print(f"stress: largest terminal voltage {across:.3f} V on {worst}, largest junction forward "
              f"bias {forward:.3f} V on {leaky}", file=sys.stderr)
        for name, volts, bias in sorted(each, key=lambda item: -item[1]):
            if volts > STRESS_LIMIT_V or bias > JUNCTION_LIMIT_V:
                print(f"stress: over a limit: {name}, {volts:.3f} V across, {bias:.3f} V forward",
                      file=sys.stderr)
        return {"stress_v": across, "junction_v": forward, "devices": len(devices)}

    return measure.print_figures("stress", compute)


if __name__ == "__main__":
    sys.exit(main())
