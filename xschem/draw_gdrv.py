#!/usr/bin/env python3
"""Gain-bank switch driver schematic writer

jalcmx_gdrv gates the static group and Miller selects of jalcmx_ctrl with the clock phases.
Every transmission-gate signal is Y = Pk.E + C (an AOI21 and its drivers), so every gated group
switch sees the same delay from the clock generator's phase and the non-overlap of P1 and P2
carries over to the groups. Group 4 always samples, so its input gates take P1 and P1B directly;
the sampling instant is set by the top-plate switch on P1E in any case. The Miller switches are NMOS only and take NAND(P2, E) through two
inverters, so a segment that stays on at a code never opens in the gaps between the phases.
"""
import sys

import sheet

devices = []   # (name, kind, w, l, ng, d, g, s, reason)
caps = []      # (name, a, b, value_f, reason)


def mos(name, kind, w, d, g, s, reason, ng=1, l=0.13):
    devices.append((name, kind, w, l, ng, d, g, s, reason))


def inv(name, a, y, wn, wp, reason, ngn=1, ngp=1):
    mos("MN" + name, "n", wn, y, a, "VSS", reason, ngn)
    mos("MP" + name, "p", wp, y, a, "VDD", "2.3x NMOS for equal edges", ngp)


def aoi21(name, a, b, c, y):
    """y = not(a.b + c); a is the clock phase, next to the output in the NMOS stack."""
    mid, top = y + "_s", y + "_t"
    mos("MN%sA" % name, "n", 1.0, y, a, mid, "series pair, same pull-down as the clock generator's NAND")
    mos("MN%sB" % name, "n", 1.0, mid, b, "VSS", "series pair")
    mos("MN%sC" % name, "n", 0.5, y, c, "VSS", "static input, speed not needed")
    mos("MP%sC" % name, "p", 3.0, top, c, "VDD", "series with the parallel pair, 3x for the rise")
    mos("MP%sA" % name, "p", 3.0, y, a, top, "parallel pair under the static input")
    mos("MP%sB" % name, "p", 3.0, y, b, top, "parallel pair under the static input")


def drivers(tag, src, out, out_b, drive, reason):
    """out = not src through one driver; out_b = src through a small inverter and a driver.

    out_b lags out by one small inverter (about 30 ps), well inside the non-overlap of P1 and P2.
    """
    t = tag.lower()
    ng = 2 if drive > 2 else 1
    inv("%sY" % tag, src, out, drive, 2.3 * drive, reason, ngn=ng, ngp=2 * ng)
    inv("%sI" % tag, src, t + "_i", max(0.5, drive / 4), 2.3 * max(0.5, drive / 4), "fan-out 4 into the complement's driver")
    inv("%sYB" % tag, t + "_i", out_b, drive, 2.3 * drive, reason, ngn=ng, ngp=2 * ng)
    caps.append(("CW" + out, out, "VSS", 6, "wire estimate, route to the group's switches"))
    caps.append(("CW" + out_b, out_b, "VSS", 6, "wire estimate, route to the group's switches"))


# Transmission-gate signals: name, phase, select, static term, driver NMOS width
# The driver scales with the gate width it drives, 6 um for 45 um a side as the clock generator's
# driver into the same load.
TG = [
    ("S1", "P1", "GS1", "VSS", 6.0, "input gates of groups 1 to 3 (52.5 um a side), as P1's driver"),
    ("F1", "P2", "GF1", "VSS", 2.0, "flip gates of group 1 (15 um a side)"),
    ("F3", "P2", "GF3", "VSS", 3.0, "flip gates of group 3 (22.5 um a side), half of group 4's"),
    ("F4", "P2", "GF4", "VSS", 6.0, "flip gates of group 4 (45 um a side), as P2's driver"),
    ("R1", "P2", "GR1", "GSH", 1.0, "one short gate of 15 um"),
    ("R2", "P2", "VDD", "GSH", 1.0, "one short gate of 15 um"),
    ("R3", "P2", "GR3", "GSH", 1.5, "one short gate of 22.5 um"),
    ("R4", "P2", "GR4", "VSS", 3.0, "one short gate of 45 um"),
]
for name, phase, sel, static, drive, reason in TG:
    aoi21(name, phase, sel, static, name.lower() + "_n")
    drivers(name, name.lower() + "_n", name, name + "B", drive,
             "%g um: %s" % (drive, reason))

# Miller switch gates: high except in the amplify phase of a code that drops the segment
for name, sel, reason in (("MGB", "GF1", "segment B drops out at gain 8"),
                          ("MGC", "GR4", "segment C drops out at gains 4 and 8")):
    n = name.lower() + "_n"
    mos("MN%sA" % name, "n", 1.0, n, "P2", n + "_s", "series pair, as in the AOI21s")
    mos("MN%sB" % name, "n", 1.0, n + "_s", sel, "VSS", "series pair: " + reason)
    mos("MP%sA" % name, "p", 1.5, n, "P2", "VDD", "parallel pair")
    mos("MP%sB" % name, "p", 1.5, n, sel, "VDD", "parallel pair")
    inv(name + "1", n, n + "_b", 0.7, 1.6, "fan-out 3 into the driver")
    inv(name + "2", n + "_b", name, 2.0, 4.6, "drives the 2 x 20 um NMOS gates of one segment pair")
    caps.append(("CW" + name, name, "VSS", 6, "wire estimate, route to the Miller switches"))

PORTS = [("P1", "ipin"), ("P2", "ipin"), ("GS1", "ipin"), ("GSH", "ipin"), ("GF1", "ipin"),
         ("GR1", "ipin"), ("GF3", "ipin"), ("GR3", "ipin"), ("GF4", "ipin"), ("GR4", "ipin")]
PORTS += [(n + s, "opin") for n, *_ in TG for s in ("", "B")]
PORTS += [("MGB", "opin"), ("MGC", "opin"), ("VDD", "iopin"), ("VSS", "iopin")]

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "xschem/jalcmx_gdrv.sch", "draw_gdrv.py",
            "jalcmx gain-bank switch driver", PORTS, devices, caps)
