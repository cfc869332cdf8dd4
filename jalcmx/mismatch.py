"""Mismatch spread over seeds"""
import math
import re
import tomllib
from pathlib import Path

from jalcmx.measure import MeasureError
from jalcmx.rst import simple_table

FIGURES = ("cm_offset_mv", "vod_offset_mv", "error_pct")


def printed(path):
    """The figures of one run's post.log, which holds 'name = value' lines and nothing else."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found, other = {}, []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value) or match.group(1) in found:
            other.append(line.strip())
        else:
            found[match.group(1)] = value
    if not found:
        raise MeasureError(f"{path}: no figures ({' '.join(other) or 'empty'})")
    if other:
        raise MeasureError(f"{path}: unparsed line {other[0]!r}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def read_run(folder, samples, bench="function", corner="tt"):
    """Nominal figures and {draw: figures} of one signoff sim run with samples mismatch samples."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise MeasureError(f"{runs}: no such folder, so the run is missing")
    nominal = printed(runs / corner / "post.log")

    # number each sample by its draw, which signoff puts in the folder name
    draws = {}
    for path in runs.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if match:
            draws[int(match.group(1))] = path
    if len(draws) != samples:
        raise MeasureError(f"{runs}: {len(draws)} sample folders, not {samples}")
    return nominal, {draw: printed(draws[draw] / "post.log") for draw in sorted(draws)}


def spread(values, low=-math.inf, high=math.inf):
    """Mean, sample standard deviation (n - 1), extremes and count outside [low, high]."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasureError(f"{len(values)} samples, too few for a standard deviation")
    mean = math.fsum(values) / len(values)
    return {
        "count": len(values),
        "mean": mean,
        "sigma": math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1)),
        "least": min(values),
        "greatest": max(values),
        "outside": sum(value < low or value > high for value in values),
    }


def limit(path, row):
    """The min and max of one specification row."""
    rows = [spec for spec in tomllib.loads(Path(path).read_text()).get("spec", []) if spec.get("name") == row]
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} rows named {row}")
    if "min" not in rows[0] or "max" not in rows[0]:
        raise MeasureError(f"{path}: row {row} lacks a min or a max")
    return float(rows[0]["min"]), float(rows[0]["max"])


def summary(runs, low, high):
    """Table columns over all samples and for each seed; runs maps a seed to read_run's result."""
    # refuse seeds that share draws
    # Two seeds can give the same draws (0 and 100000 do), and their samples would count twice.
    seen = {}
    for seed, (_, samples) in runs.items():
        for draw in samples:
            if draw in seen:
                raise MeasureError(f"seeds {seen[draw]} and {seed} both give draw {draw}, so their samples are the same")
            seen[draw] = seed

    def column(samples, nominal=None):
        offsets = spread([figures["cm_offset_mv"] for figures in samples], low, high)
        errors = spread([figures["error_pct"] for figures in samples])
        result = {
            "samples": offsets["count"],
            "cm_mean": offsets["mean"],
            "cm_sigma": offsets["sigma"],
            "cm_least": offsets["least"],
            "cm_greatest": offsets["greatest"],
            "cm_outside": offsets["outside"],
            "vod_sigma": spread([figures["vod_offset_mv"] for figures in samples])["sigma"],
            "error_mean": errors["mean"],
            "error_worst": errors["greatest"],
        }
        if nominal:
            result.update({f"nominal_{name}": nominal[name] for name in FIGURES})
        return result

    columns = {"All": column([figures for _, samples in runs.values() for figures in samples.values()])}
    for seed, (nominal, samples) in runs.items():
        columns[f"Seed {seed}"] = column(list(samples.values()), nominal)
    return columns


def table(columns, low, high):
    """The summary as a reST simple table; a cell with no figure reads '..'."""
    rows = [
        ("samples", "Samples", ""),
        ("cm_mean", "Output common mode less 0.6 V, mean", "mV"),
        ("cm_sigma", "The same, sigma (n - 1)", "mV"),
        ("cm_least", "The same, least", "mV"),
        ("cm_greatest", "The same, greatest", "mV"),
        ("cm_outside", f"Samples outside {low:g} to {high:g} mV", ""),
        ("vod_sigma", "Differential offset, sigma (n - 1)", "mV"),
        ("error_mean", "Gain error at full scale, mean", "%"),
        ("error_worst", "Gain error at full scale, worst", "%"),
        ("nominal_cm_offset_mv", "Nominal output common mode less 0.6 V", "mV"),
        ("nominal_vod_offset_mv", "Nominal differential offset", "mV"),
        ("nominal_error_pct", "Nominal gain error at full scale", "%"),
    ]

    def cell(value):
        if value is None:
            return ""
        return str(value) if isinstance(value, int) else f"{value:.4g}"

    lines = [("Figure", "Unit", *columns)]
    lines += [(label, unit, *(cell(figures.get(key)) for figures in columns.values())) for key, label, unit in rows]
    return simple_table(lines)
