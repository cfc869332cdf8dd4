#!/usr/bin/env python3
"""Clock generator schematic writer"""
import json
import sys

import sheet

# size table, overridable from a json file given on the command line
SIZE = {
    "nand_n": 1.0, "nand_p": 1.0,
    "inv_a_n": 0.6, "inv_a_p": 1.4,
    "nor_in_n": 0.6, "nor_in_p": 2.4,
    "nor_out_n": 1.0, "nor_out_p": 3.0,
    "dly_n": 0.3, "dly_p": 0.6, "dly_l": 0.27, "dly_stages": 4,
    "s1_n": 0.7, "s1_p": 1.6,
    "tg_n": 0.6, "tg_p": 0.6,
    "pre_n": 1.8, "pre_p": 4.2,
    "keep_n": 0.3, "keep_p": 0.6,
    "drv_n": 6.0, "drv_p": 14.0, "drv_ng_n": 2, "drv_ng_p": 4,
    "wire_out": 10, "wire_int": 2,
    "fb_r_w": 0.5, "fb_r_l": 11.5, "fb_c_w": 2.0, "fb_c_l": 1.0,
}
if len(sys.argv) > 2:
    SIZE.update(json.load(open(sys.argv[2])))


devices = []   # (name, kind, w, l, ng, d, g, s, reason)
caps = []      # (name, a, b, value_f, reason)
resistors = [] # (name, a, b, w, l, reason)


def mos(name, kind, w, l, d, g, s, reason, ng=1):
    devices.append((name, kind, w, l, ng, d, g, s, reason))


def inv(name, a, y, wn, wp, reason_n, reason_p, l=0.13, ngn=1, ngp=1):
    mos("MN" + name, "n", wn, l, y, a, "VSS", reason_n, ngn)
    mos("MP" + name, "p", wp, l, y, a, "VDD", reason_p, ngp)


def nor2(name, a, b, y, wn, wp, reason_n, reason_p):
    # input a on the PMOS next to the output
    mos("MN" + name + "A", "n", wn, 0.13, y, a, "VSS", reason_n)
    mos("MN" + name + "B", "n", wn, 0.13, y, b, "VSS", reason_n)
    mos("MP" + name + "B", "p", wp, 0.13, y + "_" + name.lower(), b, "VDD", reason_p)
    mos("MP" + name + "A", "p", wp, 0.13, y, a, y + "_" + name.lower(), reason_p)


def nand2(name, a, b, y, wn, wp, reason_n, reason_p):
    mos("MN" + name + "A", "n", wn, 0.13, y, a, y + "_" + name.lower(), reason_n)
    mos("MN" + name + "B", "n", wn, 0.13, y + "_" + name.lower(), b, "VSS", reason_n)
    mos("MP" + name + "A", "p", wp, 0.13, y, a, "VDD", reason_p)
    mos("MP" + name + "B", "p", wp, 0.13, y, b, "VDD", reason_p)


S = SIZE

# RUN gate
nand2("G", "CLK", "RUN", "clk_run_b", S["nand_n"], S["nand_p"],
      "series pair, drives one inverter and a NOR", "parallel, small input load on CLK")
inv("GI", "clk_run_b", "clk_run", S["inv_a_n"], S["inv_a_p"],
    "drives one NOR input and wire", "2.3x NMOS for equal edges")
caps.append(("CWA", "clk_run", "VSS", S["wire_int"], "wire estimate, run to the P1 branch"))
caps.append(("CWB", "clk_run_b", "VSS", S["wire_int"], "wire estimate, run to the P2 branch"))


def branch(k, request, feedback, early, early_b, late, late_b):
    req = "req%d" % k
    # feedback through an RC, whose delay moves less over the corners than gate delay
    slow_feedback = "feedback%d" % k
    resistors.append(("RF%d" % k, feedback, slow_feedback, S["fb_r_w"], S["fb_r_l"],
                      "6 kOhm, adds 0.18 ns to the non-overlap"))
    mos("MCF%d" % k, "n", S["fb_c_w"], S["fb_c_l"], "VSS", slow_feedback, "VSS",
        "gate capacitor, about 20 fF in inversion", ng=1)
    nor2("R%d" % k, request, slow_feedback, req, S["nor_in_n"], S["nor_in_p"],
         "cross-coupled NOR, drives three gates", "series pair, sets the non-overlap rise")
    # matched NOR (one input tied low) so that early and late phases rise together
    nor2("E%d" % k, req, "VSS", "early%d_b" % k, S["nor_out_n"], S["nor_out_p"],
         "copy of the late NOR, aligns rising edges", "series pair as in the late NOR")
    # delay of the late falling edge
    prev = req
    for i in range(S["dly_stages"]):
        nxt = "dly%d_%d" % (k, i + 1)
        inv("D%d%d" % (k, i + 1), prev, nxt, S["dly_n"], S["dly_p"],
            "long channel, sets the 0.3 ns early lead", "long channel, sets the 0.3 ns early lead",
            l=S["dly_l"])
        prev = nxt
    nor2("L%d" % k, req, prev, "late%d_b" % k, S["nor_out_n"], S["nor_out_p"],
         "pull-down on the request, drives splitter", "series pair, pull-up ends the phase late")
    splitter("E%d" % k, "early%d_b" % k, early, early_b)
    splitter("L%d" % k, "late%d_b" % k, late, late_b)


def splitter(tag, src, out, out_b):
    mid_a = "%s_a1" % tag.lower()
    mid_b = "%s_b1" % tag.lower()
    pre_a = "%s_a2" % tag.lower()
    pre_b = "%s_b2" % tag.lower()
    inv("S%sA1" % tag, src, mid_a, S["s1_n"], S["s1_p"],
        "one stage, matched by the pass gate", "2.3x NMOS")
    # always-on pass gate stands in for the inverter so both outputs see three stages
    mos("MNS%sB1" % tag, "n", S["tg_n"], 0.13, mid_b, "VDD", src, "delay matched to the first inverter")
    mos("MPS%sB1" % tag, "p", S["tg_p"], 0.13, mid_b, "VSS", src, "delay matched to the first inverter")
    inv("S%sA2" % tag, mid_a, pre_a, S["pre_n"], S["pre_p"],
        "fan-out 3.3 into the driver", "2.3x NMOS")
    inv("S%sB2" % tag, mid_b, pre_b, S["pre_n"], S["pre_p"],
        "fan-out 3.3 into the driver", "2.3x NMOS")
    inv("S%sKA" % tag, pre_a, pre_b, S["keep_n"], S["keep_p"],
        "weak keeper, pulls the two edges together", "weak keeper")
    inv("S%sKB" % tag, pre_b, pre_a, S["keep_n"], S["keep_p"],
        "weak keeper, pulls the two edges together", "weak keeper")
    inv("S%sA3" % tag, pre_a, out, S["drv_n"], S["drv_p"],
        "0.23 ns fall into 260 fF at slow", "0.23 ns rise into 260 fF at slow",
        ngn=S["drv_ng_n"], ngp=S["drv_ng_p"])
    inv("S%sB3" % tag, pre_b, out_b, S["drv_n"], S["drv_p"],
        "0.23 ns fall into 260 fF at slow", "0.23 ns rise into 260 fF at slow",
        ngn=S["drv_ng_n"], ngp=S["drv_ng_p"])
    caps.append(("CW" + out, out, "VSS", S["wire_out"], "wire estimate, route to the switches"))
    caps.append(("CW" + out_b, out_b, "VSS", S["wire_out"], "wire estimate, route to the switches"))


branch(1, "clk_run", "P2", "P1E", "P1EB", "P1", "P1B")
branch(2, "clk_run_b", "P1", "P2E", "P2EB", "P2", "P2B")

PORTS = [("CLK", "ipin"), ("RUN", "ipin"), ("P1", "opin"), ("P1B", "opin"),
         ("P1E", "opin"), ("P1EB", "opin"), ("P2", "opin"), ("P2B", "opin"),
         ("P2E", "opin"), ("P2EB", "opin"), ("VDD", "iopin"), ("VSS", "iopin")]


sheet.write(sys.argv[1] if len(sys.argv) > 1 else "xschem/jalcmx_clkgen.sch", "draw_clkgen.py",
            "jalcmx clock generator", PORTS, devices, caps, resistors)
