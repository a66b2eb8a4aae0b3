#!/usr/bin/env python3
"""Accumulator check after a whole-circuit deck.

The deck must leave two files in $SIGNOFF_DIR: logic_wave.txt, written by
wrdata with wr_singlescale and wr_vecnames from v(clk), the ring output
v(...fout) and v(window_done) bridged back to vdd levels, and logic.vcd,
written by eprvcd from the digital nodes d_acc0 to d_acc63, d_nsel0, d_nsel1,
d_wsel0 to d_wsel2 and d_clear.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from faite import edges  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args()
    if not arguments.folder or arguments.vdd is None:
        print("accumulate: give the run folder and vdd, or run under signoff", file=sys.stderr)
        return 2
    folder = Path(arguments.folder)

    try:
        # Read the record
        print(f"Reading {edges.WAVE_FILE} and {edges.VCD_FILE} in {folder}", flush=True)
        result = edges.measure_files(folder / edges.WAVE_FILE, folder / edges.VCD_FILE, float(arguments.vdd))

        # Report each window
        for window in result.checked:
            print(f"Window on clk edges {window.first_edge} to {window.last_edge}: {window.edges} ring edges, "
                  f"n {window.power}, acc {window.acc}", flush=True)
        print(f"{len(result.windows)} windows since the last clear, {len(result.checked)} checked in all")
    except edges.MeasurementError as error:
        print(f"accumulate: {error}", file=sys.stderr)
        return 1

    print(f"accumulator_error_pct = {result.error_pct:.6g}")
    print(f"windows = {len(result.windows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
