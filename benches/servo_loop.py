#!/usr/bin/env python3
"""Servo loop gain from its deck, with the operating point started from a warm sweep"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop_margin  # noqa: E402
from faite import bench  # noqa: E402
from faite.edges import MeasurementError  # noqa: E402

DECK_FILE = ROOT / "benches/servo_loop.sp"


def main():
    setup = bench.corner("servo_loop")
    folder = setup["folder"]

    # Take the deck's cells from the netlist that signoff simulates
    lines = DECK_FILE.read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include analog/")]
    deck = "\n".join([lines[0], f".include {setup['header']}", f".include {setup['netlist']}"] + body) + "\n"

    # Split the deck by tap, so that each tap's operating point has a warm start of its own
    tap0 = deck.replace(".param tapbit0=1 tapbit4=1 tapbit5=1", ".param tapbit0=0 tapbit4=0 tapbit5=0")
    tap0 = tap0.replace("foreach code 49 0", "foreach code 0")
    tap0 = tap0[:tap0.index("alterparam tapbit0 = 1")] + tap0[tap0.index(".endc"):]
    decks = {"servo_loop": deck.replace("foreach code 49 0", "foreach code 49"), "servo_tap0": tap0}
    if any(text.count(".param tapbit0") != 1 for text in decks.values()):
        sys.exit("servo_loop: the deck no longer has the lines that split it by tap")

    # Run each from a sweep down from 100 C
    try:
        for name, text in decks.items():
            warm = bench.warm_start(folder, name, text, setup["temp"])
            record = "loop_servo_tap49.txt" if name == "servo_loop" else "loop_servo_tap0.txt"
            bench.run_deck(folder, name, text.replace(".control", warm + ".control", 1), [record],
                           operating_point=False)
            log = (folder / f"{name}.log").read_text()
            if re.search(r"^error:", log, re.MULTILINE) or "Transient op started" in log:
                sys.exit(f"servo_loop: {name} reported an error or lost its operating point; see {folder}/{name}.log")
    except (bench.SimulationError, MeasurementError) as error:
        sys.exit(f"servo_loop: {error}")

    # Print the tap 49 run's own figures
    for line in (folder / "servo_loop.log").read_text().splitlines():
        if re.fullmatch(r"\w+ = \S+", line.strip()):
            print(line.strip())
    loop_margin.report(folder)


if __name__ == "__main__":
    main()
