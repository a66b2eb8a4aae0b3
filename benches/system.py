#!/usr/bin/env python3
"""Whole circuit with the logic, n = 2, at the corner's temperature"""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from faite import arrhenius, edges  # noqa: E402

# windows of 2048 clk cycles, about 32 ring edges each
WINDOW_S = 2048 / 32768
TARGET_EDGES = 32
WINDOWS = 3
ENABLE_S = 1e-3
HOLDOFF_S = 2048 / 32768

# ring at the 0.2 eV tap (arrhenius at tt: code 49, 600 Hz at 27 C) and the change of ln f per code
CODE_0P2 = 49
F_27C_HZ = 600.0
LN_F_PER_CODE_27C = 0.0996
# The Schmitt stage's kick loop needs a step of a thousandth of a ring period.
STEPS_PER_PERIOD = 1000

DECK = """* whole circuit at {temp} C, tap {code}
.include {header}
.include {netlist}
.include {root}/analog/faite_analog.spice

* supply and bench references
vsup vdd 0 {{vdd}}
iin 0 iref {{iref}}
rin iref 0 1g
vvref vref_s 0 {{vref}}
rvref vref_s vref 10k

* clock, reset, enable at 1 ms, n = 2, windows of 2048 clk cycles
Vclk clk_s 0 pulse(0 {{vdd}} 20u 100n 100n {{0.5/32768 - 100n}} {{1/32768}})
Rclk clk_s clk 1k
Vrst rst_s 0 pulse(0 {{vdd}} 100u 1n 1n 1 2)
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

* taps
{taps}

xdut vdd 0 iref vref pd tap0 tap1 tap2 tap3 tap4 tap5 fout faite_analog

* clock-buffer input and wire on fout
xloadn fout_b fout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadp fout_b fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cwire fout 0 20f

* Bridge the pins into the logic
Ainputs [clk rst_n fout pd nsel1 nsel0 wsel2 wsel1 wsel0 clear]
+ [d_clk d_rst_n d_fout d_pd d_nsel1 d_nsel0 d_wsel2 d_wsel1 d_wsel0 d_clear] to_digital
.model to_digital adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}

* Logic under test
Alogic [d_clk d_rst_n d_fout d_pd d_nsel1 d_nsel0 d_wsel2 d_wsel1 d_wsel0 d_clear]
+ [
+ d_acc63 d_acc62 d_acc61 d_acc60 d_acc59 d_acc58 d_acc57 d_acc56 d_acc55 d_acc54 d_acc53 d_acc52
+ d_acc51 d_acc50 d_acc49 d_acc48 d_acc47 d_acc46 d_acc45 d_acc44 d_acc43 d_acc42 d_acc41 d_acc40
+ d_acc39 d_acc38 d_acc37 d_acc36 d_acc35 d_acc34 d_acc33 d_acc32 d_acc31 d_acc30 d_acc29 d_acc28
+ d_acc27 d_acc26 d_acc25 d_acc24 d_acc23 d_acc22 d_acc21 d_acc20 d_acc19 d_acc18 d_acc17 d_acc16
+ d_acc15 d_acc14 d_acc13 d_acc12 d_acc11 d_acc10 d_acc9 d_acc8 d_acc7 d_acc6 d_acc5 d_acc4 d_acc3
+ d_acc2 d_acc1 d_acc0
+ d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+ d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_done d_overflow] logic
.model logic d_cosim simulation="ivlng" sim_args=["{root}/build/rtl/faite_logic.vvp"]

* Bridge window_done back for the record
Adone [d_done] [window_done] to_analog
.model to_analog dac_bridge out_low=0 out_high={{vdd}}

* Gear integration, because trapezoidal steps ring on the Schmitt stage's kick capacitor
* and show false double edges on fout.
.option method=gear

.control
set num_threads=1
save clk fout window_done pd
tran {step} {stop} 0 {maxstep}

* Leave the record for the accumulator check
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata {wave} v(clk) v(fout) v(window_done)
eprvcd d_acc0 d_acc1 d_acc2 d_acc3 d_acc4 d_acc5 d_acc6 d_acc7 d_acc8 d_acc9 d_acc10 d_acc11 d_acc12 d_acc13 d_acc14 d_acc15 d_acc16 d_acc17 d_acc18 d_acc19 d_acc20 d_acc21 d_acc22 d_acc23 d_acc24 d_acc25 d_acc26 d_acc27 d_acc28 d_acc29 d_acc30 d_acc31 d_acc32 d_acc33 d_acc34 d_acc35 d_acc36 d_acc37 d_acc38 d_acc39 d_acc40 d_acc41 d_acc42 d_acc43 d_acc44 d_acc45 d_acc46 d_acc47 d_acc48 d_acc49 d_acc50 d_acc51 d_acc52 d_acc53 d_acc54 d_acc55 d_acc56 d_acc57 d_acc58 d_acc59 d_acc60 d_acc61 d_acc62 d_acc63 d_nsel0 d_nsel1 d_wsel0 d_wsel1 d_wsel2 d_clear > {vcd}
.endc
.end
"""


def tap_code(temp_c):
    """Tap whose ring gives about TARGET_EDGES a window at this temperature."""
    kelvin = temp_c + arrhenius.KELVIN
    x = arrhenius.reciprocal_kt([temp_c, 27.0])
    f_0p2 = F_27C_HZ * math.exp(-0.2 * (x[0] - x[1]))
    per_code = LN_F_PER_CODE_27C * (27.0 + arrhenius.KELVIN) / kelvin
    target = TARGET_EDGES / WINDOW_S
    return int(min(63, max(0, round(CODE_0P2 - math.log(target / f_0p2) / per_code)))), target


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"system: {missing} is not set; run this through signoff")

    # choose the tap and the step from the expected ring frequency
    code, target = tap_code(temp)
    taps = "\n".join(f"rtap{bit} {'one' if code >> bit & 1 else 'zero'} tap{bit} 1k" for bit in range(6))
    # The first window opens 2^11 clk cycles after enable, and window_done follows 68 cycles after each.
    stop = ENABLE_S + HOLDOFF_S + (68 + 64) / 32768 + WINDOWS * WINDOW_S
    # Allow a ring 25% faster than the target at the fast corner.
    maxstep = 1 / (1.25 * target * STEPS_PER_PERIOD)
    text = DECK.format(temp=temp, code=code, header=header, netlist=netlist, root=ROOT, taps=taps,
                       step=f"{maxstep / 4:.3e}", stop=f"{stop:.5e}", maxstep=f"{maxstep:.3e}",
                       wave=edges.WAVE_FILE, vcd=edges.VCD_FILE)
    (folder / "system.sp").write_text(text)
    print(f"system: tap {code} for about {target:.0f} Hz, {stop * 1e3:.1f} ms", flush=True)

    # simulate, then compare acc with the ring edges of each window
    result = subprocess.run(["ngspice", "-b", "system.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "system.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"system: ngspice failed; see {folder}/system.log")
    try:
        measured = edges.measure_files(folder / edges.WAVE_FILE, folder / edges.VCD_FILE, vdd)
    except edges.MeasurementError as error:
        sys.exit(f"system: {error}")
    for window in measured.checked:
        print(f"system: clk edges {window.first_edge} to {window.last_edge}, {window.edges} ring edges, "
              f"n {window.power}, acc {window.acc}")
    print(f"tap_code = {code}")
    print(f"windows = {len(measured.windows)}")
    print(f"fewest_edges = {min(window.edges for window in measured.windows)}")
    print(f"accumulator_error_pct = {measured.error_pct:.6g}")


if __name__ == "__main__":
    main()
