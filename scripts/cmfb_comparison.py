"""Dual-bank against single-bank CMFB at one corner"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jalcmx import cmfb, measure
from jalcmx.rst import simple_table

CONFIG = "benches/comparison.toml"
VARIANTS = {"dual": "jalcmx_cmfb", "single": "jalcmx_cmfb_single"}
BENCHES = {"settle": None, "function": None, "startup": "start_high=0"}

# figure, label, unit
ROWS = [
    ("settle.error_pct", "Differential settling error 40 ns into amplify", "% of final"),
    ("settle.settling_time_ns", "Settling time to 0.1%", "ns"),
    ("function.error_pct", "Gain error at full scale", "% of 1.0 V"),
    ("function.cm_ripple_zero_mv", "Common-mode ripple over a cycle, zero input", "mV pp"),
    ("function.cm_ripple_zero_settled_mv", "The same from 5 ns after each clock edge", "mV pp"),
    ("function.cm_ripple_full_mv", "Common-mode ripple over a cycle, full scale, worst", "mV pp"),
    ("function.cm_ripple_full_settled_mv", "The same from 5 ns after each clock edge", "mV pp"),
    ("function.cm_offset_mv", "Output common mode less 0.6 V, both phase ends, worst", "mV"),
    ("startup.cm_amplify_mv", "Common mode less 0.6 V at the end of amplify, 40 cycles on", "mV"),
    ("startup.cm_sample_mv", "Common mode less 0.6 V at the end of sample, 40 cycles on", "mV"),
    ("startup.cm_convergence_per_cycle", "Common-mode error kept each cycle after enable", ""),
    ("startup.error_mv", "Common mode 30 cycles after enable from 0 V, less steady state", "mV"),
    ("startup.ready_error_mv", "Common mode from the rise of READY on, less steady state, worst", "mV"),
    ("netlist.capacitor_area_um2", "cap_cmim area of the CMFB", "um2"),
    ("netlist.switches", "Switches of the CMFB", ""),
    ("netlist.switch_width_um", "Total switch width of the CMFB", "um"),
]


def run(job, out, corner):
    variant, bench = job
    name = f"{variant}_{bench}"

    # run one nominal simulation on one core
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "-D", f"cmfb={variant}", "--out", str(out / name)]
    if BENCHES[bench]:
        command += ["--at", BENCHES[bench]]
    print(f"cmfb-comparison: running {name}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (out / f"{name}.log").write_text(result.stdout + result.stderr)
    print(f"cmfb-comparison: {name} done, exit {result.returncode}", flush=True)
    return result.returncode


def run_folder(out, variant, bench, corner):
    """The one run folder of a bench at one corner (tt, or tt_start_high_0.0 with a parameter)."""
    at = BENCHES[bench]
    prefix = f"{corner}_{at.partition('=')[0]}_" if at else None
    folders = [folder for folder in (out / f"{variant}_{bench}" / "spec" / bench).glob(f"{corner}*")
               if folder.name == corner or (prefix and folder.name.startswith(prefix))]
    if len(folders) != 1:
        raise measure.MeasureError(f"{len(folders)} run folders of {bench} at {corner} for the {variant} CMFB")
    return folders[0]


def printed(folder):
    """Figures that a bench's script printed as 'name = value', and its other lines."""
    log = folder / "post.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no such file")
    found, other = {}, []
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
        elif line.strip():
            other.append(line.strip())
    return found, other


def figures(out, variant, notes, corner):
    """Every figure of one variant, keyed bench.name; a bench that printed no figures adds its message to notes."""
    result = {}
    for bench in BENCHES:
        found, other = printed(run_folder(out, variant, bench, corner))
        if not found:
            notes.append(f"The {bench} bench gave the {variant}-bank CMFB no figures: {' '.join(other) or 'no message'}")
        result.update({f"{bench}.{name}": value for name, value in found.items()})

    # measure the common mode from the waveforms
    names = ["time", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
    data = measure.read_wrdata(run_folder(out, variant, "function", corner) / "function.txt", names)
    result.update({f"function.{name}": value for name, value in cmfb.ripple_figures(data).items()})
    names = ["time", "v(clk)", "v(en)", "v(outp)", "v(outn)"]
    data = measure.read_wrdata(run_folder(out, variant, "startup", corner) / "startup.txt", names)
    result.update({f"startup.{name}": value for name, value in cmfb.convergence_figures(data).items()})

    # size the capacitors from the core's netlist
    text = Path(f"build/comparison/jalcmx_core_{variant}.spice").read_text()
    result["netlist.capacitor_area_um2"] = cmfb.capacitor_area_um2(text, VARIANTS[variant])
    result.update({f"netlist.{name}": value for name, value in cmfb.switch_figures(text, VARIANTS[variant]).items()})
    return result


def table(found):
    """The comparison as a simple reST table; a figure that is missing reads 'none'."""
    lines = [("Figure", "Dual bank", "Single bank", "Unit")]
    for key, label, unit in ROWS:
        cells = [f"{found[variant][key]:.4g}" if key in found[variant] else "none" for variant in VARIANTS]
        lines.append((label, *cells, unit))
    return simple_table(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="a corner of benches/comparison.toml")
    parser.add_argument("--out", help="default build/comparison/CORNER")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table-only", action="store_true", help="remake the table from the last runs")
    options = parser.parse_args(argv)
    out = Path(options.out or f"build/comparison/{options.corner}")
    out.mkdir(parents=True, exist_ok=True)

    # run both variants, two simulations at a time
    jobs = [(variant, bench) for bench in BENCHES for variant in VARIANTS]
    if not options.table_only:
        codes = list(ThreadPoolExecutor(options.jobs).map(lambda job: run(job, out, options.corner), jobs))
        failed = [f"{variant}_{bench}" for (variant, bench), code in zip(jobs, codes) if code != 0]
        if failed:
            print(f"cmfb-comparison: non-zero exit from {', '.join(failed)}, see their logs in {out}", file=sys.stderr)

    # gather the figures and write the table
    notes = []
    try:
        found = {variant: figures(out, variant, notes, options.corner) for variant in VARIANTS}
    except (measure.MeasureError, OSError) as error:
        print(f"cmfb-comparison: {error}", file=sys.stderr)
        return 1
    text = table(found) + f"\nBoth CMFBs on the core's schematic at {options.corner}.\n" + "".join(f"\n{note}\n" for note in notes)
    (out / "table.rst").write_text(text)
    print(text, end="")
    print(f"cmfb-comparison: both CMFBs on the core's schematic at {options.corner}; table in {out / 'table.rst'}")
    missing = [f"{variant} {key}" for variant in VARIANTS for key, _, _ in ROWS if key not in found[variant]]
    if missing:
        print(f"cmfb-comparison: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
