"""Loop-gain and noise deck writer"""
import sys
from pathlib import Path

WRITTEN = "* Written by benches/held_decks.py, edit that script instead"
SAVED = ("v(CLK) v(OUTP) v(OUTN) v(VCTRL) v(GPP) v(GPN) v(AP) v(AN) "
         "v(XP) v(XN) v(HP) v(HN) v(BSP) v(BSN)")
# tie name, floating node, node across its capacitor
TIES = [("xp", "XP", "OUTP"), ("xn", "XN", "OUTN"), ("vp", "VCTRL", "OUTP"), ("vn", "VCTRL", "OUTN"),
        ("gp", "GPP", "AP"), ("gn", "GPN", "AN"),
        ("hp", "HP", None), ("hn", "HN", None), ("bp", "BSP", None), ("bn", "BSN", None)]
MODES = [("amplify", 1), ("hold", 0)]


def branch(node, across):
    return f"v({node})" if across is None else f"(v({node}) - v({across}))"


def header(title, note=None):
    lines = [title, WRITTEN, "", ".include $ROOT/benches/held.inc", ""]
    if note:
        lines.append(note)
    return lines + [".option method=gear reltol=1e-4", ".control",
                    "set num_threads=1", "set wr_singlescale", "set wr_vecnames", ""]


def held(name, hold):
    lines = []
    if hold == 0:
        lines += ["", "* repeat in the sample and hold phase", "alterparam hold=0", "reset"]
    lines += [f"* run {name} clocked until settled, then held", "tran 0.2n 2300n 0 1n",
              f"wrdata {name}_tran.txt {SAVED}", "",
              "* tie each floating node at the value it reached", "let last = length(time) - 1"]
    for short, node, across in TIES:
        lines += [f"let reached = {branch(node, across)}[last]", f"set target{short} = $&reached",
                  f"set tie{short} = $&reached", f"alter vt{short} dc = $tie{short}", f"alter rt{short} = 1e9"]
    lines += ["alter vselect dc = 1", "op", "",
              "* move each tie source by the leakage error, so the node sits where the transient left it"]
    for iteration in range(3):
        for short, node, across in TIES:
            lines += [f"let moved = $tie{short} + $target{short} - {branch(node, across)}", f"set tie{short} = $&moved",
                      f"alter vt{short} dc = $tie{short}"]
        lines += ["op"]
    lines += [f"wrdata {name}_op.txt {SAVED}"]
    return lines


def injection(name, kind, phase):
    """Voltage run then current run, with the N side at the given phase."""
    return [f"alter @vprp[acmag] = 1", f"alter @vprn[acmag] = 1", f"alter @vprn[acphase] = {phase}",
            "ac dec 20 100 10g", f"wrdata {name}_{kind}_v.txt v(OUTP) v(OUTN)",
            "alter @vprp[acmag] = 0", "alter @vprn[acmag] = 0",
            f"alter @iprp[acmag] = 1", f"alter @iprn[acmag] = 1", f"alter @iprn[acphase] = {phase}",
            "ac dec 20 100 10g", f"wrdata {name}_{kind}_i.txt i(VPRP) i(VPRN)",
            "alter @iprp[acmag] = 0", "alter @iprn[acmag] = 0"]


def loop_deck():
    lines = header("jalcmx loop-gain bench")
    for mode, hold in MODES:
        name = f"loop_{mode}"
        lines += held(name, hold)
        lines += ["", "* inject differentially"] + injection(name, "dm", 180)
        lines += ["", "* inject in common mode"] + injection(name, "cm", 0)
    return lines + [".endc", ".end", ""]


def noise_deck():
    lines = header("jalcmx noise bench", "* KLU is left off here because it breaks .noise")
    for mode, hold in MODES:
        name = f"noise_{mode}"
        lines += held(name, hold)
        lines += ["", "* differential output noise, whose spectrum lies one plot before the integrated one",
              "noise v(OUTP,OUTN) VNREF dec 20 1k 1g",
                  "setplot previous", f"wrdata {name}.txt onoise_spectrum"]
    return lines + [".endc", ".end", ""]


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "benches")
    for name, lines in (("loop.sp", loop_deck()), ("noise.sp", noise_deck())):
        (folder / name).write_text("\n".join(lines))
        print(f"wrote {folder / name}")
