"""Corner settings that signoff gives a command bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

from faite.edges import MeasurementError, read_table


def corner(bench):
    """The header, netlist, supply, references and run folder of this run, or exit if they are missing."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "iref": float(os.environ["SIGNOFF_IREF"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        sys.exit(f"{bench}: {missing} is not set; run this through signoff")


# Simulations that one command bench runs at once. signoff already runs benches, corners and samples side by
# side, one to a core, and more simulations than cores cost CPU time: one arrhenius run at ss, 0 C took 23.4
# CPU-seconds alone, 29.4 beside ten others and 42.4 beside eighteen on the 8 cores of 2026-12-24.
# FAITE_WORKERS raises it for a bench run alone.
WORKERS = int(os.environ.get("FAITE_WORKERS", 1))


class SimulationError(RuntimeError):
    """A simulation failed or left no result."""


def run_deck(folder, name, text, outputs, operating_point=True, spiceinit=True):
    """Run one deck in its own folder and check that it wrote its outputs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    command = ["ngspice", "-b", f"{name}.sp"] if spiceinit else ["ngspice", "-n", "-b", f"{name}.sp"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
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


WARM_FILE = "warm_sweep.txt"


def nodeset_lines(path):
    """.nodeset lines for every node voltage in the last row of a DC sweep written by wrdata."""
    names, data = read_table(path, "temp-sweep", least=1)
    lines = [f".nodeset v({name})={value:.10g}" for name, value in zip(names[1:], data[-1, 1:])
             if "#" not in name and not name.startswith(("i(", "@"))]
    if not lines:
        raise MeasurementError(f"{path} holds no node voltages")
    return "\n".join(lines) + "\n"


def warm_start(folder, name, deck, temp_c, hot_c=100.0, step_c=2.0):
    """Write name_nodeset.inc holding every node at its DC value at temp_c, and return its .include line.

    Newton does not find the enabled state of the whole macro from scratch at
    ss, -20 C, but a DC sweep that starts hot and steps down to the temperature
    converges at every point. The sweep runs the deck with its own .control
    section replaced, and its last point becomes a .nodeset of every node.
    It runs without the .spiceinit that signoff provides, because under its
    HSPICE compatibility (ngbehavior=hsa) every point of the sweep fell back
    to gmin stepping and failed at ss, -20 C. From the nodeset the deck's own
    operating point then converges at once under signoff's settings.

    The sweep's result is only a starting guess: at tt, 1.62 V with low
    passives its first point at 100 C needed ngspice's transient op, and the
    points after it converged. What a bench reads comes from the deck's own
    operating point, which run_deck fails if it needs the transient op, and
    from the deck's check of vcore.
    """
    start = deck.index(".control")
    end = deck.index(".endc", start)
    count = max(1, int(round((hot_c - temp_c) / step_c)))
    step = (hot_c - temp_c) / count if hot_c != temp_c else 1.0
    # The sweep ends half a step past the temperature, so that rounding does not drop its last point
    sweep = (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             f"dc temp {hot_c} {temp_c - step / 2:.6g} {-step:.6g}\nwrdata {WARM_FILE} all\n")
    run_deck(folder, f"{name}_warm", deck[:start] + sweep + deck[end:], [WARM_FILE], operating_point=False,
             spiceinit=False)
    names, data = read_table(folder / WARM_FILE, "temp-sweep", least=1)
    if abs(data[-1, 0] - temp_c) > step / 4:
        raise SimulationError(f"the warm sweep of {name} ended at {data[-1, 0]:.3f} C, not {temp_c:.3f} C; "
                              f"see {folder}/{name}_warm.log")
    include = folder / f"{name}_nodeset.inc"
    include.write_text(nodeset_lines(folder / WARM_FILE))
    return f".include {include}\n"
