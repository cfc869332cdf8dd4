#!/usr/bin/env bash
# jalcmx control logic netlist
set -euo pipefail

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=${TMPDIR:-/tmp}
STDCELL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY=$STDCELL/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS=$STDCELL/spice/sg13g2_stdcell.spice
RTL=rtl/jalcmx_ctrl.sv
OUT=build/ctrl

for file in "$LIBERTY" "$CELLS" "$RTL"; do
    [ -f "$file" ] || { echo "ctrl_netlist: missing $file" >&2; exit 1; }
done
mkdir -p "$OUT"

# synthesise and map to the kit cells
# Merge the clock inverters that dfflibmap puts in front of each falling-edge flip-flop.
echo "ctrl_netlist: yosys on $RTL"
yosys -q -l "$OUT/yosys.log" -p "
    read_liberty -lib $LIBERTY
    read_slang $RTL --top jalcmx_ctrl
    synth -top jalcmx_ctrl -flatten
    dfflibmap -liberty $LIBERTY
    opt -full
    abc -liberty $LIBERTY
    opt_clean -purge
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    opt_clean -purge
    tee -o $OUT/jalcmx_ctrl.stat stat -liberty $LIBERTY
    write_verilog -noattr $OUT/jalcmx_ctrl.v
    write_json $OUT/jalcmx_ctrl.json
"

# write the SPICE subcircuit with the kit's pin order
echo "ctrl_netlist: writing $OUT/jalcmx_ctrl.spice"
python3 - "$OUT/jalcmx_ctrl.json" "$CELLS" "$OUT/jalcmx_ctrl.spice" <<'EOF'
import json
import re
import sys

netlist_path, cells_path, spice_path = sys.argv[1:]
# G[1:0] comes out as G0 and G1, in the order of the stage top's instance
PORTS = ["CLK", "EN", "G0", "G1", "GF1", "GF3", "GF4", "GR1", "GR3", "GR4", "GS1", "GSH", "RUN", "READY"]
BUSES = {"G": ["G0", "G1"]}

# read the pin order of every kit cell
pins = {}
for line in open(cells_path):
    fields = line.split()
    if fields and fields[0].lower() == ".subckt":
        pins[fields[1]] = fields[2:]

module = json.load(open(netlist_path))["modules"]["jalcmx_ctrl"]
expected = sorted(set(PORTS) - {b for bits in BUSES.values() for b in bits} | set(BUSES))
if sorted(module["ports"]) != expected:
    sys.exit("ctrl_netlist: ports %s, expected %s" % (sorted(module["ports"]), expected))

# name every net, ports first
names = {}
for port in module["ports"]:
    bits = module["ports"][port]["bits"]
    labels = BUSES.get(port, [port])
    if len(bits) != len(labels):
        sys.exit("ctrl_netlist: port %s has %d bits, expected %d" % (port, len(bits), len(labels)))
    for bit, label in zip(bits, labels):
        names[bit] = label
for name, net in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
    for index, bit in enumerate(net["bits"]):
        if isinstance(bit, int) and bit not in names:
            if net["hide_name"]:
                names[bit] = "net%d" % bit
            else:
                label = name if len(net["bits"]) == 1 else "%s_%d" % (name, index)
                names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", label)

lines = [".subckt jalcmx_ctrl " + " ".join(PORTS) + " VDD VSS"]
unused = 0
for number, (cell_name, cell) in enumerate(sorted(module["cells"].items(),
                                                   key=lambda item: item[1]["type"]), 1):
    kind = cell["type"]
    if kind not in pins:
        sys.exit("ctrl_netlist: %s is not a kit cell" % kind)
    nodes = []
    for pin in pins[kind]:
        if pin in ("VDD", "VSS"):
            nodes.append(pin)
            continue
        bits = cell["connections"].get(pin)
        if bits is None:
            if cell["port_directions"].get(pin, "output") == "input":
                sys.exit("ctrl_netlist: input %s of %s is open" % (pin, cell_name))
            unused += 1
            nodes.append("unused%d" % unused)
            continue
        if len(bits) != 1 or not isinstance(bits[0], int):
            sys.exit("ctrl_netlist: %s.%s is tied to a constant" % (cell_name, pin))
        nodes.append(names[bits[0]])
    lines.append("X%d %s %s" % (number, " ".join(nodes), kind))
lines.append(".ends jalcmx_ctrl")
open(spice_path, "w").write("* jalcmx_ctrl, mapped to sg13g2_stdcell\n" + "\n".join(lines) + "\n")
print("ctrl_netlist: %d cells" % len(module["cells"]))
EOF
