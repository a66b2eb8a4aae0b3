#!/usr/bin/env python3
"""Start-up of IOUT after enable on the whole analog macro"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from faite import bench, edges, netlist  # noqa: E402
from faite.settle import period_average, settle_time  # noqa: E402

# The drawn cells' devices are renumbered in extraction, so IOUT is read from a zero-volt source
# between the translinear output and the ring, in a copy of the top level. The current there carries
# the charge that the ring's switching pushes through the iout node, so it is averaged over one ring
# period before it is held to 2% of its settled value. The first averages reach back into power-down,
# so the figure is never shorter than one ring period after enable, which errs on the safe side.
ENABLE_S = 1e-3
FINAL_FROM_S = 50e-3
TOLERANCE = 0.02
DECK = """FAITE start-up of IOUT after enable
.include {header}
.include {netlist}
.include {top}

* supply and bench references
vsup vdd 0 {vdd}
iin 0 iref {iref}
rin iref 0 1g
vvref vref_s 0 {vref}
rvref vref_s vref 10k

* enable at 1 ms, tap 49 (0.2 eV after the trim at tt)
vpd pd_s 0 pulse({vdd} 0 1m 1n 1n 1 2)
rpd pd_s pd 1k
vhigh one_s 0 {vdd}
vlow zero_s 0 0
rtap0 one_s tap0 1k
rtap1 zero_s tap1 1k
rtap2 zero_s tap2 1k
rtap3 zero_s tap3 1k
rtap4 one_s tap4 1k
rtap5 one_s tap5 1k

xdut vdd 0 iref vref pd tap0 tap1 tap2 tap3 tap4 tap5 fout faite_analog
vmeas xdut.iout_ring xdut.iout 0

* clock-buffer input and wire
xloadn fout_b fout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadp fout_b fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cwire fout 0 20f

* Gear integration, because trapezoidal steps ring on the Schmitt trigger's nodes at a coarse step
.option method=gear
* KLU takes about 29% less CPU time than Sparse 1.3 on the whole macro, with ring periods within 4e-5
* (an arrhenius run at tt, 0 C). It breaks .noise, which this deck does not run.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas) v(fout)
tran 2u 60m 0 20u
wrdata startup.txt i(vmeas) v(fout)
.endc
.end
"""


def main():
    setup = bench.corner("startup")
    folder = setup["folder"]

    # Copy the top level with the ring's iout terminal on a net of its own
    try:
        text = netlist.move_instance_terminal((ROOT / "analog/faite_analog.spice").read_text(), "faite_analog",
                                              "xring", "iout", "iout_ring")
    except netlist.NetlistError as error:
        sys.exit(f"startup: {error}")
    top = folder / "faite_analog_meas.spice"
    top.write_text(text)

    # Run the enable
    deck = DECK.format(top=top, **setup)
    (folder / "startup.sp").write_text(deck)
    print("startup: enable at 1 ms, 60 ms at a step of 20 us", flush=True)
    result = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "startup.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        sys.exit(f"startup: ngspice failed; see {folder}/startup.log")

    # Average IOUT over a ring period and time its settling
    try:
        columns = edges.read_wave(folder / "startup.txt")
        time = columns["time"]
        current = edges.wave_column(columns, "vmeas")
        rises = edges.rising_crossings(time, edges.wave_column(columns, "fout"), setup["vdd"] / 2)
        if rises.size < 3:
            raise edges.MeasurementError(f"fout rose {rises.size} times, too few to give the ring's period")
        period = float(np.median(np.diff(rises[-5:])))
        kept, average = period_average(time, current, period)
        final = float(np.mean(average[kept >= FINAL_FROM_S]))
        settled = settle_time(kept, average, final, ENABLE_S, TOLERANCE)
    except edges.MeasurementError as error:
        sys.exit(f"startup: {error}")
    print(f"startup: ring period {period * 1e3:.4g} ms, IOUT {final * 1e9:.4g} nA", flush=True)
    print(f"settle_ms = {settled * 1e3:.6g}")
    print(f"iout_na = {final * 1e9:.6g}")
    print(f"ring_period_ms = {period * 1e3:.6g}")


if __name__ == "__main__":
    main()
