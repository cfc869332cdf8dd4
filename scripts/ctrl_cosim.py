"""Control logic for d_cosim"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

# stage corners and the kit Liberty nearest each
# The kit has no Liberty at ss, 1.14 V, -40 C, so slow and cold takes the slow one.
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
INPUTS = ["CLK", "EN", "G0", "G1"]
OUTPUTS = ["RUN", "READY", "GS1", "GSH", "GF1", "GR1", "GF3", "GR3", "GF4", "GR4"]
SUPPLIES = {"VDD", "VSS"}

# bench clock edge and the load of each output port (pF)
# Each select drives two to four gates of 1 to 3 um in jalcmx_gdrv, and RUN two in
# jalcmx_clkgen, about 10 fF with their wiring.
CLOCK_SLEW_NS = 0.2
PORT_LOAD_PF = 0.010
FLOP = "sg13g2_dfrbpq_1"
INVERTER = "sg13g2_inv_1"


class LibertyError(Exception):
    pass


def block(text, start):
    """The text between the brace that follows start and its match."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise LibertyError("unbalanced braces")


def group(text, kind, name):
    match = re.search(r"\b%s\s*\(\s*\"?%s\"?\s*\)\s*\{" % (kind, re.escape(name)), text)
    if not match:
        raise LibertyError(f"no {kind} {name}")
    return block(text, match.start())


def table(timing, name):
    match = re.search(r"\b%s\s*\([^)]*\)\s*\{" % name, timing)
    if not match:
        raise LibertyError(f"no table {name}")
    body = block(timing, match.start())
    numbers = [[float(value) for value in re.findall(r"[-+0-9.eE]+", line)]
               for line in re.findall(r"\"([^\"]*)\"", body)]
    index_1, index_2, values = numbers[0], numbers[1], numbers[2:]
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"table {name} is not {len(index_1)} by {len(index_2)}")
    return np.array(index_1), np.array(index_2), np.array(values)


def lookup(timing, name, slew_ns, load_pf):
    """Bilinear interpolation in a slew by load table, clamped at its edges."""
    index_1, index_2, values = table(timing, name)
    along_load = np.array([np.interp(load_pf, index_2, row) for row in values])
    return float(np.interp(slew_ns, index_1, along_load))


class Cell:
    def __init__(self, text, name):
        self.name = name
        self.body = group(text, "cell", name)

    def capacitance(self, pin):
        match = re.search(r"(?<![a-z_])capacitance\s*:\s*([-+0-9.eE]+)", group(self.body, "pin", pin))
        if not match:
            raise LibertyError(f"{self.name}.{pin} has no capacitance")
        return float(match.group(1))

    def arc(self, output, related, edge, slew_ns, load_pf):
        """Delay and transition (ns) of output's rising or falling edge caused by related."""
        pin = group(self.body, "pin", output)
        for match in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pin):
            timing = block(pin, match.start())
            if re.search(r"related_pin\s*:\s*\"%s\"" % related, timing):
                return (lookup(timing, f"cell_{edge}", slew_ns, load_pf),
                        lookup(timing, f"{edge}_transition", slew_ns, load_pf))
        raise LibertyError(f"{self.name} has no arc {related} to {output}")


def read_netlist(path, cells_path):
    """Instances of the mapped logic as (cell, {pin: net})."""
    pins = {}
    for line in open(cells_path):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    instances = []
    for line in open(path):
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        kind = fields[-1]
        if kind not in pins or len(pins[kind]) != len(fields) - 2:
            raise LibertyError(f"instance {fields[0]} of {kind} does not match the kit's pins")
        instances.append((kind, dict(zip(pins[kind], fields[1:-1]))))
    if not instances:
        raise LibertyError(f"no instances in {path}")
    return instances


def net_loads(instances, cells):
    loads = {}
    for kind, connections in instances:
        for pin, net in connections.items():
            if pin in SUPPLIES or pin in ("Q", "Y", "X", "L_HI", "L_LO"):
                continue
            loads[net] = loads.get(net, 0.0) + cells[kind].capacitance(pin)
    return loads


def driver(instances, net):
    found = [(kind, connections) for kind, connections in instances
             if connections.get("Q") == net or connections.get("Y") == net]
    if len(found) != 1:
        raise LibertyError(f"net {net} has {len(found)} drivers")
    return found[0]


def timing(instances, cells, loads):
    """Delay from the falling CLK edge and transition of each output's rise and fall (ns)."""
    inverted_clock = [connections["Y"] for kind, connections in instances
                      if kind == INVERTER and connections["A"] == "CLK"]
    if len(inverted_clock) != 1:
        raise LibertyError("the flip-flops' clock is not one inverter on CLK")
    clock_net = inverted_clock[0]
    clock_delay, clock_slew = cells[INVERTER].arc("Y", "A", "rise", CLOCK_SLEW_NS, loads[clock_net])

    result = {}
    for port in OUTPUTS:
        kind, connections = driver(instances, port)
        load = loads.get(port, 0.0) + PORT_LOAD_PF
        edges = {}
        for edge in ("rise", "fall"):
            if kind == FLOP:
                if connections["CLK"] != clock_net:
                    raise LibertyError(f"{port} comes from a flip-flop off the CLK inverter")
                delay, slew = cells[FLOP].arc("Q", "CLK", edge, clock_slew, load)
                edges[edge] = (clock_delay + delay, slew)
            elif kind == INVERTER:
                source_kind, source = driver(instances, connections["A"])
                if source_kind != FLOP or source["CLK"] != clock_net:
                    raise LibertyError(f"{port} is not an inverted flip-flop output")
                opposite = "fall" if edge == "rise" else "rise"
                delay, slew = cells[FLOP].arc("Q", "CLK", opposite, clock_slew, loads[connections["A"]])
                inverter_delay, inverter_slew = cells[INVERTER].arc("Y", "A", edge, slew, load)
                edges[edge] = (clock_delay + delay + inverter_delay, inverter_slew)
            else:
                raise LibertyError(f"{port} is driven by {kind}, which this model does not time")
        result[port] = edges
    return result


def swing(text):
    """Share of the full swing that the Liberty's transitions measure."""
    shares = []
    for edge in ("rise", "fall"):
        lower = re.search(r"slew_lower_threshold_pct_%s\s*:\s*([0-9.]+)" % edge, text)
        upper = re.search(r"slew_upper_threshold_pct_%s\s*:\s*([0-9.]+)" % edge, text)
        if not lower or not upper:
            raise LibertyError(f"no slew thresholds for {edge}")
        shares.append((float(upper.group(1)) - float(lower.group(1))) / 100)
    if abs(shares[0] - shares[1]) > 1e-9 or not 0 < shares[0] <= 1:
        raise LibertyError(f"slew thresholds {shares}")
    return shares[0]


def ramps(edges, share):
    """Bridge delay and full-swing ramp (ns) that put the ramp's midpoint at the cell's delay."""
    result = {}
    for edge, (delay, slew) in edges.items():
        ramp = slew / share
        result[edge] = (max(delay - ramp / 2, 0.001), ramp)
    return result


def write(path, vvp, corners, input_loads):
    lines = ["* jalcmx_ctrl through d_cosim",
             "* Written by scripts/ctrl_cosim.py from the kit's Liberty, edit that script instead",
             "* A deck includes either this register model or the mapped cells of build/ctrl/jalcmx_ctrl.spice,",
             "* which share the subcircuit's name and ports.", ""]

    # cell delays and edges at the supply's Liberty corner
    lines.append("* cell delays and edges (s) of the nearest Liberty corner")
    for number, (condition, corner) in enumerate([("vdd < 1.17", "slow"), ("vdd > 1.23", "fast"),
                                                  (None, "typical")]):
        keyword = ".if" if number == 0 else (".elseif" if condition else ".else")
        lines.append(f"{keyword} ({condition})" if condition else keyword)
        values = []
        for port in OUTPUTS:
            for edge in ("rise", "fall"):
                delay, slew = corners[corner][port][edge]
                values.append(f"ctrl_{port.lower()}_{edge}={delay * 1e-9:.4g}")
                values.append(f"ctrl_{port.lower()}_{edge}_edge={slew * 1e-9:.4g}")
        for start in range(0, len(values), 4):
            lines.append(".param " + " ".join(values[start:start + 4]))
    lines += [".endif", ""]

    ports = " ".join(INPUTS + ["GF1", "GF3", "GF4", "GR1", "GR3", "GR4", "GS1", "GSH", "RUN", "READY"])
    lines += [f".subckt jalcmx_ctrl {ports} VDD VSS", ""]

    # input pins
    lines.append("* input pins: threshold at half supply, the mapped cells' pin capacitance")
    lines.append(".model ctrl_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)")
    lines.append("Ainputs [%s] [%s] ctrl_input" % (" ".join(INPUTS), " ".join(f"d_{name.lower()}" for name in INPUTS)))
    for name in INPUTS:
        lines.append(f"C{name} {name} VSS {input_loads[name] * 1e-12:.4g}")
    lines.append("")

    # registers in Icarus
    lines.append("* registers and gates in Icarus, with the cells' delays in the output stages below")
    lines.append(f'.model ctrl_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12')
    lines.append("Alogic [%s] [%s] ctrl_logic" % (" ".join(f"d_{name.lower()}" for name in INPUTS),
                                                 " ".join(f"q_{name.lower()}" for name in OUTPUTS)))
    lines.append("")

    # output stages
    lines.append("* output stages: each port's cell, its delay from the falling CLK edge to the midpoint of")
    lines.append("* a full-swing ramp")
    lines.append("* The ramps swing from ground (node 0), which every stage deck ties VSS to.")
    for port in OUTPUTS:
        lower = port.lower()
        lines.append(f".model ctrl_{lower}_delay d_buffer(rise_delay={{ctrl_{lower}_rise}} "
                     f"fall_delay={{ctrl_{lower}_fall}})")
        lines.append(f"Adelay_{lower} q_{lower} e_{lower} ctrl_{lower}_delay")
        lines.append(f".model ctrl_{lower}_edge dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
                     f"t_rise={{ctrl_{lower}_rise_edge}} t_fall={{ctrl_{lower}_fall_edge}})")
        lines.append(f"Aedge_{lower} [e_{lower}] [{port}] ctrl_{lower}_edge")
    lines += ["", ".ends jalcmx_ctrl", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", required=True, help="folder of the kit's Liberty files")
    parser.add_argument("--cells", required=True, help="the kit's cell SPICE, for pin orders")
    parser.add_argument("--netlist", required=True, help="the mapped logic's SPICE subcircuit")
    parser.add_argument("--vvp", required=True, help="compiled Icarus model, as d_cosim finds it")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        instances = read_netlist(args.netlist, args.cells)
        corners = {}
        input_loads = None
        for corner, name in LIBERTY.items():
            print(f"ctrl_cosim: reading {name}")
            text = Path(args.liberty, name).read_text()
            cells = {kind: Cell(text, kind) for kind in {kind for kind, _ in instances}}
            loads = net_loads(instances, cells)
            share = swing(text)
            corners[corner] = {port: ramps(edges, share)
                               for port, edges in timing(instances, cells, loads).items()}
            if corner == "typical":
                input_loads = {name: loads.get(name, 0.0) for name in INPUTS}
        missing = [name for name, load in input_loads.items() if load <= 0]
        if missing:
            raise LibertyError(f"inputs {missing} drive no cell")
    except (LibertyError, OSError, ValueError) as error:
        print(f"ctrl_cosim: {error}", file=sys.stderr)
        return 1

    write(args.out, args.vvp, corners, input_loads)
    for port in OUTPUTS:
        rise, fall = corners["typical"][port]["rise"], corners["typical"][port]["fall"]
        print(f"ctrl_cosim: {port} typical rise after {rise[0]:.3f} ns over {rise[1]:.3f} ns, "
              f"fall after {fall[0]:.3f} ns over {fall[1]:.3f} ns")
    print(f"ctrl_cosim: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
