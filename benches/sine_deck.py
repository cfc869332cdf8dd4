"""Transistor sine deck writer: the function bench with a coherent sine in place of its steps"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jalcmx.post_sine import RECORDED, SIGNAL_BIN, WARM_CYCLES  # noqa: E402

WRITTEN = "* Written by benches/sine_deck.py from benches/function.sp, edit that script instead"
PERIOD_NS = 100
# 1.0 Vpp differential at the output of gain 2: 0.125 V peak a side at the input
AMPLITUDE = 0.125


def deck(function_deck):
    text = Path(function_deck).read_text()
    title, rest = text.split("\n", 1)
    start = rest.index("* inputs: 21 cycles")
    end = rest.index("* ADC sampling load")
    frequency_mhz = SIGNAL_BIN / RECORDED * 1e3 / PERIOD_NS
    inputs = "\n".join([
        f"* inputs: a sine of {SIGNAL_BIN}/{RECORDED} of the clock ({frequency_mhz:g} MHz) from the start, "
        f"{AMPLITUDE} V peak a side",
        f"* about vincm, so 1.0 Vpp differential at the output; {WARM_CYCLES} cycles from the starting "
        f"state before the",
        f"* record of {RECORDED}",
        ".param vincm=0.6",
        f"VINP INPS 0 SIN({{vincm}} {AMPLITUDE} {frequency_mhz:g}meg 0 0 0)",
        f"VINN INNS 0 SIN({{vincm}} {-AMPLITUDE} {frequency_mhz:g}meg 0 0 0)",
        "RINP INPS INP 100",
        "RINN INNS INN 100",
        "", ""])
    body = rest[:start] + inputs + rest[end:]
    # the starting state is the function bench's, read from a run of that deck
    read = "* start from the sample phase's steady state, read at 2049 ns of a run of this deck at each"
    if read not in body:
        raise SystemExit("sine_deck: benches/function.sp no longer says where its starting state comes from")
    body = body.replace(read, read.replace("of this deck", "of the function bench"))
    stop = (WARM_CYCLES + RECORDED) * PERIOD_NS + 5
    control_start = body.index("save v(CLK)")
    control_end = body.index(".endc")
    control = "\n".join([
        "save v(CLK) v(OUTP) v(OUTN)",
        f"tran 0.2n {stop}n 0 2n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sine.txt v(CLK) v(OUTP) v(OUTN)",
        ""])
    body = body[:control_start] + control + body[control_end:]
    return "jalcmx transistor sine bench\n" + WRITTEN + "\n" + body


if __name__ == "__main__":
    root = Path(__file__).resolve().parent
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "sine.sp"
    target.write_text(deck(root / "function.sp"))
    print(f"wrote {target}")
