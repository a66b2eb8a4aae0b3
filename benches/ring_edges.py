#!/usr/bin/env python3
"""Extra and missing fout edges in the ring bench's records"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from faite import edges  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    records = sorted(folder.glob("ring_edges_*.txt"))
    if not records:
        sys.exit("ring_edges: the ring bench wrote no records")

    # Count each record against ring node n3
    worst = 0
    for record in records:
        case = record.stem.removeprefix("ring_edges_")
        try:
            difference, periods = edges.ring_record_difference(record, vdd)
        except edges.MeasurementError as error:
            sys.exit(f"ring_edges: {record.name}: {error}")
        print(f"ring_edges: {case}: {periods} ring periods, {difference} extra or missing fout edges")
        worst = max(worst, difference)
    print(f"edge_records = {len(records)}")
    print(f"edge_difference = {worst}")


if __name__ == "__main__":
    main()
