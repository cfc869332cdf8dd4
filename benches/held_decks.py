"""Held-phase deck writer"""
import sys
from pathlib import Path

WRITTEN = "* Written by benches/held_decks.py, edit that script instead"
SAVED = ("v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(GPP) v(GPN) v(AP) v(AN) "
         "v(XP) v(XN) v(HP) v(HN) v(B2P) v(B2N) v(VPP)")

# tie name, floating node, node across its capacitor
TIES = [("xp", "XP", "OUTP"), ("xn", "XN", "OUTN"), ("vp", "VCTRL", "OUTP"), ("vn", "VCTRL", "OUTN"),
        ("gp", "GPP", "AP"), ("gn", "GPN", "AN"), ("hp", "HP", None), ("hn", "HN", None)]
TIES += [(f"b{group}{side.lower()}", f"B{group}{side}", None) for group in range(1, 5) for side in "PN"]
TIES += [(f"z{segment.lower()}{side.lower()}", f"Z{segment}{side}", f"OUT{side}")
         for segment in "BC" for side in "PN"]

# The pump stops with the held clock, so the boosted rail takes a tie of its own at the level it
# reached. At slow (125 C) the held pump drives tens of microamperes into the rail in the
# operating point, which moved it by 67 mV through 1 kOhm, so the rail's tie is 1 Ohm.
RAIL_TIES = [("pp", "VPP", None)]
RAIL_TIE_OHM = 1.0
# The held clock leaves one of the pump's two comparators evaluating, its inputs a few mV apart,
# which gives the operating point a metastable solution beside the decided one, so its outputs
# take 1 kOhm ties at the levels they reached.
COMPARATOR_TIES = [(f"c{edge}{side}", f"Xpump.c{edge}_o{side}", None) for edge in "rf" for side in "12"]
COMPARATOR_TIE_OHM = 1e3
# The top plates of the pump's flying capacitors are reached only by switches that the held clock
# leaves off. With 1 GOhm ties the operating point fails at ss from -40 to 0 C, so they take
# 1 MOhm, and a leakage of nanoamperes moves them by millivolts only.
PUMP_TIES = [(f"t{side}", f"Xpump.top_{side}", None) for side in "ab"]
PUMP_TIE_OHM = 1e6

# clocked cycles from the steady-state start, held time and tie corrections
# At ff, 1.26 V and 125 C the gate leakage into the summing nodes conducts about as much as
# their 1 GOhm ties, so a correction moves its node by about half the error, and three rounds
# left 10.9 mV at XP against the 2 mV that the benches allow (commit 89c1305, whose pull-ups
# were 1 um long); eight rounds are taken.
CYCLES = 8
HELD_NS = 95
TIE_ROUNDS = 8

# The floating nodes' ties are 1 GOhm for .op, .ac and .noise. At ff, 1.26 V and 125 C the
# output gates' power-down pull-ups leak nanoamperes into the level-shift nodes, which a 1 GOhm
# tie set to the transient's value turned into volts, and .op found the rail solution. So the
# first .op takes 1 MOhm ties, and each source then moves by its tie's current times 1 GOhm.
TIE_OHM = 1e9
COARSE_TIE_OHM = 1e6

# held state name, clock level held (1 amplify, 0 sample and hold) and gain code
PHASES = [("amplify", 1, 1), ("hold", 0, 1)]

# Only gain 1 changes a switch in the sample and hold phase, where GSH holds R1 to R3 on and S1
# off. With P2 low, the F switches and R4 are off and MGB and MGC high at every code, and GS1 and
# GSH stand as at gain 2 at gains 4 and 8, so their hold-phase loop is the loop bench's. In the
# amplify phase gain 1 has the switch states of gain 2 and differs only in the levels that its
# sample phase leaves on groups 1 to 3.
BANK = [("amplify_g1", 1, 0), ("amplify_g4", 1, 2), ("amplify_g8", 1, 3), ("hold_g1", 0, 0)]


def branch(node, across):
    return f"v({node})" if across is None else f"(v({node}) - v({across}))"


# One sampling unit of the gain bank, whose capacitance at the corner gives the sampled kT/C of
# the noise figures. The extracted wiring on the sampling nodes, which would only lower kT/C, is
# left out. The unit joins the circuit only for a short run at the end: as a node of the held
# runs it changed their matrix, and at tt the bank's clocked sample-phase transient then stopped
# with 'timestep too small'.
UNIT_PROBE = ["* one sampling unit of the gain bank's cap_cmim, read at the corner for kT/C, in the",
              "* circuit only for the deck's last run",
              ".param unitprobe=0", ".if (unitprobe == 1)",
              "XCUNIT 0 0 cap_cmim w=9.075u l=9.075u", ".endif", ""]


def header(title, note=None, probe=False):
    lines = [title, WRITTEN, "", ".include $ROOT/benches/held.inc", f".param cycles={CYCLES}", ""]
    if probe:
        lines += UNIT_PROBE
    if note:
        lines += [note]
    # the 0.1 pC charge tolerance of the function and settle decks: 31% less CPU time for the
    # loop bench at tt, with its margins within 0.04 degree at tt, slow_cold and fast (design
    # notes, "Charge tolerance of the held decks")
    return lines + [".option method=gear reltol=1e-4 chgtol=1e-13", ".control",
                    "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "",
                    "* take the starting state of the corner's temperature at the next reset",
                    "if $temp < -20", "  alterparam corner_cold=1", "else", "  if $temp < 75",
                    "    alterparam corner_mid=1", "  else", "    alterparam corner_hot=1", "  end", "end"]


def held(name, hold, code):
    stop = CYCLES * 100 + 5 + HELD_NS
    lines = ["", f"* run {name} clocked from the steady state, then held",
             f"alterparam hold={hold}", f"alterparam gcode={code}", "reset",
             f"tran 0.2n {stop}n 0 2n", f"wrdata {name}_tran.txt {SAVED}", "",
             "* tie each floating node at the value it reached", "let last = length(time) - 1"]
    for short, node, across in TIES + RAIL_TIES + COMPARATOR_TIES + PUMP_TIES:
        ohm = (f"{COARSE_TIE_OHM:g}" if (short, node, across) in TIES
               else f"{PUMP_TIE_OHM:g}" if (short, node, across) in PUMP_TIES
               else f"{COMPARATOR_TIE_OHM:g}" if (short, node, across) in COMPARATOR_TIES
               else f"{RAIL_TIE_OHM:g}")
        lines += [f"let reached = {branch(node, across)}[last]", f"set target{short} = $&reached",
                  f"set tie{short} = $&reached", f"alter vt{short} dc = $tie{short}", f"alter rt{short} = {ohm}"]
    lines += ["alter vselect dc = 1", "op", "",
              "* carry each tie's leakage current onto its 1 GOhm tie by moving the source"]
    for short, node, across in TIES:
        lines += [f"let moved = $target{short} - ({branch(node, across)} - $tie{short}) * {TIE_OHM / COARSE_TIE_OHM:g}",
                  f"set tie{short} = $&moved", f"alter vt{short} dc = $tie{short}", f"alter rt{short} = {TIE_OHM:g}"]
    lines += ["op", "",
              "* move each tie source by the leakage error, so the node sits where the transient left it"]
    for _ in range(TIE_ROUNDS):
        for short, node, across in TIES + RAIL_TIES + COMPARATOR_TIES + PUMP_TIES:
            lines += [f"let moved = $tie{short} + $target{short} - {branch(node, across)}",
                      f"set tie{short} = $&moved", f"alter vt{short} dc = $tie{short}"]
        lines += ["op"]
    return lines + [f"wrdata {name}_op.txt {SAVED}"]


def injection(name, kind, phase):
    """Voltage run then current run, with the N side at the given phase."""
    return [f"alter @vprp[acmag] = 1", f"alter @vprn[acmag] = 1", f"alter @vprn[acphase] = {phase}",
            "ac dec 20 100 10g", f"wrdata {name}_{kind}_v.txt v(OUTP) v(OUTN)",
            "alter @vprp[acmag] = 0", "alter @vprn[acmag] = 0",
            f"alter @iprp[acmag] = 1", f"alter @iprn[acmag] = 1", f"alter @iprn[acphase] = {phase}",
            "ac dec 20 100 10g", f"wrdata {name}_{kind}_i.txt i(VPRP) i(VPRN)",
            "alter @iprp[acmag] = 0", "alter @iprn[acmag] = 0"]


def injections(name):
    return (["", "* inject differentially"] + injection(name, "dm", 180)
            + ["", "* inject in common mode"] + injection(name, "cm", 0))


def noise(name):
    return ["", "* differential output noise, whose spectrum lies one plot before the integrated one",
            "noise v(OUTP,OUTN) VNREF dec 20 1k 1g", "setplot previous", f"wrdata {name}.txt onoise_spectrum"]


def unit_capacitance(hold, code):
    """A short run of the first held state with the unit in, whose set-up sets its capacitance."""
    return ["", "* the sampling unit's capacitance at the corner's temperature, as the kit's model sets it",
            "alterparam unitprobe=1", f"alterparam hold={hold}", f"alterparam gcode={code}", "reset",
            "tran 0.2n 1n 0 2n", "let cunit = @c.xcunit.c1[capacitance]", "wrdata unit_capacitance.txt cunit"]


def loop_deck():
    lines = header("jalcmx loop-gain bench")
    for phase, hold, code in PHASES:
        name = f"loop_{phase}"
        lines += held(name, hold, code) + injections(name)
    return lines + [".endc", ".end", ""]


def noise_deck():
    lines = header("jalcmx noise bench", "* KLU is left off here because it breaks .noise", probe=True)
    for phase, hold, code in PHASES:
        name = f"noise_{phase}"
        lines += held(name, hold, code) + noise(name)
    return lines + unit_capacitance(*PHASES[0][1:]) + [".endc", ".end", ""]


def bank_deck():
    lines = header("jalcmx gain-bank loop-gain and noise bench",
                   "* KLU is left off here because it breaks .noise\n"
                   "* The sample and hold phase at gains 4 and 8 has the switch states of gain 2,\n"
                   "* so the loop bench covers it. Noise is taken in the amplify phase alone.", probe=True)
    for state, hold, code in BANK:
        name = f"bank_{state}"
        lines += held(name, hold, code) + injections(name)
        if hold:
            lines += noise(f"{name}_noise")
    return lines + unit_capacitance(*BANK[0][1:]) + [".endc", ".end", ""]


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "benches")
    for name, lines in (("loop.sp", loop_deck()), ("noise.sp", noise_deck()), ("bank.sp", bank_deck())):
        (folder / name).write_text("\n".join(lines))
        print(f"wrote {folder / name}")
