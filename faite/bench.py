"""Corner settings that signoff gives a command bench"""

import os
import re
import subprocess
import sys
from pathlib import Path


def corner(bench):
    """The header, netlist, supply, references and run folder of this run, or exit if they are missing."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "iref": float(os.environ["SIGNOFF_IREF"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        sys.exit(f"{bench}: {missing} is not set; run this through signoff")


class SimulationError(RuntimeError):
    """A simulation failed or left no result."""


def run_deck(folder, name, text, outputs, operating_point=True):
    """Run one deck in its own folder and check that it wrote its outputs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise SimulationError(f"ngspice failed on {name}; see {folder}/{name}.log")

    # A failed operating point goes on as a transient one, which leaves no valid DC result
    if operating_point and "Transient op started" in log:
        raise SimulationError(f"the operating point of {name} failed; see {folder}/{name}.log")
    missing = [out for out in outputs if not (folder / out).exists()]
    if missing:
        raise SimulationError(f"{name} wrote no {', '.join(missing)}; see {folder}/{name}.log")
    return folder
