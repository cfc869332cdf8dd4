"""Gain-code deck writer"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jalcmx.post_gain import CODES, COMMON_MODE, FULL_SCALE, HALF, edges, gain_of, schedule  # noqa: E402

WRITTEN = "* Written by benches/gain_deck.py, edit that script instead"
EDGE = 0.2e-9


def ns(t):
    return ("%.4f" % (t * 1e9)).rstrip("0").rstrip(".") + "n"


def pwl(points):
    """PWL text from (time, value) pairs, five pairs a line."""
    words = ["%s %s" % (ns(t), v) for t, v in points]
    lines = [" ".join(words[i:i + 5]) for i in range(0, len(words), 5)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def waves(codes):
    cycles = schedule(codes)
    starts = edges(codes)
    clock, inp, inn, adc, reset, code_bits = [(0, "0")], [], [], [(0, "0")], [(0, "0")], []
    code_bits.append((0, 1))
    for number, (cycle_code, _, sign, length, _) in enumerate(cycles):
        start = starts[number]
        rise = start + HALF
        end = starts[number + 1]

        # clock high through the amplify phase
        clock += [(rise, "0"), (rise + EDGE, "{vdd}"), (end, "{vdd}"), (end + EDGE, "0")]

        # input of the sample phase, changed just after the falling edge
        differential = sign * 0.5 * FULL_SCALE / gain_of(cycle_code)
        for wave, polarity in ((inp, 1), (inn, -1)):
            level = "%.6g" % (COMMON_MODE + polarity * differential / 2)
            if not wave:
                wave.append((0, level))
            wave += [(start + 0.5e-9, wave[-1][1]), (start + 1.5e-9, level)]

        # ADC load reset in the sample phase and tracking in the amplify phase
        reset += [(start + 1e-9, "0"), (start + 1e-9 + EDGE, "{vdd}"), (rise - 0.5e-9, "{vdd}"), (rise - 0.5e-9 + EDGE, "0")]
        adc += [(rise + 1e-9, "0"), (rise + 1e-9 + EDGE, "{vdd}"), (end - 0.5e-9, "{vdd}"), (end - 0.5e-9 + EDGE, "0")]
    # G changes 25 ns before the edge that samples it, one cycle ahead of the block
    for number in range(1, len(cycles)):
        if cycles[number][0] != cycles[number - 1][0]:
            code_bits.append((starts[number - 1] - 25e-9, cycles[number][0]))
    return clock, inp, inn, adc, reset, code_bits, starts[-1]


def bit_wave(code_bits, bit):
    points = [(0, "%s" % ("{vdd}" if code_bits[0][1] >> bit & 1 else "0"))]
    for t, code in code_bits[1:]:
        level = "{vdd}" if code >> bit & 1 else "0"
        points += [(t, points[-1][1]), (t + EDGE, level)]
    return pwl(points)


def deck(function_deck, codes=CODES):
    clock, inp, inn, adc, reset, code_bits, stop = waves(codes)
    text = Path(function_deck).read_text()
    start = text.index("* start from the sample phase's steady state")
    initial = text[start:text.index(".endif", start) + len(".endif")]
    lines = [
        "jalcmx gain-code bench", WRITTEN, "",
        "* stage",
        ".include $ROOT/build/ctrl/jalcmx_ctrl_cosim.spice",
        ".include $ROOT/spice/jalcmx_core.spice",
        ".include $ROOT/spice/jalcmx.spice",
        "Xdut VDD 0 INP INN OUTP OUTN CLK EN IREF VCM READY G1 G0 jalcmx", "",
        "* supply, enable and references as in the function bench",
        "VDD VDD 0 {vdd}", "VEN ENS 0 {vdd}", "REN ENS EN 100",
        "IREF VDD IREF 10u", "RIREF VDD IREF 10meg", "VCMS VCMS 0 0.6", "RVCM VCMS VCM 100", "",
        "* clock: a stretched amplify phase ends each code's block",
        "VCLK CLKS 0 " + pwl(clock), "RCLK CLKS CLK 100", "",
        "* gain code, changed one cycle ahead of each block",
        "VG1 G1 0 " + bit_wave(code_bits, 1), "VG0 G0 0 " + bit_wave(code_bits, 0), "",
        "* full-scale inputs of each code through 100 Ohm",
        "VINP INPS 0 " + pwl(inp), "VINN INNS 0 " + pwl(inn), "RINP INPS INP 100", "RINN INNS INN 100", "",
        "* ADC sampling load: 1 pF a side, tracking in P2 and reset to VCM in P1",
        "VADC ADC 0 " + pwl(adc), "VRST RST 0 " + pwl(reset),
        "EADCB ADCB 0 VDD ADC 1", "ERSTB RSTB 0 VDD RST 1",
        "XSNP OUTP ADC SAMPP 0 sg13_lv_nmos w=4u l=0.13u", "XSPP OUTP ADCB SAMPP VDD sg13_lv_pmos w=8u l=0.13u",
        "XSNN OUTN ADC SAMPN 0 sg13_lv_nmos w=4u l=0.13u", "XSPN OUTN ADCB SAMPN VDD sg13_lv_pmos w=8u l=0.13u",
        "XRNP SAMPP RST VCM 0 sg13_lv_nmos w=2u l=0.13u", "XRPP SAMPP RSTB VCM VDD sg13_lv_pmos w=4u l=0.13u",
        "XRNN SAMPN RST VCM 0 sg13_lv_nmos w=2u l=0.13u", "XRPN SAMPN RSTB VCM VDD sg13_lv_pmos w=4u l=0.13u",
        "XCSP SAMPP 0 cap_cmim w=25.8u l=25.8u", "XCSN SAMPN 0 cap_cmim w=25.8u l=25.8u", "",
        "* start from the function bench's steady state at gain 2",
        initial.rstrip(), "",
        "* default charge tolerance, gmin 1e-10 S and vntol 10 uV: at 0.1 pC Newton stalled on the pump's",
        "* precharge edge",
        ".option method=gear reltol=1e-4 klu rshunt=1e12 gmin=1e-10 vntol=1e-5",
        ".control", "set num_threads=1", "",
        "* take slow and cold's starting state",
        "if $temp < 0", "  alterparam corner_cold=1", "  reset", "end", "",
        "save v(CLK) v(INP) v(INN) v(OUTP) v(OUTN) i(VDD)",
        "* step limit 0.25 ns: at 1 ns the transient stopped at fast on the precharge timer's edge",
        "tran 0.2n %s 0 0.25n" % ns(stop),
        "set wr_singlescale", "set wr_vecnames",
        "wrdata gain.txt v(CLK) v(INP) v(INN) v(OUTP) v(OUTN) i(VDD)",
        ".endc", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    # a shorter deck with other codes (for a sweep) goes elsewhere: gain_deck.py OUT 3,0
    root = Path(__file__).resolve().parent
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "gain.sp"
    codes = tuple(int(code) for code in sys.argv[2].split(",")) if len(sys.argv) > 2 else CODES
    target.write_text(deck(root / "function.sp", codes))
    print(f"wrote {target}")
