"""Starting state of a deck at one corner"""
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# branch of each corner in a deck's starting-state block
# Slow and cold shares slow's supply, so the decks raise corner_cold from the control section,
# and corner_mid for ss at 1.14 V from 0 to 75 C (slow_mid, read at 27 C). The held decks also
# raise corner_hot above 75 C, whose branch for ff at 1.26 V and 125 C (fast_hot) comes before
# fast's, so fast opens with .elseif there. Each corner lists the openings its branch may have.
BRANCHES = {
    "fast_hot": (".if (vdd > 1.23 && corner_hot == 1)",),
    "fast": (".if (vdd > 1.23)", ".elseif (vdd > 1.23)"),
    "tt": (".elseif (vdd > 1.17)",),
    "slow_cold": (".elseif (corner_cold == 1)",),
    "slow_mid": (".elseif (corner_mid == 1)",),
    "slow": (".else",),
}
WIDTH = 100


class StateError(Exception):
    pass


def statements(text):
    """Netlist statements with their continuation lines joined, as (first line, last line, text)."""
    lines = text.splitlines()
    result = []
    for number, line in enumerate(lines):
        if line.startswith("+") and result:
            first, _, joined = result[-1]
            result[-1] = (first, number, joined + " " + line[1:])
        else:
            result.append((number, number, line))
    return result


def state_nodes(text):
    """Nodes of the first .ic in the deck's starting-state block."""
    for _, _, statement in statements(text):
        if statement.lower().startswith(".ic ") and "{" not in statement:
            nodes = re.findall(r"v\(([^)]+)\)\s*=", statement, re.IGNORECASE)
            if nodes:
                return nodes
    raise StateError("no .ic with numeric values")


def set_parameters(text, settings):
    """The run deck with each NAME=VALUE of settings in place of NAME's value on its .param line."""
    for setting in settings:
        name, _, value = setting.partition("=")
        pattern = re.compile(r"^(\.param\b.*?\s)%s\s*=\s*(\{[^}]*\}|\S+)" % re.escape(name),
                             re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{name}={value}", text)
        if count != 1:
            raise StateError(f"parameter {name} is set on {count} .param lines, expected one")
    return text


def probe_deck(text, nodes, at_ns):
    """The run deck cut off after its first transient at the reading time, with a find per node."""
    sections = re.finditer(r"^\.control\s*$(.*?)^\.endc\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    control = next((section for section in sections
                    if re.search(r"^\s*tran\s", section.group(1), re.MULTILINE | re.IGNORECASE)), None)
    if not control:
        raise StateError("no control section with a transient")
    kept = []
    for line in control.group(1).splitlines():
        words = line.split()
        if words and words[0].lower() in ("save", "wrdata", "meas", "let"):
            continue
        if words and words[0].lower() == "tran":
            if len(words) < 3:
                raise StateError(f"transient without a stop time: {line}")
            words[2] = f"{at_ns + 1}n"
            kept.append("save " + " ".join(f"v({node})" for node in nodes))
            kept.append(" ".join(words))
            for index, node in enumerate(nodes):
                kept.append(f"meas tran state{index} find v({node}) at={at_ns}n")
                kept.append(f'echo "state {node} = $&state{index}"')
            break
        kept.append(line)
    else:
        raise StateError("no transient in the control section")
    body = "\n".join(kept)
    return text[:control.start(1)] + "\n" + body + "\n" + text[control.end(1):]


def ic_lines(values):
    """Values as .ic lines with continuations, four decimals."""
    lines, line = [], ".ic"
    for node, value in values:
        item = f" v({node})={value:.4f}"
        if len(line) + len(item) > WIDTH:
            lines.append(line)
            line = "+" + item
        else:
            line += item
    lines.append(line)
    return lines


def read(run_folder, at_ns, settings=()):
    run_folder = Path(run_folder)
    text = set_parameters((run_folder / "run.sp").read_text(), settings)
    nodes = state_nodes(text)
    with tempfile.TemporaryDirectory() as work:
        for item in run_folder.iterdir():
            if item.is_file() and item.suffix not in (".txt", ".log"):
                shutil.copy(item, work)
        init = run_folder.parent.parent.parent / "spice" / ".spiceinit"
        if not init.exists():
            raise StateError(f"no {init}")
        shutil.copy(init, work)
        Path(work, "state.sp").write_text(probe_deck(text, nodes, at_ns))
        print(f"read_state: running {run_folder} to {at_ns} ns", file=sys.stderr)
        result = subprocess.run(["ngspice", "-b", "state.sp"], cwd=work, capture_output=True, text=True)
    found = dict(re.findall(r"^state (\S+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE))
    missing = [node for node in nodes if node not in found]
    if result.returncode != 0 or missing:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise StateError(f"ngspice exited {result.returncode}, no value for {missing[:4]}\n{tail}")
    return [(node, float(found[node])) for node in nodes]


def write_branch(deck, corner, values):
    """Replace the .ic of one corner's branch in the deck's starting-state block."""
    lines = Path(deck).read_text().splitlines()
    openings = BRANCHES[corner]
    try:
        start = next(number for number, line in enumerate(lines) if line.strip() in openings)
    except StopIteration:
        raise StateError(f"{deck} has no line '{' or '.join(openings)}'")
    first = start + 1
    if not lines[first].lower().startswith(".ic"):
        raise StateError(f"{deck}: the branch of {corner} does not start with .ic")
    last = first
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    old_nodes = re.findall(r"v\(([^)]+)\)\s*=", " ".join(lines[first:last + 1]))
    if [node.lower() for node in old_nodes] != [node.lower() for node, _ in values]:
        raise StateError(f"{deck}: the branch of {corner} holds other nodes than the run")
    lines[first:last + 1] = ic_lines(list(zip(old_nodes, [value for _, value in values])))
    Path(deck).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a run folder that signoff sim wrote for the deck")
    parser.add_argument("--at-ns", type=float, required=True, help="time of the reading")
    parser.add_argument("--deck", help="deck or body whose branch takes the values")
    parser.add_argument("--corner", choices=sorted(BRANCHES))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a deck parameter to change for the reading run, for a longer run")
    args = parser.parse_args(argv)
    try:
        values = read(args.run, args.at_ns, args.set)
        if args.deck:
            if not args.corner:
                raise StateError("--deck needs --corner")
            write_branch(args.deck, args.corner, values)
            print(f"read_state: wrote the {args.corner} state of {args.deck}", file=sys.stderr)
        else:
            print("\n".join(ic_lines(values)))
    except (StateError, OSError) as error:
        print(f"read_state: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
