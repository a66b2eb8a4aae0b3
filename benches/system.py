#!/usr/bin/env python3
"""Whole circuit with the logic, n = 2, at the corner's temperature"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wholechip  # noqa: E402

# windows of 2048 clk cycles, with about 28 ring edges each, so that every corner keeps 20
WINDOW_CYCLES = 2048
TARGET_EDGES = 28
WINDOWS = 3
ENABLE_S = 1e-3

PINS = """* reset, then enable at 1 ms, n = 2, window_select = 4
* rst_n falls at 10 us, so that the logic's asynchronous reset sees an edge, and rises at 100 us
Vrst rst_s 0 pwl(0 {{vdd}} 10u {{vdd}} 10.001u 0 100u 0 100.001u {{vdd}})
Rrst rst_s rst_n 1k
Vpd pd_s 0 pulse({{vdd}} 0 1m 1n 1n 1 2)
Rpd pd_s pd 1k
Vone one 0 {{vdd}}
Vzero zero 0 0
Rnsel1 zero nsel1 1k
Rnsel0 one nsel0 1k
Rwsel2 one wsel2 1k
Rwsel1 zero wsel1 1k
Rwsel0 zero wsel0 1k
Rclear zero clear 1k

* tap {code}
{taps}
"""


def main():
    setup = wholechip.corner()
    window_s = WINDOW_CYCLES / wholechip.CLK_HZ
    target = TARGET_EDGES / window_s
    code = wholechip.tap_code(setup["temp"], target, setup["process"])
    pins = PINS.format(code=code, taps=wholechip.static_taps(code))
    # The first window opens 2^11 clk cycles after enable, and window_done follows 68 cycles after each.
    stop = ENABLE_S + (wholechip.HOLDOFF_CYCLES + 68 + 64 + WINDOWS * WINDOW_CYCLES) / wholechip.CLK_HZ
    measured, _ = wholechip.simulate(setup, "system", pins, stop, target)
    print(f"tap_code = {code}")
    print(f"windows = {len(measured.windows)}")
    print(f"fewest_edges = {min(window.edges for window in measured.windows)}")
    print(f"accumulator_error_pct = {measured.error_pct:.6g}")


if __name__ == "__main__":
    main()
