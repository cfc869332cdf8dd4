"""Boosted-rail stress deck writer"""
import sys
from pathlib import Path

WRITTEN = "* Written by benches/stress_deck.py, edit that script instead"

# stage nets that carry or take the boosted rail
STAGE_NETS = ["VDD", "CLK", "EN", "PD", "PDB", "VCM", "P1", "P1B", "P2", "P2B", "VPP", "MGB", "MGC", "P1H",
              "P2H", "S1H", "S4H", "AP", "AN", "GPP", "GPN", "VBNS", "VBPS", "YP", "YN", "YBP", "YBN", "YCP",
              "YCN", "LAP", "LBP", "HAP", "HBP", "LAN", "LBN", "HAN", "HBN", "ZBP", "ZBN", "ZCP", "ZCN",
              "B1P", "B2P", "B3P", "B4P", "B1N", "B2N", "B3N", "B4N"]

# blocks whose every inner net is saved, with their instance in the stage top
BLOCKS = [("jalcmx_pump", "xpump"), ("jalcmx_gdrv", "xgdrv")]

# the pump's state in power-down: both tops at VDD, side B up, the flip-flops clear
PUMP_OFF = [("top_b", "{vdd}"), ("top_a", "{vdd}"), ("bot_b", "{vdd}"), ("bot_a", "0"),
            ("tr_s", "{vdd}"), ("tr_m", "{vdd}"), ("tr_mb", "0"), ("tr_mf", "{vdd}"), ("q_r", "0"),
            ("q_r_b", "{vdd}"), ("tf_s", "{vdd}"), ("tf_m", "{vdd}"), ("tf_mb", "0"),
            ("tf_mf", "{vdd}"), ("q_f", "0"), ("q_f_b", "{vdd}"), ("phase", "0"),
            ("phase_n", "{vdd}"), ("timer_a", "0"), ("timer_b", "0"), ("late_a", "{vdd}"),
            ("late_b", "{vdd}"), ("en_a", "{vdd}"), ("en_b", "{vdd}"), ("gp_a", "0"),
            ("gp_b", "0"), ("gpd", "0"), ("gpd_x", "{vdd}"), ("FB", "0")]

FLOATING = ["YBP", "YBN", "YCP", "YCN", "ZBP", "ZBN", "ZCP", "ZCN"]

# timeline: power-down, gain 1, gain 8 from the code change, power-down again, restart (ns)
EN_ON, CODE_CHANGE, EN_OFF, EN_BACK, STOP = 150, 1250, 2050, 2350, 2950


def inner_nets(netlist, name):
    """Nets of a block's transistors that are not its ports."""
    lines = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = None
    nets = set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and words[1] == name:
            ports = set(words[2:])
        elif ports is not None and words[0] == ".ends":
            break
        elif ports is not None and words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13_lv"):
            nets.update(words[1:5])
    if ports is None:
        raise SystemExit(f"stress_deck: no subcircuit {name} in {netlist}")
    return sorted(nets - ports)


def inputs():
    """PWL of INP and INN: twice full scale of alternating sign, changed 1 ns into each sample phase."""
    points_p, points_n = ["0 0.6"], ["0 0.6"]
    for cycle in range(1, STOP // 100):
        swing = 0.5 if cycle * 100 < CODE_CHANGE + 200 else 0.0625
        sign = 1 if cycle % 2 else -1
        t = cycle * 100
        for points, polarity in ((points_p, 1), (points_n, -1)):
            last = points[-1].split()[1]
            points += [f"{t}n {last}", f"{t + 1}n {0.6 + polarity * sign * swing:.5g}"]
    return " ".join(points_p), " ".join(points_n)


def wrap(text, width=98):
    """A long statement as continuation lines."""
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    return lines + [line]


def deck(build):
    saved = [f"v({net})" for net in ("INP", "INN", "OUTP", "OUTN")]
    saved += [f"v(Xdut.{net})" for net in STAGE_NETS if net not in ("VDD", "CLK", "EN", "VCM")]
    saved += ["v(VDD)", "v(CLK)", "v(EN)", "v(VCM)"]
    for name, instance in BLOCKS:
        saved += [f"v(Xdut.{instance}.{net})" for net in inner_nets(Path(build) / f"{name}.spice", name)]
    pwl_p, pwl_n = inputs()
    lines = [
        "jalcmx boosted-rail stress bench", WRITTEN, "",
        "* stage", ".include $ROOT/build/ctrl/jalcmx_ctrl_cosim.spice", ".include $ROOT/spice/jalcmx_core.spice",
        ".include $ROOT/spice/jalcmx.spice", "Xdut VDD 0 INP INN OUTP OUTN CLK EN IREF VCM READY G1 G0 jalcmx", "",
        f"* gain 1, then gain 8 from {CODE_CHANGE} ns",
        f"VG1 G1 0 PWL(0 0 {CODE_CHANGE}n 0 {CODE_CHANGE}.2n {{vdd}})",
        f"VG0 G0 0 PWL(0 0 {CODE_CHANGE}n 0 {CODE_CHANGE}.2n {{vdd}})", "",
        "* supply and clock with 0.2 ns edges through 100 Ohm", "VDD VDD 0 {vdd}",
        "VCLK CLKS 0 PULSE(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)", "RCLK CLKS CLK 100", "",
        f"* power-down until {EN_ON} ns and from {EN_OFF} to {EN_BACK} ns",
        f"VEN ENS 0 PWL(0 0 {EN_ON}n 0 {EN_ON}.2n {{vdd}} {EN_OFF}n {{vdd}} {EN_OFF}.2n 0 {EN_BACK}n 0 "
        f"{EN_BACK}.2n {{vdd}})", "REN ENS EN 100", "",
        "* references", "IREF VDD IREF 10u", "RIREF VDD IREF 10meg", "VCMS VCMS 0 0.6", "RVCM VCMS VCM 100", "",
        "* overload: twice full scale of alternating sign at gain 1, then at gain 8, through 100 Ohm",
        *wrap(f"VINP INPS 0 PWL({pwl_p})"), *wrap(f"VINN INNS 0 PWL({pwl_n})"), "RINP INPS INP 100",
        "RINN INNS INN 100", "",
        "* ADC sampling load: 1 pF a side, tracking in P2 and reset to VCM in P1",
        "VADC ADC 0 PULSE(0 {vdd} 51n 0.2n 0.2n 48.3n 100n)", "VADCB ADCB 0 PULSE({vdd} 0 51n 0.2n 0.2n 48.3n 100n)",
        "VRST RST 0 PULSE(0 {vdd} 1n 0.2n 0.2n 48.3n 100n)", "VRSTB RSTB 0 PULSE({vdd} 0 1n 0.2n 0.2n 48.3n 100n)",
        "XSNP OUTP ADC SAMPP 0 sg13_lv_nmos w=4u l=0.13u", "XSPP OUTP ADCB SAMPP VDD sg13_lv_pmos w=8u l=0.13u",
        "XSNN OUTN ADC SAMPN 0 sg13_lv_nmos w=4u l=0.13u", "XSPN OUTN ADCB SAMPN VDD sg13_lv_pmos w=8u l=0.13u",
        "XRNP SAMPP RST VCM 0 sg13_lv_nmos w=2u l=0.13u", "XRPP SAMPP RSTB VCM VDD sg13_lv_pmos w=4u l=0.13u",
        "XRNN SAMPN RST VCM 0 sg13_lv_nmos w=2u l=0.13u", "XRPN SAMPN RSTB VCM VDD sg13_lv_pmos w=4u l=0.13u",
        "XCSP SAMPP 0 cap_cmim w=25.8u l=25.8u", "XCSN SAMPN 0 cap_cmim w=25.8u l=25.8u", "",
        "* start in power-down, from the pump's power-down state, without which the operating point",
        "* does not converge at ss and -40 C",
        *wrap(".nodeset " + " ".join(["v(Xdut.VPP)={vdd}"] + [f"v(Xdut.Xpump.{net})={level}" for net, level in PUMP_OFF])), "",
        "* Miller segments B and C float behind their open switches in power-down, so they start at VSS",
        *wrap(".ic " + " ".join(f"v(Xdut.{net})=0" for net in FLOATING)), "",
        "* default charge tolerance, gmin 1e-10 S and vntol 10 uV: at 0.1 pC Newton stalled on the pump's",
        "* precharge edge",
        ".option method=gear reltol=1e-4 klu rshunt=1e12 gmin=1e-10 vntol=1e-5",
        ".control", "set num_threads=1", "",
        "* save every net of the boosted rail's blocks and of the switches it drives",
    ]
    lines += wrap("save " + " ".join(saved))
    lines += [f"tran 0.2n {STOP}n 0 2n", "set filetype=binary", "write stress.raw", ".endc", ".end", ""]
    return lines


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "benches/stress.sp")
    target.write_text("\n".join(deck(sys.argv[2] if len(sys.argv) > 2 else "build/xschem")))
    print(f"wrote {target}")
