"""Common-mode variance shares"""
import math
import re

from jalcmx.measure import MeasureError

# threshold mismatch of the kit's sg13_lv devices, mV um
PELGROM_MV_UM = {"sg13_lv_nmos": 3.9, "sg13_lv_pmos": 2.2}

# device groups of the amplifier (xota) and the bias (xbias)
GROUPS = {
    "control pair": ["xota.MC1", "xota.MC2", "xota.MC3"],
    "control tail": ["xota.MTC"],
    "control diode": ["xota.MCD"],
    "fold sinks": ["xota.MS1", "xota.MS2"],
    "input tail": ["xota.MT"],
    "input pair": ["xota.M1", "xota.M2"],
    "PMOS loads": ["xota.ML1", "xota.ML2"],
    "cascodes": ["xota.MNC1", "xota.MNC2", "xota.MPC1", "xota.MPC2"],
    "output stage": ["xota.MN2P", "xota.MP2P", "xota.MN2N", "xota.MP2N"],
    "VBN replica diode": ["xbias.M5"],
    "replica copies": ["xbias.M3", "xbias.M3C", "xbias.M3T", "xbias.M3I", "xbias.M3K", "xbias.M3M"],
    "VBNC diodes": ["xbias.M6", "xbias.M7", "xbias.M7B"],
    "other bias": ["xbias.M0", "xbias.M1", "xbias.M2", "xbias.M8", "xbias.M9", "xbias.M10",
                   "xbias.M11", "xbias.M12", "xbias.M13", "xbias.M14"],
}


def devices(text, prefix):
    """{prefix.name: (model, w um, l um)} of the sg13_lv MOS devices of one subcircuit netlist."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].startswith("XM") or words[5] not in PELGROM_MV_UM:
            continue
        size = dict(re.findall(r"\b([wl])=([0-9.]+)u\b", line))
        if set(size) != {"w", "l"}:
            raise MeasureError(f"{words[0]}: no width or length in um")
        found[f"{prefix}.{words[0][1:]}"] = (words[5], float(size["w"]), float(size["l"]))
    return found


def sensitivities(log, step_v):
    """Nominal common mode (V) and {device: output common-mode shift per volt of threshold} from a run log."""
    nominal, shifted = None, {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["nominal"]:
            nominal = float(words[1])
        elif words[:1] == ["shifted"]:
            if len(words) != 3:
                raise MeasureError(f"unparsed line {line!r}")
            shifted[words[1]] = float(words[2])
    if nominal is None or not shifted:
        raise MeasureError("the run printed no nominal or no shifted common mode")
    values = [nominal, *shifted.values()]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a common mode that is not finite")
    return nominal, {name: (value - nominal) / step_v for name, value in shifted.items()}


def shares(sensitivity, sizes):
    """Rows (group, contribution mV, share %) largest first, and the total sigma in mV.

    Each device adds (sensitivity x Pelgrom sigma of its whole gate)^2 to the variance."""
    missing = sorted(set(sensitivity) - set(sizes))
    if missing:
        raise MeasureError(f"no size for {', '.join(missing)}")
    variance = {}
    for name, slope in sensitivity.items():
        model, width, length = sizes[name]
        sigma_mv = PELGROM_MV_UM[model] / math.sqrt(width * length)
        variance[name] = (slope * sigma_mv) ** 2
    total = sum(variance.values())
    if total <= 0:
        raise MeasureError("no device moves the common mode")
    listed = [name for members in GROUPS.values() for name in members]
    unknown = sorted(set(variance) - set(listed))
    if unknown:
        raise MeasureError(f"no group for {', '.join(unknown)}")
    rows = []
    for group, members in GROUPS.items():
        part = sum(variance.get(name, 0.0) for name in members)
        rows.append((group, math.sqrt(part), 100 * part / total))
    rows.sort(key=lambda row: -row[1])
    return rows, math.sqrt(total)
