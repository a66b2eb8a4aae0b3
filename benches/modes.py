#!/usr/bin/env python3
"""Whole circuit through n = 1, 4 and 2, a power-down and a clear"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wholechip  # noqa: E402
from faite import edges  # noqa: E402

WINDOW_CYCLES = 2048
TARGET_EDGES = 24
REENABLE_S = 312.52e-3
STOP_S = 567e-3

# The first window opens 2^11 cycles after the enable at 1 ms, near 63.5 ms, and the later boundaries
# fall near 126.0, 188.5, 251.0 and 313.5 ms. The second enable comes 1 ms before the boundary that a
# free-running window timer would have had at 313.5 ms.
PINS = """* reset, enable at 1 ms, power-down from 255 ms, enable again at 312.52 ms
* rst_n falls at 10 us, so that the logic's asynchronous reset sees an edge, and rises at 100 us
Vrst rst_s 0 pwl(0 {{vdd}} 10u {{vdd}} 10.001u 0 100u 0 100.001u {{vdd}})
Rrst rst_s rst_n 1k
Vpd pd_s 0 pwl(0 {{vdd}} 1m {{vdd}} 1.001m 0 255m 0 255.001m {{vdd}} 312.52m {{vdd}} 312.521m 0)
Rpd pd_s pd 1k

* n = 1, then n = 4 from 150 ms (the second window is discarded), then n = 2 from 260 ms
Vnsel1 nsel1_s 0 pwl(0 0 150m 0 150.001m {{vdd}} 260m {{vdd}} 260.001m 0)
Rnsel1 nsel1_s nsel1 1k
Vnsel0 nsel0_s 0 pwl(0 0 260m 0 260.001m {{vdd}})
Rnsel0 nsel0_s nsel0 1k

* clear for 100 us at 270 ms
Vclear clear_s 0 pwl(0 0 270m 0 270.001m {{vdd}} 270.1m {{vdd}} 270.101m 0)
Rclear clear_s clear 1k

* window_select = 4
Vone one 0 {{vdd}}
Vzero zero 0 0
Rwsel2 one wsel2 1k
Rwsel1 zero wsel1 1k
Rwsel0 zero wsel0 1k

* tap {code}
{taps}
"""


def enable_to_window_ms(traces, vdd):
    """From the second enable to the opening of the first window accumulated after it."""
    clk = edges.named_trace(traces, "d_clk")
    done = edges.named_trace(traces, "d_done")
    clk_rises = np.array([time for time, value, before in zip(clk.times[1:], clk.values[1:], clk.values[:-1])
                          if value == 1 and before == 0])
    done_rises = [time for time, value, before in zip(done.times[1:], done.values[1:], done.values[:-1])
                  if value == 1 and before == 0 and time > REENABLE_S]
    if not done_rises:
        raise edges.MeasurementError("no window_done after the second enable")
    done_edge = edges.done_edge_index(clk_rises, done_rises[0])
    opening = clk_rises[done_edge - edges.LATENCY_CYCLES - WINDOW_CYCLES]
    return (opening - REENABLE_S) * 1e3


def main():
    setup = wholechip.corner()
    target = TARGET_EDGES / (WINDOW_CYCLES / wholechip.CLK_HZ)
    code = wholechip.tap_code(setup["temp"], target, setup["process"])
    pins = PINS.format(code=code, taps=wholechip.static_taps(code))
    measured, traces = wholechip.simulate(setup, "modes", pins, STOP_S, target)
    try:
        delay = enable_to_window_ms(traces, setup["vdd"])
    except edges.MeasurementError as error:
        sys.exit(f"modes: {error}")
    print(f"tap_code = {code}")
    print(f"windows_checked = {len(measured.checked)}")
    print(f"powers_checked = {len({window.power for window in measured.checked})}")
    print(f"enable_to_window_ms = {delay:.4g}")
    print(f"accumulator_error_pct = {measured.error_pct:.6g}")


if __name__ == "__main__":
    main()
