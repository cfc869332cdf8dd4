"""Miller-bank sweep at one corner"""
import argparse
import math
import re
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jalcmx.measure import MeasureError
from jalcmx.netlist import spice_number
from jalcmx.rst import simple_table

CONFIG = "signoff/jalcmx.toml"
CORNERS = ("tt", "slow", "slow_cold", "fast")
SCHEMATIC = "build/xschem/jalcmx_ota.spice"
CORE = "spice/jalcmx_core.spice"
OTA = "Xota"

# schematic devices of each group
GROUPS = {
    "common": ["XRZ0P", "XRZ0N"],
    "branch": ["XRZAP", "XRZBP", "XRZCP", "XRZAN", "XRZBN", "XRZCN"],
    "switch": ["XMSBP", "XMSCP", "XMSBN", "XMSCN"],
}

# parameters that a scale factor multiplies
# A resistor is scaled in length and keeps its contacts. A switch's junction areas and perimeters
# are scaled with its width, as for that many fingers in parallel, because a switch widened
# without them reads faster than one that can be drawn.
SCALED = {"rppd": ("l",), "sg13_lv_nmos": ("w", "as", "ad", "ps", "pd")}

# name, label, factor of each group
VARIANTS = [
    ("as_built", "As built", {}),
    ("common_half", "Common resistor halved", {"common": 0.5}),
    ("common_double", "Common resistor doubled", {"common": 2.0}),
    ("branch_0p6", "Branch resistors at 0.6 times", {"branch": 0.6}),
    ("branch_0p8", "Branch resistors at 0.8 times", {"branch": 0.8}),
    ("branch_1p2", "Branch resistors at 1.2 times", {"branch": 1.2}),
    ("branch_1p5", "Branch resistors at 1.5 times", {"branch": 1.5}),
    ("switch_double", "Miller switches twice as wide", {"switch": 2.0}),
]

GAINS = (1, 4, 8)
COLUMNS = [
    ("Error 40 ns into amplify at gains 1, 4, 8 (%)", "settle_g{}_pct"),
    ("Settling time to 0.1% at gains 1, 4, 8 (ns)", "settling_time_g{}_ns"),
    ("Gain error at gains 1, 4, 8 (%)", "error_g{}_pct"),
]

# ends holds a resistor's two ends or a switch's drain and source, and size the schematic's
# length of a resistor or total width of a switch
Device = namedtuple("Device", "name model ends gate key size")


def fold(text):
    """Lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split(words):
    """Nodes, model and parameters of one instance line."""
    model = max(index for index, word in enumerate(words) if "=" not in word)
    parameters = {}
    for word in words[model + 1:]:
        key, _, value = word.partition("=")
        parameters[key.lower()] = value
    return words[1:model], words[model], parameters


def schematic_devices(schematic, core):
    """Each group's devices from the amplifier's schematic, with their nets as the extraction names them."""
    lines = [line.split() for line in fold(schematic) if line.strip() and not line.startswith("*")]
    header = next((words for words in lines if words[:2] == [".subckt", "jalcmx_ota"]), None)
    call = next((line.split() for line in fold(core) if line.split()[:1] == [OTA]), None)
    if header is None or call is None:
        raise MeasureError("no jalcmx_ota subcircuit or no instance of it in the core")
    outside = dict(zip(header[2:], call[1:]))
    instances = {words[0]: words for words in lines}

    # name an inner net as the extraction does, after the instance in lower case
    def net(name):
        return outside.get(name, f"{OTA.lower()}_{name.lower()}")

    devices = {}
    for group, names in GROUPS.items():
        devices[group] = []
        for name in names:
            if name not in instances:
                raise MeasureError(f"{name} is not in the amplifier's schematic")
            nodes, model, parameters = split(instances[name])
            if model not in SCALED:
                raise MeasureError(f"{name} is a {model}, which the sweep cannot scale")
            if model == "rppd":
                device = Device(name, model, {net(nodes[0]), net(nodes[1])}, None, "l", spice_number(parameters["l"]))
            else:
                device = Device(name, model, {net(nodes[0]), net(nodes[2])}, net(nodes[1]), "w",
                                spice_number(parameters["w"]) * float(parameters.get("m", 1)))
            devices[group].append(device)
    return devices


def matches(nodes, device):
    if device.gate is None:
        return set(nodes[:2]) == device.ends
    return len(nodes) == 4 and nodes[1] == device.gate and {nodes[0], nodes[2]} == device.ends


def scale(value, factor):
    """A SPICE value times a factor, keeping its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", value, re.IGNORECASE)
    if not match:
        raise MeasureError(f"unparsed value {value!r}")
    return f"{float(match.group(1)) * factor:.6g}{match.group(2)}"


def rewrite(text, devices, factors):
    """The extracted netlist with each group's devices scaled, and a line per device changed."""
    lines = fold(text)
    changes = []
    for group, factor in factors.items():
        for device in devices[group]:
            # find the device's fingers
            found = []
            for index, line in enumerate(lines):
                words = line.split()
                if words and words[0][0] in "xX" and device.model in words:
                    nodes, _, parameters = split(words)
                    if matches(nodes, device):
                        found.append((index, parameters))
            if not found:
                raise MeasureError(f"{device.name}: no {device.model} on {' '.join(sorted(device.ends))} in the netlist")

            # check them against the schematic
            if any(device.key not in parameters for _, parameters in found):
                raise MeasureError(f"{device.name}: an instance has no {device.key}")
            total = sum(spice_number(parameters[device.key]) for _, parameters in found)
            if not math.isclose(total, device.size, rel_tol=1e-3):
                raise MeasureError(f"{device.name}: {len(found)} instances of {device.key} {total * 1e6:.4g} um "
                                   f"in all, against {device.size * 1e6:.4g} um in the schematic")

            # scale every named parameter
            for index, parameters in found:
                words = lines[index].split()
                for key in SCALED[device.model]:
                    position = next((place for place, word in enumerate(words) if word.lower().startswith(key + "=")), None)
                    if position is None:
                        raise MeasureError(f"{device.name}: {words[0]} has no {key}")
                    words[position] = f"{key}={scale(parameters[key], factor)}"
                lines[index] = " ".join(words)
            changes.append(f"{device.name}: {len(found)} instances, {device.key} {device.size * 1e6:.4g} um "
                           f"to {device.size * factor * 1e6:.4g} um")
    return "\n".join(lines) + "\n", changes


def printed(path):
    """Figures of a post.log, which holds only 'name = value' lines."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise MeasureError(f"{path}: unparsed line {line.strip()!r}")
        found[match.group(1)] = float(match.group(2))
    return found


def prepare(variant, devices, source, out):
    """Write one variant's netlist and configuration, and return the configuration."""
    name, label, factors = variant
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    text, changes = rewrite(source.read_text(), devices, factors)
    netlist = folder / "jalcmx_core.spice"
    netlist.write_text(f"* Written by scripts/miller_sweep.py: {label}, from {source}\n"
                       + "".join(f"* {change}\n" for change in changes) + text)
    config = folder / "sweep.toml"
    config.write_text(f'# Written by scripts/miller_sweep.py: {label}\ninclude = "{CONFIG}"\n'
                      f'name = "jalcmx-miller-{name}"\n\n'
                      f'[[cell]]\nname = "jalcmx_core"\nnetlist = "{netlist}"\n')
    for change in changes:
        print(f"miller-sweep: {name}: {change}", flush=True)
    return config


def run(variant, config, out, corner):
    name = variant[0]

    # run one nominal simulation on one core
    command = ["signoff", "sim", str(config), "gain", "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out / name / "run")]
    print(f"miller-sweep: running {name}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (out / name / "signoff.log").write_text(result.stdout + result.stderr)
    print(f"miller-sweep: {name} done, exit {result.returncode}", flush=True)
    return result.returncode


def cells(out, variant, corner):
    """Table cells of one variant, or its failure."""
    name, label, _ = variant
    try:
        found = printed(out / name / "run" / "spec" / "gain" / corner / "post.log")
        missing = [pattern.format(gain) for _, pattern in COLUMNS for gain in GAINS if pattern.format(gain) not in found]
        if missing:
            raise MeasureError(f"no {', '.join(missing)}")
    except MeasureError as error:
        return [label, f"failed: {error}", "", ""], False
    return [label] + [", ".join(f"{found[pattern.format(gain)]:#.3g}" for gain in GAINS) for _, pattern in COLUMNS], True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/miller-sweep")
    parser.add_argument("--corner", default="slow_cold", choices=CORNERS)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--table-only", action="store_true", help="remake the table from the last runs")
    options = parser.parse_args(argv)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    if not options.table_only:
        # extract the drawn core
        source = out / "extracted" / "jalcmx_core.spice"
        print("miller-sweep: extracting jalcmx_core", flush=True)
        result = subprocess.run(["signoff", "extract", CONFIG, "jalcmx_core", "--out", str(out / "extract"),
                                 "--to", str(source.parent)], capture_output=True, text=True)
        if result.returncode != 0 or not source.is_file():
            print(f"miller-sweep: signoff extract failed\n{result.stdout}{result.stderr}", file=sys.stderr)
            return 1

        # write every variant before the first run, so a missing device stops the sweep early
        try:
            devices = schematic_devices(Path(SCHEMATIC).read_text(), Path(CORE).read_text())
            configs = [prepare(variant, devices, source, out) for variant in VARIANTS]
        except (MeasureError, OSError) as error:
            print(f"miller-sweep: {error}", file=sys.stderr)
            return 1

        # run the gain bench, a few variants at a time
        with ThreadPoolExecutor(options.jobs) as pool:
            list(pool.map(lambda job: run(job[0], job[1], out, options.corner), zip(VARIANTS, configs)))

    # write the table
    lines = [["Variant"] + [heading for heading, _ in COLUMNS]]
    failed = []
    for variant in VARIANTS:
        row, good = cells(out, variant, options.corner)
        lines.append(row)
        if not good:
            failed.append(variant[0])
    text = (simple_table(lines) + f"\nGain bench at {options.corner} on the extracted core, one variant a run, "
            "written by scripts/miller_sweep.py. The wiring capacitance is that of the drawn core in every variant.\n")
    (out / "table.rst").write_text(text)
    print(text, end="")
    print(f"miller-sweep: table in {out / 'table.rst'}")
    if failed:
        print(f"miller-sweep: no figures from {', '.join(failed)}, see signoff.log in their folders", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
