#!/usr/bin/env python3
"""Boosted-rail charge pump schematic writer"""
import json
import math
import sys

import sheet

# size table, overridable from a json file given on the command line
SIZE = {
    "fly_pf": 0.8, "reservoir_pf": 6.5, "reservoir_units": 4,
    "bottom_r_l": 9.75,
    "out_p": 10.0, "pre_n": 2.0, "pre_p": 2.0,
    "dly_n": 0.3, "dly_p": 0.6, "dly_l": 0.8, "delay_r_l": 155.0, "delay_pf": 0.2,
    "drv_n": 1.0, "drv_p": 2.0,
    "ls_n": 1.0, "ls_p": 0.3, "ls_cap_pf": 0.012,
    "arm_tail_n": 1.0, "arm_in_n": 2.0, "arm_in_l": 0.2, "arm_cross_n": 1.0, "arm_cross_p": 1.0,
    "arm_reset_p": 0.5, "arm_inv_n": 1.0, "arm_inv_p": 0.5,
    "tg_n": 0.5, "ff_n": 0.5, "ff_p": 1.0, "keep_n": 0.3, "keep_p": 0.3, "keep_l": 0.5,
    "pre_in_n": 4.0, "pre_in_l": 0.5, "pre_head_p": 1.0,
    "pre_load_l": 250.0, "pre_tail_l": 110.0,
    "divider_l": 67.6, "divider_top_segments": 3, "divider_bottom_segments": 2,
    "divider_switch_p": 2.0, "divider_trim": 1.010,
    "park_p": 2.0,
    "gate_n": 0.6, "gate_p": 1.0, "slow_n": 0.3, "slow_l": 1.5,
}
if len(sys.argv) > 2:
    SIZE.update(json.load(open(sys.argv[2])))
S = SIZE

devices = []    # (name, kind, w, l, ng, d, g, s, reason[, body])
caps = []       # (name, a, b, value_f, reason)
resistors = []  # (name, a, b, w, l, reason[, model])
mims = []       # (name, top, bottom, w, l, reason)


def mos(name, kind, w, d, g, s, reason, l=0.13, ng=1, body=None):
    devices.append((name, kind, w, l, ng, d, g, s, reason) + ((body,) if body else ()))


def inv(name, a, y, wn, wp, reason, l=0.13):
    mos("MN" + name, "n", wn, y, a, "VSS", reason, l)
    mos("MP" + name, "p", wp, y, a, "VDD", "pull-up, %gx the NMOS" % (wp / wn), l)


def mim(name, top, bottom, farads_pf, reason):
    side = math.sqrt(farads_pf * 1e3 / 1.5)
    mims.append((name, top, bottom, round(side, 2), round(side, 2), reason))


# clock gating: the comparators stop, reset, while PD is high
mos("MNGA", "n", S["gate_n"], "clk_r_b", "CLK", "clk_r_s", "series pair, one inverter load")
mos("MNGB", "n", S["gate_n"], "clk_r_s", "PDB", "VSS", "series pair")
mos("MPGA", "p", S["gate_p"], "clk_r_b", "CLK", "VDD", "parallel pair")
mos("MPGB", "p", S["gate_p"], "clk_r_b", "PDB", "VDD", "parallel pair")
inv("GR", "clk_r_b", "clk_r", S["gate_n"], S["gate_p"], "drives one comparator's clock, about 8 fF")
mos("MNGC", "n", S["gate_n"], "clk_f", "CLK", "VSS", "parallel pair, drives one comparator's clock")
mos("MNGD", "n", S["gate_n"], "clk_f", "PD", "VSS", "parallel pair")
mos("MPGD", "p", 2 * S["gate_p"], "clk_f_s", "PD", "VDD", "series pair, twice the width")
mos("MPGC", "p", 2 * S["gate_p"], "clk_f", "CLK", "clk_f_s", "series pair, twice the width")

# divider: 0.4 VPP against VCM
# Its switch sits at the top, so FB rests at VSS in power-down and the first decisions pump.
# FB has no speed-up capacitors: its own 40 fF settle in 10 ns, and a larger capacitance would
# still be catching up from VSS when VPP reaches its level after power-down.
segments = S["divider_top_segments"] + S["divider_bottom_segments"]
nodes = ["div_top"] + ["div%d" % k for k in range(1, S["divider_top_segments"])] + ["FB"]
nodes += ["div%d" % k for k in range(S["divider_top_segments"], segments - 1)] + ["VSS"]
lengths = [S["divider_l"]] * S["divider_top_segments"] + [S["divider_l"] * S["divider_trim"]] * S["divider_bottom_segments"]
for k in range(segments):
    resistors.append(("RD%d" % (k + 1), nodes[k], nodes[k + 1], 0.5, lengths[k],
                      "200 kOhm unit, 1.5 uA at 1.5 V", "rhigh"))
mos("MPD", "p", S["divider_switch_p"], "div_top", "gpd_x", "VPP",
    "opens the divider in power-down, 2 kOhm against 600 kOhm above FB", body="VPP")

# preamplifier: isolates VCM and FB from the comparators' kickback and lifts their common mode
mos("MPPH", "p", S["pre_head_p"], "pre_top", "PD", "VDD", "power-down switch, under 1 uA through it")
resistors.append(("RPA", "pre_top", "pre_a", 0.5, S["pre_load_l"], "740 kOhm load, gain of 5 to 10", "rhigh"))
resistors.append(("RPB", "pre_top", "pre_b", 0.5, S["pre_load_l"], "740 kOhm load, gain of 5 to 10", "rhigh"))
mos("MNPA", "n", S["pre_in_n"], "pre_a", "FB", "pre_tail", "weak inversion at 0.6 V, ss and -40 C", S["pre_in_l"])
mos("MNPB", "n", S["pre_in_n"], "pre_b", "VCM", "pre_tail", "weak inversion at 0.6 V, ss and -40 C", S["pre_in_l"])
resistors.append(("RPT", "pre_tail", "VSS", 0.5, S["pre_tail_l"], "325 kOhm tail, no headroom for a mirror at 0.6 V", "rhigh"))


def comparator(tag, clock, decision, reason):
    """StrongARM latch that evaluates while clock is high; decision rises when VPP is low."""
    t = tag.lower()
    tail, x1, x2, o1, o2 = (f"{t}_{n}" for n in ("tail", "x1", "x2", "o1", "o2"))
    mos(f"MN{tag}T", "n", S["arm_tail_n"], tail, clock, "VSS", "clocked tail")
    mos(f"MN{tag}1", "n", S["arm_in_n"], x1, "pre_a", tail, "input pair, common mode near 0.9 V", S["arm_in_l"])
    mos(f"MN{tag}2", "n", S["arm_in_n"], x2, "pre_b", tail, "input pair, common mode near 0.9 V", S["arm_in_l"])
    mos(f"MN{tag}3", "n", S["arm_cross_n"], o1, o2, x1, "latch")
    mos(f"MN{tag}4", "n", S["arm_cross_n"], o2, o1, x2, "latch")
    mos(f"MP{tag}5", "p", S["arm_cross_p"], o1, o2, "VDD", "latch")
    mos(f"MP{tag}6", "p", S["arm_cross_p"], o2, o1, "VDD", "latch")
    mos(f"MP{tag}7", "p", S["arm_reset_p"], o1, clock, "VDD", "reset")
    mos(f"MP{tag}8", "p", S["arm_reset_p"], o2, clock, "VDD", "reset")
    mos(f"MP{tag}9", "p", S["arm_reset_p"], x1, clock, "VDD", "reset")
    mos(f"MP{tag}10", "p", S["arm_reset_p"], x2, clock, "VDD", "reset")
    inv(f"{tag}O", o1, decision, S["arm_inv_n"], S["arm_inv_p"], reason + ", low threshold ignores the latch's common-mode dip")
    inv(f"{tag}D", o2, f"{t}_dummy", S["arm_inv_n"], S["arm_inv_p"], "balances the latch's load")


def tg(name, a, b, on_n, on_p, reason, w=None):
    """Transmission gate between a and b, on while on_n is high and on_p is low."""
    width = w or S["tg_n"]
    mos(f"MN{name}", "n", width, b, on_n, a, reason)
    mos(f"MP{name}", "p", 2 * width, b, on_p, a, "twice the NMOS")


def level_shifter(tag, out, out_x, low, low_x):
    """Cross-coupled shifter to VPP: out falls while low is high, out_x while low_x is high.

    Each pull-down runs through an NMOS with its gate at VDD and each output carries a small
    capacitor, and the inputs fall slowly through long-channel NMOS, so that the edges of the
    inputs and of the other output couple no more than a few millivolts below VSS into an
    output that rests low. A PMOS of the shifter then sees no more than VPP."""
    for side, node, other, driven in (("1", out, out_x, low), ("2", out_x, out, low_x)):
        mos(f"MP{tag}L{side}", "p", S["ls_p"], node, other, "VPP", "weak against the pull-down", body="VPP")
        mos(f"MN{tag}K{side}", "n", S["ls_n"], node, "VDD", f"{node}_k", "cascode, keeps input edges off the output")
        mos(f"MN{tag}L{side}", "n", S["ls_n"], f"{node}_k", driven, "VSS", "pull-down")
        mim(f"CS{tag}{side}", node, "VSS", S["ls_cap_pf"], "holds the output against coupled edges")


def toggle(tag, clock, q, q_b, reason):
    """Static master-slave flip-flop that toggles q at each rising edge of clock."""
    t = tag.lower()
    clock_b, master, master_b, master_f, slave = (f"{t}_{n}" for n in ("cb", "m", "mb", "mf", "s"))
    inv(f"{tag}C", clock, clock_b, S["ff_n"], S["ff_p"], "local clock complement")
    tg(f"{tag}MI", slave, master, clock_b, clock, "master input, open while the clock is low")
    inv(f"{tag}M", master, master_b, S["ff_n"], S["ff_p"], reason)
    inv(f"{tag}MK", master_b, master_f, S["keep_n"], S["keep_p"], "keeper", l=S["keep_l"])
    tg(f"{tag}MF", master_f, master, clock, clock_b, "master keeper gate", S["keep_n"])
    tg(f"{tag}SI", master_b, slave, clock, clock_b, "slave input, open while the clock is high")
    inv(f"{tag}S", slave, q, S["ff_n"], S["ff_p"], "drives the XOR's gates")
    inv(f"{tag}SF", q, q_b, S["ff_n"], S["ff_p"], "slave keeper and complement for the XOR")
    tg(f"{tag}SK", q_b, slave, clock_b, clock, "slave keeper gate", S["keep_n"])


# comparators: one decides at the rising edge, the other at the falling edge
comparator("CR", "clk_r", "pump_r", "decision at the rising edge")
comparator("CF", "clk_f", "pump_f", "decision at the falling edge")

# each decision toggles its flip-flop, and the doubler's phase is the XOR of the two, so the
# bottom plates swap exactly at the edges where VPP was found low
toggle("TR", "pump_r", "q_r", "q_r_b", "master")
toggle("TF", "pump_f", "q_f", "q_f_b", "master")
tg("XA", "q_f", "phase", "q_r_b", "q_r", "passes q_f while q_r is low")
tg("XB", "q_f_b", "phase", "q_r", "q_r_b", "passes q_f's complement while q_r is high")
tg("XC", "q_f_b", "phase_n", "q_r_b", "q_r", "complement, from the same depth")
tg("XD", "q_f", "phase_n", "q_r", "q_r_b", "complement, from the same depth")
inv("X1", "phase", "phase_b", S["ff_n"], S["ff_p"], "buffers the XOR for the precharge logic")

# bottom-plate drive: two matched chains from the XOR's two outputs, so that the bottoms cross
# together and the cross-coupled switches hand over by themselves
inv("X2A", "phase_n", "chain_a1", S["dly_n"], S["dly_p"], "delay, long channel", l=S["dly_l"])
inv("X3A", "chain_a1", "chain_a2", S["dly_n"], S["dly_p"], "delay, long channel", l=S["dly_l"])
inv("X2B", "phase", "chain_b1", S["dly_n"], S["dly_p"], "delay, long channel", l=S["dly_l"])
inv("X3B", "chain_b1", "chain_b2", S["dly_n"], S["dly_p"], "delay, long channel", l=S["dly_l"])

# Each driver is a NOR with the other side's drive, so a bottom rises only once the other has
# begun to fall, because a top lifted while both bottoms are high rises unclamped.
for tag, chain, other in (("A", "chain_a2", "drv_b"), ("B", "chain_b2", "drv_a")):
    drive = f"drv_{tag.lower()}"
    mos(f"MN{tag}DC", "n", S["drv_n"], drive, chain, "VSS", "NOR, into the bottom plate's series resistor")
    mos(f"MN{tag}DO", "n", S["drv_n"], drive, other, "VSS", "NOR, holds this side down until the other falls")
    mos(f"MP{tag}DO", "p", 2 * S["drv_p"], f"{drive}_s", other, "VDD", "series pair, twice the width")
    mos(f"MP{tag}DC", "p", 2 * S["drv_p"], drive, chain, f"{drive}_s", "series pair, twice the width")

# precharge enables: a side that has gone down waits about four bottom-plate time constants,
# timed by an RC of the same resistor and capacitor kinds, before its PMOS lifts its top to VDD,
# because the top that is down drives the gate of the output switch that is still passing
# charge; each side's timer is cleared at once while that side is up
# PD turns both precharge switches on and the bottoms keep their state, so the top that is up
# follows VPP down to VDD, and the first stroke after power-down swaps the sides as usual.
for tag, down, up in (("A", "phase_b", "phase"), ("B", "phase", "phase_b")):
    t = tag.lower()
    timer, late, enable, enable_b = f"timer_{t}", f"late_{t}", f"en_{t}", f"en_{t}_b"
    resistors.append((f"RT{tag}", down, timer, 0.5, S["delay_r_l"], "80 kOhm, with CT about 12 ns, 4 bottom-plate time constants"))
    mim(f"CT{tag}", timer, "VSS", S["delay_pf"], "timer, tracks the flying capacitors over the corners")
    mos(f"MN{tag}T", "n", S["ff_n"], timer, up, "VSS", "clears the timer while the side is up")
    inv(f"{tag}Q", timer, late, S["ff_n"], S["ff_p"], "squares the RC edge")
    mos(f"MN{tag}EA", "n", S["ff_n"], enable, up, f"{enable}_n", "OAI: going up ends the precharge at once")
    mos(f"MN{tag}EB", "n", S["ff_n"], enable, late, f"{enable}_n", "OAI")
    mos(f"MN{tag}EP", "n", S["ff_n"], f"{enable}_n", "PDB", "VSS", "OAI, power-down")
    mos(f"MP{tag}EA", "p", 2 * S["ff_p"], f"{enable}_s", up, "VDD", "series pair, twice the width")
    mos(f"MP{tag}EB", "p", 2 * S["ff_p"], enable, late, f"{enable}_s", "series pair, twice the width")
    mos(f"MP{tag}EP", "p", S["ff_p"], enable, "PDB", "VDD", "turns both precharge switches on in power-down")

    # The shifter's two inputs are ordered so that an output is pulled down before the other
    # output is let go: the complement falls slowly, and the copy falls two gates after the
    # enable, when the complement has already risen.
    mos(f"MN{tag}E", "n", S["slow_n"], enable_b, enable, "VSS", "slow fall, long channel", S["slow_l"])
    mos(f"MP{tag}E", "p", S["ff_p"], enable_b, enable, "VDD", "fast rise")
    inv(f"{tag}EI", enable, f"{enable}_i", S["ff_n"], S["ff_p"], "delays the copy by two gates")
    inv(f"{tag}ES", f"{enable}_i", f"{enable}_d", S["ff_n"], S["ff_p"], "copy of the enable for the shifter")
    level_shifter(tag, f"gp_{t}", f"gp_{t}_x", f"{enable}_d", enable_b)

# cross-coupled doubler: each top is precharged from VDD while the other is up, and passes to
# VPP while it is up itself
for tag, other in (("A", "B"), ("B", "A")):
    t, o = tag.lower(), other.lower()
    resistors.append((f"RB{tag}", f"drv_{t}", f"bot_{t}", 0.5, S["bottom_r_l"],
                      "5 kOhm, a 3.5 ns bottom edge keeps the top within 0.15 V of VPP"))
    mim(f"CF{tag}", f"top_{t}", f"bot_{t}", S["fly_pf"], "flying, 0.5 pC a stroke at 1.14 V and full load")
    mos(f"MN{tag}P", "n", S["pre_n"], "VDD", f"top_{o}", f"top_{t}", "fast part of the precharge, gate on the other top")
    mos(f"MP{tag}P", "p", S["pre_p"], f"top_{t}", f"gp_{t}", "VDD", "lifts the top to VDD once the timer has run", body="VPP")
    mos(f"MP{tag}O", "p", S["out_p"], f"top_{t}", f"top_{o}", "VPP", "output switch, about 1 kOhm, 4 fingers", ng=4, body="VPP")


# power-down: VPP held at VDD by a switch whose gate reaches VPP when off
mos("MNSI", "n", S["slow_n"], "pd_i", "PD", "VSS", "long channel", S["slow_l"])
mos("MPSI", "p", S["ff_p"], "pd_i", "PD", "VDD", "local complement of PD")
mos("MNSJ", "n", S["slow_n"], "pd_j", "pd_i", "VSS", "long channel", S["slow_l"])
mos("MPSJ", "p", S["ff_p"], "pd_j", "pd_i", "VDD", "local copy of PD")
level_shifter("S", "gpd", "gpd_x", "pd_j", "pd_i")
mos("MPS", "p", S["park_p"], "VPP", "gpd", "VDD", "ties VPP to VDD in power-down, empties the 18 pF in about 100 ns", body="VPP")

# reservoir
for k in range(S["reservoir_units"]):
    mim(f"CR{k + 1}", "VPP", "VSS", S["reservoir_pf"], "reservoir, one of %d, sized for the ripple" % S["reservoir_units"])

# wire estimates: 2 fF on a local net, more on the nets that run to the capacitors
WIRES = {"top_a": 10, "top_b": 10, "bot_a": 10, "bot_b": 10, "drv_a": 4, "drv_b": 4,
         "FB": 5, "pre_a": 4, "pre_b": 4, "timer_a": 4, "timer_b": 4, "gpd": 6}
port_names = {"CLK", "PD", "PDB", "VCM", "VPP", "VDD", "VSS"}
nets = {n for d in devices for n in d[5:8]} | {n for r in resistors for n in r[1:3]} | {n for m in mims for n in m[1:3]}
for net in sorted(nets - port_names, key=str.lower):
    value = WIRES.get(net, 2)
    caps.append((f"CW_{net}", net, "VSS", value, "wire estimate" + (", route to a capacitor" if value > 2 else "")))

PORTS = [("CLK", "ipin"), ("PD", "ipin"), ("PDB", "ipin"), ("VCM", "ipin"), ("VPP", "iopin"),
         ("VDD", "iopin"), ("VSS", "iopin")]

sheet.write(sys.argv[1] if len(sys.argv) > 1 else "xschem/jalcmx_pump.sch", "draw_pump.py",
            "jalcmx boosted-rail charge pump", PORTS, devices, caps, resistors, mims)
