"""Common-mode offset shares of the control path"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jalcmx import shares  # noqa: E402
from jalcmx.measure import MeasureError  # noqa: E402

CORNERS = {"tt": ("mos_tt", 27, 1.2), "slow": ("mos_ss", 125, 1.14), "fast": ("mos_ff", -40, 1.26)}
STEP_V = 1e-3

# The loops are ideal here, because a DC operating point can hold neither switched capacitors
# nor the level shift. The common-mode loop sets VCTRL - VBCM to the output's error, so the
# deck reads the control path's offset, which the stage's output carries times (1 + Cpv/Cr).
BODY = """jalcmx control-path offset shares
.lib {models}/cornerMOSlv.lib {section}
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp {temp}
.include cells.spice
VDD VDD 0 {vdd}
IREF VDD IREF 10u
VEN EN 0 {vdd}
Xbias IREF EN VBN VBP VBNC VBPC VBNS VBPS VCMI VBCM PD PDB VDD 0 jalcmx_bias
Xota INP INN OUTP OUTN VCTRL VBCM VBP VBPC VBN VBNC VBNS VBPS P1H P2H PD PDB VDD 0
+ AP AN GPP GPN TAIL ZP ZN HAP LAP HBP LBP HAN LAN HBN LBN VPP VPP ZBP ZBN ZCP ZCN YP YN YBP YBN YCP YCN jalcmx_ota
VPP VPP 0 1.5
VP1H P1H 0 1.5
VP2H P2H 0 0
EINP INP 0 VOL='v(VCMI) - 0.225*(v(OUTP)-v(OUTN))'
EINN INN 0 VOL='v(VCMI) + 0.225*(v(OUTP)-v(OUTN))'
ECTRL VCTRL 0 VOL='v(VBCM) + 0.5*(v(OUTP)+v(OUTN)) - 0.6'
EGPP GPP 0 VOL='v(AP) + v(VBPS) - v(VBNS)'
EGPN GPN 0 VOL='v(AN) + v(VBPS) - v(VBNS)'
.nodeset v(OUTP)=0.6 v(OUTN)=0.6 v(AP)=0.45 v(AN)=0.45
.control
op
let cm = 0.5*(v(OUTP)+v(OUTN)) - 0.6
echo "nominal $&cm"
{shifts}
.endc
.end
"""


def gate_sources(text, prefix, names):
    """The subcircuit with a zero source in series with the gate of each named device."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and f"{prefix}.{words[0][1:]}" in names:
            device = words[0][1:]
            lines.append(f"VOS_{device} g_{device} {words[2]} 0")
            words[2] = f"g_{device}"
            line = " ".join(words)
        if line.strip() != ".end":
            lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default="build/xschem")
    parser.add_argument("--out", default="build/cm-shares")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    options = parser.parse_args(argv)
    section, temp, vdd = CORNERS[options.corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    folder = Path(options.out) / options.corner
    folder.mkdir(parents=True, exist_ok=True)

    # list the devices of the amplifier and bias
    texts = {prefix: (Path(options.netlists) / f"jalcmx_{cell}.spice").read_text() for prefix, cell in (("xota", "ota"), ("xbias", "bias"))}
    sizes = {**shares.devices(texts["xota"], "xota"), **shares.devices(texts["xbias"], "xbias")}
    names = [name for members in shares.GROUPS.values() for name in members if name in sizes]
    print(f"cm_shares: {len(names)} devices at {options.corner}")

    # write the deck, one operating point a shifted gate
    shifts = []
    for name in names:
        cell, device = name.split(".")
        source = f"v.{cell}.vos_{device}"
        shifts.append(f"alter {source} dc = {STEP_V}\nop\nlet cm = 0.5*(v(OUTP)+v(OUTN)) - 0.6\n"
                      f"echo \"shifted {name} $&cm\"\nalter {source} dc = 0")
    (folder / "cells.spice").write_text(gate_sources(texts["xota"], "xota", names) + gate_sources(texts["xbias"], "xbias", names))
    (folder / "shares.sp").write_text(BODY.format(models=kit / "models", section=section, temp=temp, vdd=vdd, shifts="\n".join(shifts)))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in sorted((kit / "osdi").glob("*.osdi"))))

    # run it and read the shifts
    print(f"cm_shares: ngspice in {folder}")
    run = subprocess.run(["ngspice", "-b", "shares.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve())))
    (folder / "shares.log").write_text(run.stdout + run.stderr)
    try:
        if run.returncode:
            raise MeasureError(f"ngspice exited {run.returncode}, see {folder / 'shares.log'}")
        nominal, slopes = shares.sensitivities(run.stdout, STEP_V)
        if len(slopes) != len(names):
            raise MeasureError(f"{len(slopes)} of {len(names)} shifted operating points printed")
        rows, total = shares.shares(slopes, sizes)
    except MeasureError as error:
        print(f"cm_shares: {error}", file=sys.stderr)
        return 1

    # print the table
    print(f"control-path offset at nominal: {nominal * 1e3:.3f} mV")
    print(f"{'group':20s} {'sigma (mV)':>10s} {'share (%)':>10s}")
    for group, sigma, share in rows:
        print(f"{group:20s} {sigma:10.3f} {share:10.1f}")
    print(f"{'total':20s} {total:10.3f} {100.0:10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
