"""Crossing-corner runs"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jalcmx.rst import simple_table

CONFIG = "benches/crossings.toml"
# slow_cold is a signed-off corner, which CI runs, so it stays here only for the input common modes
CROSSINGS = ["fast_hot_low", "slow_bcs", "fast_wcs"]
BLOCK_BENCHES = ["sampler", "clkgen", "function"]
INPUT_COMMON_MODES = ["0.5", "0.7"]
INPUT_CORNERS = ["slow", "slow_cold"]


def cases():
    """Every (name, bench, corner, at) that the crossings ask for."""
    found = [(f"{bench}_{corner}", bench, corner, None) for corner in CROSSINGS for bench in BLOCK_BENCHES]
    for corner in INPUT_CORNERS:
        for common in INPUT_COMMON_MODES:
            found.append((f"function_{corner}_vincm{common}", "function", corner, f"vincm={common}"))
    return found


def run(case, out):
    name, bench, corner, at = case
    # one nominal run on one core each, since the pool runs several at once
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out / name)]
    if at:
        command += ["--at", at]
    print(f"crossings: running {name}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (out / f"{name}.log").write_text(result.stdout + result.stderr)
    return result.returncode


def rows(case, out):
    """Table lines of one case: its rows with limit, figure and status, and its tail headroom."""
    name, bench, corner, at = case
    table = out / name / "spec" / "table.md"
    if not table.is_file():
        return [(name, "(no table)", "", "", "", "run failed, see " + str(out / f"{name}.log"))]
    lines = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 8:
            lines.append((name, cells[0], cells[1], cells[2], cells[3], cells[7]))

    # add the headroom that the function bench prints without a row
    for log in (out / name / "spec" / bench).glob("*/run.log"):
        match = re.search(r"^tail_headroom_v\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
        if match:
            lines.append((name, "input tail source-drain voltage, least over full scale", "", match.group(1), "V", "printed"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=7)
    options = parser.parse_args(argv)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    # run every case, a few at a time
    with ThreadPoolExecutor(options.jobs) as pool:
        codes = list(pool.map(lambda case: run(case, out), cases()))

    # write the table
    table = [("Case", "Row", "Limit", "Figure", "Unit", "Status")]
    for case in cases():
        table += rows(case, out)
    text = simple_table(table)
    (out / "table.rst").write_text(text)
    print(text, end="")
    missing = [case[0] for case in cases() if not (out / case[0] / "spec" / "table.md").is_file()]
    print(f"crossings: {len(codes)} runs, {sum(code != 0 for code in codes)} with a non-zero exit; table in {out / 'table.rst'}")
    if missing:
        print(f"crossings: no table from {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
