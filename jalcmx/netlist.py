"""SPICE netlist reading"""
import re

from jalcmx.measure import MeasureError

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (10u, 0.5p, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?", text.strip().lower())
    if not match:
        raise MeasureError(f"unparsed number {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def subcircuit_lines(text, name):
    """Joined instance lines of one subcircuit, with continuation lines folded in and comments left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    inside = None
    body = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if inside is not None:
                raise MeasureError(f"subcircuit {name} is defined twice")
            inside = True
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if inside is None:
        raise MeasureError(f"no subcircuit {name}")
    if inside:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return body


def instances(body, model):
    """Nodes and parameters of every instance of a model in the given lines."""
    found = []
    for line in body:
        words = line.split()
        if words[0][0].lower() != "x" or model not in words:
            continue
        parameters = {}
        for word in words[words.index(model) + 1:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise MeasureError(f"unparsed parameter {word!r} in {words[0]}")
            parameters[key.lower()] = spice_number(value)
        found.append((words[1:words.index(model)], parameters))
    return found
