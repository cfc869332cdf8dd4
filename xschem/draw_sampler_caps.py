#!/usr/bin/env python3
"""Sampling network and gain capacitor schematic writer"""
import sys

HEAD = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
WRITTEN = "Written by xschem/draw_sampler_caps.py, edit that script instead"
MOSFMT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


class Sheet:
    def __init__(self):
        self.lines = [HEAD.rstrip("\n")]
        self.nlab = 0

    def text(self, s, x, y, size=0.2):
        self.lines.append("T {%s} %g %g 0 0 %g %g {}" % (s, x, y, size, size))

    def label(self, x, y, net, flip=False):
        self.nlab += 1
        rot = "2 0" if flip else "0 0"
        self.lines.append("C {lab_pin.sym} %g %g %s {name=l%d sig_type=std_logic lab=%s}"
                          % (x, y, rot, self.nlab, net))

    def port(self, kind, x, y, net):
        self.nlab += 1
        self.lines.append("C {%s.sym} %g %g 0 0 {name=p%d lab=%s}" % (kind, x, y, self.nlab, net))

    def cmim(self, name, x, y, top, bottom, w, note=None):
        self.lines.append("C {sg13g2_pr/cap_cmim.sym} %g %g 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X\nformat=\"@spiceprefix@name @pinlist @model w=@w l=@l\"}"
                          % (x, y, name, w, w))
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        if note:
            self.text(note, x + 30, y + 40, 0.15)

    def capa(self, name, x, y, net, ref, value, note):
        self.lines.append("C {capa.sym} %g %g 0 0 {name=%s m=1 value=%s footprint=1206 device=\"wire estimate\"}"
                          % (x, y, name, value))
        self.label(x, y - 30, net)
        self.label(x, y + 30, ref)
        self.text(note, x + 20, y + 35, 0.15)

    def mos(self, kind, name, x, y, d, g, s, b, w, ng, note):
        wf = w / ng
        z1, z2 = 0.34, 0.38
        if ng == 1:
            asd = wf * z1
            psd = 2 * (wf + z1)
            a_s = a_d = asd
            p_s = p_d = psd
        elif ng % 2:
            a_s = a_d = wf * (z1 + (ng - 1) / 2 * z2)
            p_s = p_d = 2 * (wf * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        else:
            a_s = wf * (2 * z1 + (ng - 2) / 2 * z2)
            a_d = wf * z2 / 2 * ng
            p_s = 2 * (wf * (2 + (ng - 2) / 2) + 2 * z1 + (ng - 2) / 2 * z2)
            p_d = (wf + z2) * ng
        model = "sg13_lv_" + kind
        self.lines.append(
            "C {sg13g2_pr/%s.sym} %g %g 0 0 {name=%s l=0.13u w=%gu ng=%d m=1 model=%s spiceprefix=X\n%s\n"
            "as=%.4gp ad=%.4gp ps=%.4gu pd=%.4gu}"
            % (model, x, y, name, w, ng, model, MOSFMT, a_s, a_d, p_s, p_d))
        dy = -30 if kind == "nmos" else 30
        self.label(x + 20, y + dy, d, flip=True)
        self.label(x + 20, y - dy, s, flip=True)
        self.label(x - 20, y, g)
        self.label(x + 20, y, b, flip=True)
        self.text(note, x - 40, y + 45, 0.15)

    def write(self, path):
        with open(path, "w") as f:
            f.write("\n".join(self.lines) + "\n")


def caps(path, unit_w):
    sh = Sheet()
    sh.text("jalcmx gain capacitors", 0, -300, 0.4)
    sh.text(WRITTEN, 0, -340, 0.3)
    sh.text("c0 is the MIM top plate (TopMetal1 side, no substrate parasitic) and goes to T and H.", 0, -250)
    sh.text("c1 is the Metal5 bottom plate and goes to the driven nodes.", 0, -225)
    sh.text("Units are %s x %s, 125 fF each. 20 active units in a 4 x 5 centroid, ringed to 6 x 7, so 22 dummies." % (unit_w, unit_w), 0, -200)
    sh.text("Each side's eight units form the gain bank's groups of 1, 1, 2 and 4 units (G1 to G4).", 0, -175)

    ports = ["B1P", "B2P", "B3P", "B4P", "B1N", "B2N", "B3N", "B4N", "TP", "TN", "HP", "HN",
             "OUTP", "OUTN", "VSS"]
    for i, p in enumerate(ports):
        sh.port("iopin", -300, -100 + 30 * i, p)

    x0 = 0
    groups = []
    for side in "PN":
        for g, count, use in ((1, 1, "flips at gain 8"), (2, 1, "never flips"),
                              (3, 2, "flips at gain 4"), (4, 4, "flips at gains 1 and 2")):
            groups.append(("C%d%s" % (g, side), count, "T" + side, "B%d%s" % (g, side),
                           "group %d side %s, %d x 125f, %s" % (g, side, count, use)))
    groups += [("CHP", 2, "HP", "OUTP", "Ch side P, 2 x 125f"),
               ("CHN", 2, "HN", "OUTN", "Ch side N, 2 x 125f")]
    y = 0
    for prefix, count, top, bottom, note in groups:
        sh.text(note, x0 - 60, y - 60, 0.2)
        for k in range(count):
            sh.cmim("%s%d" % (prefix, k + 1), x0 + 120 * k, y, top, bottom, unit_w)
        y += 150

    sh.text("Dummy ring, both plates on VSS", x0 - 60, y - 60, 0.2)
    for k in range(22):
        col, row = k % 11, k // 11
        sh.cmim("CD%d" % (k + 1), x0 + 120 * col, y + 150 * row, "VSS", "VSS", unit_w)
    sh.write(path)


# the gain bank's groups: number, units, and whether the group has a flip switch
GROUPS = ((1, 1, True), (2, 1, False), (3, 2, True), (4, 4, True))

# transmission gates of a group: width (um), fingers and reason
# A unit's share of the 4-unit group's 45 um would be 11.25 um, 840 Ohm at slow, so the small
# groups get more than their share to keep every gate under 1 kOhm with margin.
GATES = {1: (15.0, 3, "15u for one unit: about 630 Ohm at slow, under the 1 kOhm row, RC under the 4-unit group's"),
         2: (22.5, 3, "22.5u for two units: half the 4-unit group's, equal RC"),
         4: (45.0, 5, "45u in five fingers: under 1 kOhm at mid-rail, ss 1.14 V -40 C, clock load under 250 fF")}


def sampler(path, w_sw):
    sh = Sheet()
    sh.text("jalcmx sampling network with the gain bank's group switches", 0, -350, 0.4)
    sh.text(WRITTEN, 0, -390, 0.3)
    sh.text("Each group's switches are driven by jalcmx_gdrv: S (input, sample phase), F (flip to the"
            " output, amplify phase) and R (short across the pair).", 0, -320, 0.2)
    ports = [("ipin", "INP"), ("ipin", "INN"), ("iopin", "OUTP"), ("iopin", "OUTN"),
             ("iopin", "XP"), ("iopin", "XN")]
    ports += [("iopin", "B%d%s" % (g, side)) for side in "PN" for g, _, _ in GROUPS]
    ports += [("iopin", "TP"), ("iopin", "TN"), ("iopin", "HP"), ("iopin", "HN"), ("ipin", "VCMI"),
              ("ipin", "P1"), ("ipin", "P1E"), ("ipin", "P2"), ("ipin", "P2E")]
    ports.insert(ports.index(("ipin", "P1E")), ("ipin", "P1B"))
    ports += [("ipin", "S1H"), ("ipin", "S1B"), ("ipin", "S4H")]
    for name in ("F1", "F3", "F4", "R1", "R2", "R3", "R4"):
        ports += [("ipin", name), ("ipin", name + "B")]
    ports += [("iopin", "VDD"), ("iopin", "VSS")]
    for i, (kind, p) in enumerate(ports):
        sh.port(kind, -400, -250 + 30 * i, p)

    sw_note = "%gu: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection" % w_sw
    x = 0
    for side in "PN":
        inp, out, t, h, xn = "IN" + side, "OUT" + side, "T" + side, "H" + side, "X" + side
        y = 0
        sh.text("side %s, P1" % side, x - 40, y - 100, 0.25)
        col = 0
        for g, units, flips in GROUPS:
            w, ng, note = GATES[units]
            # group 4 samples at every code; the NMOS gates swing to VPP
            sel, selb = ("S4H", "P1B") if g == 4 else ("S1H", "S1B")
            bot = "B%d%s" % (g, side)
            # input to the group's bottom plate
            # The NMOS is half the PMOS's width, because its gate swings to VPP and every micron
            # of it loads the pump; the top plate opens first, so injection does not need balance.
            sh.mos("nmos", "MNI%d%s" % (g, side), x + 200 * col, y, bot, sel, inp, "VSS", w / 2, ng,
                   "%gu on VPP: the gate's overdrive at mid-rail, half the PMOS" % (w / 2))
            sh.mos("pmos", "MPI%d%s" % (g, side), x + 200 * col + 200, y, bot, selb, inp, "VDD", w, ng, note)
            col += 2
        # top plate to VCMI on the early phase
        sh.mos("nmos", "MNTV" + side, x + 200 * col, y, t, "P1E", "VCMI", "VSS", w_sw, 1, sw_note)
        # hold plate to OTA input
        sh.mos("nmos", "MNHX" + side, x + 200 * col + 200, y, h, "P1", xn, "VSS", w_sw, 1, sw_note)

        y = 250
        sh.text("side %s, P2" % side, x - 40, y - 100, 0.25)
        col = 0
        for g, units, flips in GROUPS:
            if not flips:
                continue
            w, ng, _ = GATES[units]
            bot = "B%d%s" % (g, side)
            # group bottom plate to the output when the group is Cf
            sh.mos("nmos", "MNF%d%s" % (g, side), x + 200 * col, y, out, "F%d" % g, bot, "VSS", w, ng,
                   "%gu: as the group's input gate, in the feedback path" % w)
            sh.mos("pmos", "MPF%d%s" % (g, side), x + 200 * col + 200, y, out, "F%dB" % g, bot, "VDD", w, ng,
                   "TG PMOS, equal to NMOS for balanced injection")
            col += 2
        # top plate to OTA input
        sh.mos("nmos", "MNTX" + side, x + 200 * col, y, t, "P2", xn, "VSS", w_sw, 1, sw_note)
        # hold plate to VCMI on the early phase
        sh.mos("nmos", "MNHV" + side, x + 200 * col + 200, y, h, "P2E", "VCMI", "VSS", w_sw, 1, sw_note)
        x += 2000

    # each group's bottom plates shorted across the pair when the group is Cs, odd finger count so
    # that both sides see equal junctions
    y = 550
    sh.text("Group bottom plates shorted across the pair (Cs in P2, and groups 1 to 3 at gain 1)", -40, y - 100, 0.25)
    for k, (g, units, flips) in enumerate(GROUPS):
        w, ng, _ = GATES[units]
        sh.mos("nmos", "MNR%d" % g, 400 * k, y, "B%dP" % g, "R%d" % g, "B%dN" % g, "VSS", w, ng,
               "same TG as the group's others, odd ng keeps both sides' junctions equal")
        sh.mos("pmos", "MPR%d" % g, 400 * k + 200, y, "B%dP" % g, "R%dB" % g, "B%dN" % g, "VDD", w, ng,
               "TG PMOS, equal to NMOS")

    # wire estimates
    y = 850
    sh.text("Wire estimates (not MIM)", -40, y - 100, 0.25)
    loads = [("P1", "6f"), ("P1B", "6f"), ("P2", "4f"), ("P1E", "4f"), ("P2E", "4f"),
             ("TP", "3f"), ("TN", "3f"), ("XP", "3f"), ("XN", "3f"), ("HP", "3f"), ("HN", "3f")]
    for k, (net, value) in enumerate(loads):
        sh.capa("CW" + net, 160 * k, y, net, "VSS", value, "wire estimate")
    sh.write(path)


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "xschem"

    # write both sheets with 2 um NMOS switches on the top and hold plates
    caps(folder + "/jalcmx_caps.sch", "9.075u")
    sampler(folder + "/jalcmx_sampler.sch", 2.0)
    print(f"wrote {folder}/jalcmx_caps.sch and {folder}/jalcmx_sampler.sch")
