#!/usr/bin/env python3
"""Phase margins of the loop records that a bench wrote"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from faite import loops  # noqa: E402
from faite.edges import MeasurementError  # noqa: E402


def report(folder):
    """Print the figures of every loop record in folder, and the smallest margins."""
    paths = sorted(Path(folder).glob("loop_*.txt"))
    if not paths:
        sys.exit("loop_margin: the bench wrote no loop records")

    # Judge each record, loop_NAME_CASE.txt
    groups = {}
    for path in paths:
        match = re.fullmatch(r"loop_([a-z]+)_(\w+)\.txt", path.name)
        if not match:
            sys.exit(f"loop_margin: {path.name} is not named loop_NAME_CASE.txt")
        try:
            figures = loops.record_margins(path)
        except MeasurementError as error:
            sys.exit(f"loop_margin: {path.name}: {error}")
        name, case = match[1], match[2]
        groups.setdefault(name, {})[case] = figures
        print(f"loop_margin: {name} at {case}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
        for key, value in figures.items():
            print(f"{name}_{case}_{key} = {value:.6g}")

    # Take the smallest margin of each loop and of all
    for name, records in groups.items():
        case, figures = loops.worst_margin(records)
        print(f"{name}_phase_margin_deg = {figures['phase_margin_deg']:.6g}")
    case, figures = loops.worst_margin({f"{name}_{case}": figures for name, records in groups.items()
                                        for case, figures in records.items()})
    print(f"phase_margin_deg = {figures['phase_margin_deg']:.6g}")


if __name__ == "__main__":
    report(os.environ.get("SIGNOFF_DIR", "."))
