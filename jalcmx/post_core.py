"""Core loop-gain bench figures"""
import argparse
import os
import sys
from pathlib import Path

from jalcmx import measure
from jalcmx.post_loop import margin

# the operating point must sit at the output common mode of normal operation
OUTPUT_WINDOW_V = 0.1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args(argv).folder)

    def compute():
        operating = measure.read_wrdata(folder / "core_op.txt", ["v(outp)", "v(outn)"])
        for node, value in operating.items():
            if abs(float(value[0]) - 0.6) > OUTPUT_WINDOW_V:
                raise measure.MeasureError(f"core: operating point has {node} at {float(value[0]):.3f} V")
        return {"dm_pm_deg": margin(folder, "core", "dm")}

    return measure.print_figures("core", compute)


if __name__ == "__main__":
    sys.exit(main())
