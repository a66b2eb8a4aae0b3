#!/usr/bin/env python3
"""rtop against vref from the ladder reference bench's table"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from faite import supply  # noqa: E402
from faite.edges import MeasurementError, read_table  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        names, data = read_table(folder / "ladder_ref_offset.txt", "temperature", least=2)
        if names[1:] != ["vcore", "rtop", "vref"]:
            raise MeasurementError(f"ladder_ref_offset.txt holds {', '.join(names)}, not temperature, vcore, "
                                   "rtop and vref")
        temps, vcore = data[:, 0], data[:, 1]
        if not (np.any(np.isclose(temps, -20)) and np.any(np.isclose(temps, 100))):
            raise MeasurementError("the table does not hold both -20 and 100 C")
        cases = [(f"{temp:g} C, vcore {rail:.3f} V", rtop, vref) for temp, rail, rtop, vref in data]
        for name, rtop, vref in cases:
            print(f"offset: {name}, rtop {(rtop - vref) * 1e3:+.3f} mV from vref")
        lowest = [case for case, rail in zip(cases, vcore) if np.isclose(rail, vcore.min())]
        name, volts = supply.worst_offset(lowest)
        _, every = supply.worst_offset(cases)
    except MeasurementError as error:
        sys.exit(f"offset: {error}")
    print(f"vcore_lowest_v = {vcore.min():.4g}")
    print(f"rtop_offset_mv = {volts * 1e3:.5g}")
    print(f"rtop_offset_every_mv = {every * 1e3:.5g}")


if __name__ == "__main__":
    main()
