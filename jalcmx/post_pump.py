"""Charge pump bench figures"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from jalcmx import measure

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# steady windows that follow each release of PD, as in the deck (s)
FINAL_WINDOWS = ((2400e-9, 4400e-9), (10925e-9, 11925e-9))

# VPP must stay this close to its steady range once started (V)
START_BAND_V = 0.020

# a decision is read this long before the next edge, and must have settled by then (s)
DECISION_GUARD = 1e-9

# FB must differ from VCM by this much for a decision's sign to be judged (V)
SIGN_MARGIN_V = 0.003


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasureError(f"{path}: no binary section")
    header = blob[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [row.split()[1].lower() for row in header[index + 1:] if len(row.split()) >= 3]
            break
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise measure.MeasureError(f"{path}: complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise measure.MeasureError(f"{path}: header without variable and point counts") from None
    if len(names) != count or count == 0:
        raise measure.MeasureError(f"{path}: {len(names)} variable names for {count} variables")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != count * points * 8:
        raise measure.MeasureError(f"{path}: {len(body)} data bytes, expected {count * points * 8}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: values that are not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def netlist_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistors(texts):
    """Every MOS of the top level, flattened: (path, kind, drain, gate, source, body) with net paths."""
    subckts = {}
    top = []
    current = None
    for text in texts:
        for line in netlist_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = subckts.setdefault(words[1], {"ports": ports, "lines": []})
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
            elif words[0].startswith("x"):
                top.append(words)

    found = []

    def visit(lines, prefix, nets):
        def net(name):
            if name in nets:
                return nets[name]
            return prefix + name
        for words in lines:
            if not words[0].startswith("x"):
                continue
            nodes = [w for w in words[1:] if "=" not in w]
            model = nodes[-1] if nodes else ""
            if model in MOS_MODELS:
                if len(nodes) != 5:
                    raise measure.MeasureError(f"{words[0]}: a MOS needs four nets")
                found.append((prefix + words[0], MOS_MODELS[model], *[net(n) for n in nodes[:4]]))
            elif model in subckts:
                inner = subckts[model]
                if len(nodes) - 1 != len(inner["ports"]):
                    raise measure.MeasureError(f"{words[0]}: {len(nodes) - 1} nets for {model}'s "
                                               f"{len(inner['ports'])} ports")
                mapping = {port: net(n) for port, n in zip(inner["ports"], nodes[:-1])}
                visit(inner["lines"], prefix + words[0] + ".", mapping)

    visit(top, "", {"0": "0", "gnd": "0"})
    if not found:
        raise measure.MeasureError("no MOS in the netlist")
    return found


def mim_area_um2(text, cell="jalcmx_pump"):
    """Area of every cap_cmim of one cell, in square micrometres."""
    area, inside = 0.0, False
    for line in netlist_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside and "cap_cmim" in words:
            sizes = dict(w.split("=", 1) for w in words if "=" in w)
            try:
                area += float(sizes["w"].rstrip("u")) * float(sizes["l"].rstrip("u"))
            except (KeyError, ValueError):
                raise measure.MeasureError(f"{words[0]}: no width and length in micrometres") from None
    if area == 0:
        raise measure.MeasureError(f"no cap_cmim in {cell}")
    return area


def voltage(data, net):
    if net == "0":
        return np.zeros_like(data["time"])
    key = f"v({net})"
    if key not in data:
        raise measure.MeasureError(f"no vector {key}")
    return data[key]


def device_stress(data, devices):
    """Largest |Vgs|, |Vgd| or |Vds| and largest drain or source junction forward bias of each
    device, as (name, across, forward)."""
    result = []
    for name, kind, drain, gate, source, body in devices:
        d, g, s, b = (voltage(data, n) for n in (drain, gate, source, body))
        across = max(np.max(np.abs(g - s)), np.max(np.abs(g - d)), np.max(np.abs(d - s)))
        bias = np.maximum(d - b, s - b) if kind == "p" else np.maximum(b - d, b - s)
        result.append((name, float(across), float(np.max(bias))))
    return result


def worst_of(each):
    """From device_stress's list, the largest voltage across and the largest forward bias, each
    with the device that has it."""
    if not each:
        raise measure.MeasureError("no devices to judge")
    worst = max(each, key=lambda item: item[1])
    leaky = max(each, key=lambda item: item[2])
    return (worst[1], worst[0]), (leaky[2], leaky[0])


def stress(data, devices):
    """Largest |Vgs|, |Vgd| or |Vds| of any device, and the largest forward bias of a drain or
    source junction, each with the device that has it."""
    return worst_of(device_stress(data, devices))


def releases(time, pd, level):
    """Times at which PD falls."""
    edges = measure.crossings(time, pd, level, "fall")
    if edges.size != len(FINAL_WINDOWS):
        raise measure.MeasureError(f"{edges.size} releases of PD, expected {len(FINAL_WINDOWS)}")
    return edges


def start_time(time, vpp, release, window):
    """Time from release until VPP enters, for good, its steady range widened by the band."""
    start, stop = window
    if not release < start < stop <= time[-1]:
        raise measure.MeasureError("steady window outside the record or before the release")
    steady = vpp[(time >= start) & (time <= stop)]
    if steady.size < 2:
        raise measure.MeasureError("no samples in the steady window")
    low, high = steady.min() - START_BAND_V, steady.max() + START_BAND_V
    span = (time >= release) & (time <= stop)
    outside = np.nonzero((vpp[span] < low) | (vpp[span] > high))[0]
    if outside.size == 0:
        return 0.0
    return float(time[span][outside[-1]] - release)


def decisions(data, vdd, windows):
    """Count, failures and latest settling of the comparators' decisions at the edges inside windows.

    A decision fails when it has not settled to a rail by DECISION_GUARD before the next edge,
    when the doubler's phase does not change exactly once at an edge that decided to pump and
    never at one that did not, or when it disagrees with the sign of FB - VCM at the edge
    while that differs by more than SIGN_MARGIN_V."""
    time = data["time"]
    clock = voltage(data, "clk")
    phase = voltage(data, "xdut.phase")
    difference = voltage(data, "xdut.fb") - voltage(data, "vcm")
    level = 0.5 * vdd
    edges = np.sort(np.concatenate([measure.crossings(time, clock, level, "rise"),
                                    measure.crossings(time, clock, level, "fall")]))
    rising = set(measure.crossings(time, clock, level, "rise"))
    count, failures, latest = 0, [], 0.0
    for here, after in zip(edges[:-1], edges[1:]):
        if not any(start <= here and after <= stop for start, stop in windows):
            continue
        count += 1
        wave = voltage(data, "xdut.pump_r" if here in rising else "xdut.pump_f")
        inside = (time > here) & (time < after - DECISION_GUARD)
        final = measure.sample(time, wave, [after - DECISION_GUARD])[0]
        pumped = final > level
        if not (0.9 * vdd < final or final < 0.1 * vdd):
            failures.append(f"{here * 1e9:.1f} ns: decision at {final:.3f} V")
            continue
        if pumped:
            off_rail = np.nonzero(wave[inside] < 0.9 * vdd)[0]
            if off_rail.size:
                latest = max(latest, time[inside][off_rail[-1]] - here)
        elif np.max(wave[inside]) > level:
            failures.append(f"{here * 1e9:.1f} ns: glitch on a decision to hold")
        toggles = measure.crossings(time[inside], phase[inside], level, "rise").size + \
            measure.crossings(time[inside], phase[inside], level, "fall").size
        if toggles != int(pumped):
            failures.append(f"{here * 1e9:.1f} ns: {toggles} phase changes for a decision to "
                            f"{'pump' if pumped else 'hold'}")
        sign = measure.sample(time, difference, [here])[0]
        if (sign < -SIGN_MARGIN_V and not pumped) or (sign > SIGN_MARGIN_V and pumped):
            failures.append(f"{here * 1e9:.1f} ns: FB - VCM {sign * 1e3:+.1f} mV, "
                            f"{'pumped' if pumped else 'held'}")
    if count == 0:
        raise measure.MeasureError("no clock edge inside the windows")
    return count, failures, latest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args(argv).folder)

    def compute():
        print("pump: reading pump.raw", file=sys.stderr)
        data = read_raw(folder / "pump.raw")
        texts = []
        for name in ("run.sp", "cells.spice"):
            if not (folder / name).is_file():
                raise measure.MeasureError(f"{folder / name}: no such file")
            texts.append((folder / name).read_text())
        match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", texts[0], re.M | re.I)
        if not match:
            raise measure.MeasureError("run.sp sets no vdd")
        vdd = float(match.group(1))
        time = data["time"]
        vpp = voltage(data, "vpp")

        print("pump: start from power-down", file=sys.stderr)
        figures = {}
        starts = releases(time, voltage(data, "pd"), 0.5 * vdd)
        for key, release, window in zip(("start_ns", "start_full_ns"), starts, FINAL_WINDOWS):
            figures[key] = start_time(time, vpp, release, window) * 1e9
        figures["start_worst_ns"] = max(figures["start_ns"], figures["start_full_ns"])

        print("pump: comparator decisions", file=sys.stderr)
        raises = measure.crossings(time, voltage(data, "pd"), 0.5 * vdd, "rise")
        windows = [(release, next((t for t in raises if t > release), time[-1])) for release in starts]
        count, failures, latest = decisions(data, vdd, windows)
        for line in failures[:10]:
            print(f"pump: {line}", file=sys.stderr)
        figures["decisions"] = count
        figures["decision_failures"] = len(failures)
        figures["decision_ns"] = latest * 1e9

        print("pump: terminal voltages of every transistor", file=sys.stderr)
        devices = transistors(texts)
        (across, worst_device), (forward, forward_device) = stress(data, devices)
        print(f"pump: {len(devices)} transistors, largest terminal voltage {across:.3f} V on "
              f"{worst_device}, largest junction forward bias {forward:.3f} V on {forward_device}",
              file=sys.stderr)
        figures["stress_v"] = across
        figures["junction_v"] = forward
        figures["mim_area_um2"] = mim_area_um2(texts[1])
        return figures

    return measure.print_figures("pump", compute)


if __name__ == "__main__":
    sys.exit(main())
