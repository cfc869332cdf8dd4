#!/usr/bin/env python3
"""Gain-bank switch driver schematic writer

jalcmx_gdrv gates the static group and Miller selects of jalcmx_ctrl with the clock phases.
Every transmission-gate signal is Y = Pk.E + C (an AOI21 and its drivers), so every gated group
switch sees the same delay from the clock generator's phase and the non-overlap of P1 and P2
carries over to the groups. Group 4 always samples, so its input PMOS take P1B directly and its
input NMOS take S4H, P1 raised to VPP; the sampling instant is set by the top-plate switch on P1E
in any case.

The Miller switches and the level shift's refresh switches sit at nodes near 0.6 V, so their gates
swing from VSS to the boosted rail VPP through cross-coupled level shifters. A Miller gate is
NAND(P2, E), so a segment that stays on at a code never opens in the gaps between the phases, and
it is held low in power-down. P1H and P2H follow P1 and P2.
"""
import sys

import sheet

devices = []   # (name, kind, w, l, ng, d, g, s, reason)
caps = []      # (name, a, b, value_f, reason)
mims = []      # (name, top, bottom, w, l, reason)


def mos(name, kind, w, d, g, s, reason, ng=1, l=0.13, body=None):
    devices.append((name, kind, w, l, ng, d, g, s, reason) + ((body,) if body else ()))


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


def drivers(tag, src, out, out_b, drive, reason, boosted=None):
    """out = not src through one driver; out_b = src through a small inverter and a driver.

    out_b lags out by one small inverter (about 30 ps), well inside the non-overlap of P1 and P2.
    A boosted out, given with the reason for its shifter, swings to VPP through a level shifter fed
    from src and its inverse.
    """
    t = tag.lower()
    ng = 2 if drive > 2 else 1
    inv("%sI" % tag, src, t + "_i", max(0.5, drive / 4), 2.3 * max(0.5, drive / 4), "fan-out 4 into the complement's driver")
    inv("%sYB" % tag, t + "_i", out_b, drive, 2.3 * drive, reason, ngn=ng, ngp=2 * ng)
    caps.append(("CW" + out_b, out_b, "VSS", 6, "wire estimate, route to the group's switches"))
    if boosted:
        shifter(out, src, t + "_i", out, drive / 2, 1.15 * drive, "%g um: %s" % (drive / 2, boosted),
                first=drive / 8, pull=1.0)
        return
    inv("%sY" % tag, src, out, drive, 2.3 * drive, reason, ngn=ng, ngp=2 * ng)
    caps.append(("CW" + out, out, "VSS", 6, "wire estimate, route to the group's switches"))


def shifter(name, low, high, out, wn, wp, reason, first=0.5, pull=1.0):
    """out follows high, from VSS to VPP; low is high's complement in the VDD domain.

    The latch's high side rises only after its low side has been pulled down, so out rises later
    than it falls and two lines shifted from non-overlapping phases stay non-overlapping. Each
    pull-down works through a cascode at VDD and each latch node carries 10 fF, because the edges
    coupled into a low latch node took it 0.3 V below VSS and put 1.83 V across the latch PMOS.
    """
    t = name.lower()
    mos("MN%sLA" % name, "n", pull, t + "_as", high, "VSS", "pull-down, wins over the latch PMOS at ss, 1.14 V")
    mos("MN%sLB" % name, "n", pull, t + "_bs", low, "VSS", "pull-down, wins over the latch PMOS at ss, 1.14 V")
    mos("MN%sCA" % name, "n", pull, t + "_a", "VDD", t + "_as", "cascode, keeps the input edge off the latch node")
    mos("MN%sCB" % name, "n", pull, t + "_b", "VDD", t + "_bs", "cascode, keeps the input edge off the latch node")
    mos("MP%sLA" % name, "p", 0.3, t + "_a", t + "_b", "VPP", "weak latch, L 0.2 so the pull-down wins", l=0.2, body="VPP")
    mos("MP%sLB" % name, "p", 0.3, t + "_b", t + "_a", "VPP", "weak latch", l=0.2, body="VPP")
    for side in "ab":
        mims.append(("C%sL%s" % (name, side.upper()), t + "_" + side, "VSS", 2.6, 2.6,
                     "10 fF, holds the latch node against the other side's falling edge"))
    mos("MN%sO1" % name, "n", first, t + "_c", t + "_b", "VSS", "small load on the latch" if first <= 0.5 else "fan-out 4 into the driver")
    mos("MP%sO1" % name, "p", 2 * first, t + "_c", t + "_b", "VPP", "2x NMOS", body="VPP")
    mos("MN%sO2" % name, "n", wn, out, t + "_c", "VSS", reason)
    mos("MP%sO2" % name, "p", wp, out, t + "_c", "VPP", reason, body="VPP")
    caps.append(("CW" + out, out, "VSS", 6, "wire estimate, route to the core's switches"))


# Transmission-gate signals: name, phase, select, static term, driver NMOS width
# The driver scales with the gate width it drives, 6 um for 45 um a side as the clock generator's
# driver into the same load. The input NMOS gates swing to VPP, because at ss, 1.14 V and -40 C a
# gate at VDD leaves a switch near 0.6 V with so little overdrive that its delay follows the input
# level and makes the third harmonic.
BOOSTED = {"S1": ("S1H", "input NMOS gates of groups 1 to 3 (26.25 um a side)")}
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
    out, boosted = BOOSTED.get(name, (name, None))
    drivers(name, name.lower() + "_n", out, name + "B", drive, "%g um: %s" % (drive, reason), boosted)

# group 4's input NMOS gates, P1 raised to VPP
shifter("S4H", "P1B", "P1", "S4H", 3.0, 6.9, "3 um: input NMOS gates of group 4 (22.5 um a side)",
        first=0.75, pull=1.0)

# Miller switch gates: high except in the amplify phase of a code that drops the segment, and low
# in power-down
for name, sel, wn, reason in (("MGB", "GF1", 1.0, "segment B drops out at gain 8"),
                              ("MGC", "GR4", 2.0, "segment C drops out at gains 4 and 8")):
    n = name.lower() + "_n"
    mos("MN%sA" % name, "n", 1.0, n, "P2", n + "_s", "series pair, as in the AOI21s")
    mos("MN%sB" % name, "n", 1.0, n + "_s", sel, "VSS", "series pair: " + reason)
    mos("MP%sA" % name, "p", 1.5, n, "P2", "VDD", "parallel pair")
    mos("MP%sB" % name, "p", 1.5, n, sel, "VDD", "parallel pair")
    mos("MN%sE" % name, "n", 1.0, n + "_l", n, n + "_e", "series pair of the power-down NAND")
    mos("MN%sF" % name, "n", 1.0, n + "_e", "PDB", "VSS", "series pair of the power-down NAND")
    mos("MP%sE" % name, "p", 1.5, n + "_l", n, "VDD", "parallel pair")
    mos("MP%sF" % name, "p", 1.5, n + "_l", "PDB", "VDD", "parallel pair")
    inv(name + "1", n + "_l", n + "_h", 0.5, 1.15, "drives one latch input")
    shifter(name, n + "_l", n + "_h", name, wn, 2.3 * wn,
            "%g um: drives the %d um NMOS gates of one segment pair" % (wn, 10 * wn))

# Level-shift refresh gates: the phases raised to VPP
for phase in ("P1", "P2"):
    shifter(phase + "H", phase + "B", phase, phase + "H", 1.0, 2.3,
            "drives the eight 0.5 um refresh switches of both level shifts")

PORTS = [("P1", "ipin"), ("P1B", "ipin"), ("P2", "ipin"), ("P2B", "ipin"), ("PDB", "ipin"), ("GS1", "ipin"), ("GSH", "ipin"), ("GF1", "ipin"),
         ("GR1", "ipin"), ("GF3", "ipin"), ("GR3", "ipin"), ("GF4", "ipin"), ("GR4", "ipin")]
PORTS += [(o, "opin") for n, *_ in TG for o in (BOOSTED.get(n, (n,))[0], n + "B")]
PORTS += [("MGB", "opin"), ("MGC", "opin"), ("P1H", "opin"), ("P2H", "opin"), ("S4H", "opin"), ("VPP", "iopin"),
          ("VDD", "iopin"), ("VSS", "iopin")]

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "xschem/jalcmx_gdrv.sch", "draw_gdrv.py",
            "jalcmx gain-bank switch driver", PORTS, devices, caps, mims=mims)
