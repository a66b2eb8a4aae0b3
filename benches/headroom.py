#!/usr/bin/env python3
"""MB's drain-source headroom at tap 0 from the bench's table"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from faite import supply  # noqa: E402
from faite.edges import MeasurementError, read_table  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        names, data = read_table(folder / "mb_headroom.txt", "temperature", least=2)
        if names[1:] != ["vds", "kt"]:
            raise MeasurementError(f"mb_headroom.txt holds {', '.join(names)}, not temperature, vds and kt")
        temps = data[:, 0]
        if temps.min() > -20 or temps.max() < 100:
            raise MeasurementError(f"the table spans {temps.min():g} to {temps.max():g} C, not -20 to 100 C")
        cases = [(f"{temp:g} C", vds, temp) for temp, vds in zip(temps, data[:, 1])]
        for name, vds, temp in cases:
            print(f"headroom: {name}, MB at {vds * 1e3:.1f} mV, {supply.thermal_headroom(vds, temp):.3f} times 4kT/q")
        name, ratio = supply.least_headroom(cases)
    except MeasurementError as error:
        sys.exit(f"headroom: {error}")
    print(f"least_at_c = {float(name.split()[0]):g}")
    print(f"vds_over_4kt = {ratio:.5g}")


if __name__ == "__main__":
    main()
