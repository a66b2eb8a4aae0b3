"""Corner settings that signoff gives a command bench"""

import os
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
