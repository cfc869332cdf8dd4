"""Output common mode under mismatch over seeds"""
import argparse
import sys
from pathlib import Path

from jalcmx import mismatch
from jalcmx.measure import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/cm-mismatch")
    parser.add_argument("--seeds", type=int, nargs="+", required=True)
    parser.add_argument("--samples", type=int, required=True, help="mismatch samples of each seed")
    parser.add_argument("--limits", default="signoff/jalcmx.limits.toml")
    parser.add_argument("--row", default="cm_offset_mismatch", help="row whose min and max bound the count")
    options = parser.parse_args(argv)
    out = Path(options.out)

    try:
        low, high = mismatch.limit(options.limits, options.row)

        # read every seed's run
        runs = {}
        for seed in options.seeds:
            folder = out / f"seed-{seed}"
            runs[seed] = mismatch.read_run(folder, options.samples)
            print(f"cm-mismatch: read {folder}, nominal and {options.samples} samples", flush=True)

        columns = mismatch.summary(runs, low, high)
    except MeasureError as error:
        print(f"cm-mismatch: {error}", file=sys.stderr)
        return 1

    # write and print the table
    names = [str(seed) for seed in options.seeds]
    seeds = f"seeds {', '.join(names[:-1])} and {names[-1]}" if len(names) > 1 else f"seed {names[0]}"
    heading = (f"Function bench at tt on the core's extraction, {options.samples} mismatch samples at each of "
               f"{seeds} ({out}/seed-N). Sigma is the sample standard deviation (n - 1).\n\n")
    text = heading + mismatch.table(columns, low, high)
    (out / "table.rst").write_text(text)
    print(text, end="")
    print(f"cm-mismatch: table in {out / 'table.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
