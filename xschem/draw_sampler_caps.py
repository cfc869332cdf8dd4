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

    ports = ["BSP", "BSN", "BFP", "BFN", "TP", "TN", "HP", "HN", "OUTP", "OUTN", "VSS"]
    for i, p in enumerate(ports):
        sh.port("iopin", -300, -100 + 30 * i, p)

    x0 = 0
    groups = [("CSP", 4, "TP", "BSP", "Cs side P, 4 x 125f"),
              ("CSN", 4, "TN", "BSN", "Cs side N, 4 x 125f"),
              ("CFP", 4, "TP", "BFP", "Cf side P, 4 x 125f"),
              ("CFN", 4, "TN", "BFN", "Cf side N, 4 x 125f"),
              ("CHP", 2, "HP", "OUTP", "Ch side P, 2 x 125f"),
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


def sampler(path, w_tg, ng_tg, w_sw):
    sh = Sheet()
    sh.text("jalcmx sampling network", 0, -350, 0.4)
    sh.text(WRITTEN, 0, -390, 0.3)
    ports = [("ipin", "INP"), ("ipin", "INN"), ("iopin", "OUTP"), ("iopin", "OUTN"),
             ("iopin", "XP"), ("iopin", "XN"), ("iopin", "BSP"), ("iopin", "BSN"),
             ("iopin", "BFP"), ("iopin", "BFN"), ("iopin", "TP"), ("iopin", "TN"),
             ("iopin", "HP"), ("iopin", "HN"), ("ipin", "VCMI"),
             ("ipin", "P1"), ("ipin", "P1B"), ("ipin", "P1E"),
             ("ipin", "P2"), ("ipin", "P2B"), ("ipin", "P2E"),
             ("iopin", "VDD"), ("iopin", "VSS")]
    for i, (kind, p) in enumerate(ports):
        sh.port(kind, -400, -250 + 30 * i, p)

    tg_note = "%gu in %gu fingers: under 1 kOhm at mid-rail, ss 1.14 V -40 C, clock load under 250 fF" % (w_tg, w_tg / ng_tg)
    sw_note = "%gu: about 1 kOhm near VCMI, pole above 1.5 GHz in the OTA loops, small injection" % w_sw
    x = 0
    for side in "PN":
        inp, out, bs, bf, t, h, xn = ("IN" + side, "OUT" + side, "BS" + side, "BF" + side,
                                      "T" + side, "H" + side, "X" + side)
        y = 0
        sh.text("side %s, P1" % side, x - 40, y - 100, 0.25)
        # input to Cs bottom plate
        sh.mos("nmos", "MNIS" + side, x, y, bs, "P1", inp, "VSS", w_tg, ng_tg, tg_note)
        sh.mos("pmos", "MPIS" + side, x + 200, y, bs, "P1B", inp, "VDD", w_tg, ng_tg, "TG PMOS, equal to NMOS for balanced injection")
        # input to Cf bottom plate
        sh.mos("nmos", "MNIF" + side, x + 400, y, bf, "P1", inp, "VSS", w_tg, ng_tg, tg_note)
        sh.mos("pmos", "MPIF" + side, x + 600, y, bf, "P1B", inp, "VDD", w_tg, ng_tg, "TG PMOS, equal to NMOS for balanced injection")
        # top plate to VCMI on the early phase
        sh.mos("nmos", "MNTV" + side, x + 800, y, t, "P1E", "VCMI", "VSS", w_sw, 1, sw_note)
        # hold plate to OTA input
        sh.mos("nmos", "MNHX" + side, x + 1000, y, h, "P1", xn, "VSS", w_sw, 1, sw_note)

        y = 250
        sh.text("side %s, P2" % side, x - 40, y - 100, 0.25)
        # Cf bottom plate to output
        sh.mos("nmos", "MNFO" + side, x, y, out, "P2", bf, "VSS", w_tg, ng_tg, tg_note)
        sh.mos("pmos", "MPFO" + side, x + 200, y, out, "P2B", bf, "VDD", w_tg, ng_tg, "TG PMOS, equal to NMOS for balanced injection")
        # top plate to OTA input
        sh.mos("nmos", "MNTX" + side, x + 400, y, t, "P2", xn, "VSS", w_sw, 1, sw_note)
        # hold plate to VCMI on the early phase
        sh.mos("nmos", "MNHV" + side, x + 600, y, h, "P2E", "VCMI", "VSS", w_sw, 1, sw_note)
        x += 1400

    # Cs short across the pair, odd finger count so both sides see equal junctions
    y = 550
    sh.text("P2, Cs bottom plates shorted across the pair", -40, y - 100, 0.25)
    sh.mos("nmos", "MNSH", 0, y, "BSP", "P2", "BSN", "VSS", w_tg, ng_tg,
           "same TG as the others, odd ng keeps BSP and BSN junctions equal")
    sh.mos("pmos", "MPSH", 200, y, "BSP", "P2B", "BSN", "VDD", w_tg, ng_tg, "TG PMOS, equal to NMOS")

    # wire estimates
    y = 850
    sh.text("Wire estimates (not MIM)", -40, y - 100, 0.25)
    loads = [("P1", "8f"), ("P1B", "8f"), ("P2", "8f"), ("P2B", "8f"), ("P1E", "4f"), ("P2E", "4f"),
             ("TP", "3f"), ("TN", "3f"), ("XP", "3f"), ("XN", "3f"), ("HP", "3f"), ("HN", "3f")]
    for k, (net, value) in enumerate(loads):
        sh.capa("CW" + net, 160 * k, y, net, "VSS", value, "wire estimate")
    sh.write(path)


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "xschem"

    # write both sheets with the transmission gates at 45 um in five fingers and 2 um NMOS switches
    caps(folder + "/jalcmx_caps.sch", "9.075u")
    sampler(folder + "/jalcmx_sampler.sch", 45.0, 5, 2.0)
    print(f"wrote {folder}/jalcmx_caps.sch and {folder}/jalcmx_sampler.sch")
