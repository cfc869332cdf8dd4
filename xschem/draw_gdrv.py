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

Z1, Z2, WMIN = 0.34, 0.38, 0.15  # um, kit defaults in sg13g2_moslv_mod.lib

devices = []   # (name, kind, w, l, ng, d, g, s, reason)
caps = []      # (name, a, b, value_f, reason)


def junction(w, ng):
    """Junction areas (p m^2) and perimeters (um) as the kit's as<=1e-50 branch."""
    wf = max(w / ng, WMIN)
    if ng % 2:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    a_s = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    a_d = wf * Z2 / 2 * ng
    p_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    p_d = (wf + Z2) * ng
    return a_s, a_d, p_s, p_d


def fmt(x):
    return ("%.4f" % x).rstrip("0").rstrip(".")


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

names = [d[0] for d in devices] + [c[0] for c in caps]
assert len(names) == len(set(names)), "duplicate instance names"


def sch():
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {Written by xschem/draw_gdrv.py, edit that script instead} 0 -200 0 0 0.3 0.3 {}"]
    out.append("T {jalcmx gain-bank switch driver} 0 -300 0 0 0.6 0.6 {}")
    for i, (name, kind) in enumerate(PORTS):
        out.append("C {%s.sym} %d -200 0 0 {name=p%d lab=%s}" % (kind, i * 120, i + 1, name))
    label = [0]

    def lab(x, y, net, flip):
        label[0] += 1
        out.append("C {lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}"
                   % (x, y, flip, label[0], net))
    cols = 8
    for i, (name, kind, w, l, ng, d, g, s, reason) in enumerate(devices):
        x = 200 + (i % cols) * 420
        y = 100 + (i // cols) * 220
        a_s, a_d, p_s, p_d = junction(w, ng)
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        body = "VSS" if kind == "n" else "VDD"
        attrs = ("name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X\n"
                 "format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m "
                 "as=@as ad=@ad ps=@ps pd=@pd\"\n"
                 "as=%sp ad=%sp ps=%su pd=%su"
                 % (name, fmt(l), fmt(w), ng, model, fmt(a_s), fmt(a_d), fmt(p_s), fmt(p_d)))
        out.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {%s}" % (model, x, y, attrs))
        dy = -30 if kind == "n" else 30
        lab(x + 20, y + dy, d, 1)
        lab(x + 20, y - dy, s, 1)
        lab(x - 20, y, g, 0)
        lab(x + 20, y, body, 1)
        out.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (reason, x - 90, y + 45))
    base = 100 + (len(devices) // cols + 1) * 220
    for i, (name, a, b, val, reason) in enumerate(caps):
        x = 200 + (i % cols) * 420
        y = base + (i // cols) * 220
        out.append("C {capa.sym} %d %d 0 0 {name=%s m=1 value=%sf footprint=1206 device=\"wire estimate\"}"
                   % (x, y, name, fmt(val)))
        lab(x, y - 30, a, 0)
        lab(x, y + 30, b, 0)
        out.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (reason, x - 90, y + 45))
    return "\n".join(out) + "\n"


target = sys.argv[1] if len(sys.argv) > 1 else "xschem/jalcmx_gdrv.sch"
open(target, "w").write(sch())
print(f"wrote {target}")
print("%d MOSFETs, %d wire caps" % (len(devices), len(caps)))
