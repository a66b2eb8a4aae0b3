#!/usr/bin/env python3
"""Logic testbench and reset test in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "faite_logic.sv"
RUNS = (
    ("tb_faite_logic", ("failures", "windows_checked")),
    ("tb_faite_reset", ("reset_unknown_bits",)),
)
FIGURE = re.compile(r"(\w+)\s*=(.*)")
COUNT = re.compile(r"\d+")


class BenchError(Exception):
    pass


def parse_figures(lines, names):
    """The counts printed as 'name = N' for each of names, each exactly once."""
    found = {}
    for line in lines:
        match = FIGURE.fullmatch(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.group(1), match.group(2).strip()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not COUNT.fullmatch(text):
            raise BenchError(f"{name} is not a count: {text!r}")
        found[name] = int(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)} in the output")
    return found


def run(command, folder, names=()):
    """Run a command in folder, echo its output but the figures, and return the figures."""
    print("logic: " + " ".join(str(part) for part in command), flush=True)
    try:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} can't be started: {error}") from error
    lines = []
    for line in process.stdout:
        lines.append(line)
        match = FIGURE.fullmatch(line.strip())
        if not (match and match.group(1) in names):
            print("  " + line.rstrip(), flush=True)
    status = process.wait()
    if status != 0:
        raise BenchError(f"{Path(command[0]).name} exited with status {status}")
    return parse_figures(lines, names)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for top, names in RUNS:

            # Compile with the design
            image = folder / f"{top}.vvp"
            image.unlink(missing_ok=True)
            run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s", top, "-o", str(image),
                 str(ROOT / "rtl" / f"{top}.sv"), str(DESIGN)], folder)

            # Simulate
            figures.update(run(["vvp", "-n", str(image)], folder, names))
    except BenchError as error:
        sys.exit(f"logic: {error}")

    for top, names in RUNS:
        for name in names:
            print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
