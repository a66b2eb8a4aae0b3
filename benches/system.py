#!/usr/bin/env python3
"""Whole circuit with the logic, n = 2, at the corner's temperature"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wholechip  # noqa: E402

# windows of 2048 clk cycles, with about 28 ring edges each, so that every corner keeps 20
# At ff_hot even tap 63 runs the ring near 1 kHz (62 edges a window in the system run of 09e1907), so
# the window there is halved, which keeps about 31 edges a window and cuts the run by a third.
WINDOW_SELECT = {"tt": 4, "ss": 4, "ff": 3}
TARGET_EDGES = 28
WINDOWS = 3
ENABLE_S = 1e-3

PINS = """* reset, then enable at 1 ms, n = 2, window_select = {select}
* rst_n falls at 10 us, so that the logic's asynchronous reset sees an edge, and rises at 100 us
Vrst rst_s 0 pwl(0 {{vdd}} 10u {{vdd}} 10.001u 0 100u 0 100.001u {{vdd}})
Rrst rst_s rst_n 1k
Vpd pd_s 0 pulse({{vdd}} 0 1m 1n 1n 1 2)
Rpd pd_s pd 1k
Vone one 0 {{vdd}}
Vzero zero 0 0
Rnsel1 zero nsel1 1k
Rnsel0 one nsel0 1k
{window_pins}
Rclear zero clear 1k

* tap {code}
{taps}
"""


def main():
    setup = wholechip.corner()
    select = WINDOW_SELECT.get(setup["process"], 4)
    window_cycles = 2 ** (7 + select)
    window_s = window_cycles / wholechip.CLK_HZ
    target = TARGET_EDGES / window_s
    code = wholechip.tap_code(setup["temp"], target, setup["process"])
    window_pins = "\n".join(f"Rwsel{bit} {'one' if select >> bit & 1 else 'zero'} wsel{bit} 1k" for bit in range(3))
    pins = PINS.format(code=code, taps=wholechip.static_taps(code), select=select, window_pins=window_pins)
    # The first window opens 2^11 clk cycles after enable, and window_done follows 68 cycles after each.
    stop = ENABLE_S + (wholechip.HOLDOFF_CYCLES + 68 + 64 + WINDOWS * window_cycles) / wholechip.CLK_HZ
    measured, _ = wholechip.simulate(setup, "system", pins, stop, target)
    print(f"tap_code = {code}")
    print(f"window_select = {select}")
    print(f"windows = {len(measured.windows)}")
    print(f"fewest_edges = {min(window.edges for window in measured.windows)}")
    print(f"accumulator_error_pct = {measured.error_pct:.6g}")


if __name__ == "__main__":
    main()
