"""Whole circuit with the logic in d_cosim"""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from faite import arrhenius, edges  # noqa: E402

CLK_HZ = 32768.0
HOLDOFF_CYCLES = 2048

# ring at the 0.2 eV tap (arrhenius at tt: code 49, 600 Hz at 27 C) and the change of ln f per code
CODE_0P2 = 49
F_27C_HZ = 600.0
LN_F_PER_CODE_27C = 0.0996

# ring frequency over that model at each process, from the window counts of the system runs on the
# drawn ring (22 edges at tt and 19 at ss_cold for an aim of 24, about 70 at ff_hot on the schematic)
PROCESS_FACTOR = {"tt": 0.92, "ss": 0.8, "ff": 2.7}
# a hundredth of a ring period, with a quarter in hand for the fast corner
STEPS_PER_PERIOD = 125
NODE_FILE = "ring_node.txt"

CELLS = ["faite_bias", "faite_ladder_ref", "faite_ladder", "faite_servo", "faite_pair", "faite_translinear",
         "faite_ring"]

DECK = """* whole circuit at {temp} C
.include {header}
.include {netlist}
.include {root}/analog/faite_analog.spice

* supply and bench references
vsup vdd 0 {{vdd}}
iin 0 iref {{iref}}
rin iref 0 1g
vvref vref_s 0 {{vref}}
rvref vref_s vref 10k

{pins}
xdut vdd 0 iref vref pd tap0 tap1 tap2 tap3 tap4 tap5 fout faite_analog

* clock-buffer input and wire on fout
xloadn fout_b fout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadp fout_b fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cwire fout 0 20f

* Gear integration, because trapezoidal steps ring on the Schmitt trigger's nodes at a coarse step
.option method=gear
* KLU takes about 29% less CPU time than Sparse 1.3 on the whole macro, with ring periods within 4e-5
* (an arrhenius run at tt, 0 C). It breaks .noise, which this deck does not run.
.option klu

* Bridge the pins into the logic
Ainputs [rst_n fout pd nsel1 nsel0 wsel2 wsel1 wsel0 clear]
+ [d_rst_n d_fout d_pd d_nsel1 d_nsel0 d_wsel2 d_wsel1 d_wsel0 d_clear] to_digital

.model to_digital adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}

* Logic under test, with the 32.768 kHz clock inside its own simulation
Alogic [d_rst_n d_fout d_pd d_nsel1 d_nsel0 d_wsel2 d_wsel1 d_wsel0 d_clear]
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save fout pd xdut.xring.n3 xdut.xring.rail
tran {step} {stop} 0 {maxstep}
wrdata {node} v(xdut.xring.n3) v(xdut.xring.rail)

* Leave the record for the accumulator check
eprvcd d_fout d_done d_acc0 d_acc1 d_acc2 d_acc3 d_acc4 d_acc5 d_acc6 d_acc7 d_acc8 d_acc9 d_acc10 d_acc11 d_acc12 d_acc13 d_acc14 d_acc15 d_acc16 d_acc17 d_acc18 d_acc19 d_acc20 d_acc21 d_acc22 d_acc23 d_acc24 d_acc25 d_acc26 d_acc27 d_acc28 d_acc29 d_acc30 d_acc31 d_acc32 d_acc33 d_acc34 d_acc35 d_acc36 d_acc37 d_acc38 d_acc39 d_acc40 d_acc41 d_acc42 d_acc43 d_acc44 d_acc45 d_acc46 d_acc47 d_acc48 d_acc49 d_acc50 d_acc51 d_acc52 d_acc53 d_acc54 d_acc55 d_acc56 d_acc57 d_acc58 d_acc59 d_acc60 d_acc61 d_acc62 d_acc63 d_nsel0 d_nsel1 d_wsel0 d_wsel1 d_wsel2 d_clear > {vcd}
.endc
.end
"""


def corner():
    try:
        return {
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
        }
    except KeyError as missing:
        sys.exit(f"wholechip: {missing} is not set; run this through signoff")


def tap_code(temp_c, target_hz, process="tt"):
    """Tap whose ring runs near target_hz at this temperature and process."""
    kelvin = temp_c + arrhenius.KELVIN
    x = arrhenius.reciprocal_kt([temp_c, 27.0])
    f_0p2 = F_27C_HZ * PROCESS_FACTOR.get(process, 1.0) * math.exp(-0.2 * (x[0] - x[1]))
    per_code = LN_F_PER_CODE_27C * (27.0 + arrhenius.KELVIN) / kelvin
    return int(min(63, max(0, round(CODE_0P2 - math.log(target_hz / f_0p2) / per_code))))


def static_taps(code):
    return "\n".join(f"rtap{bit} {'one' if code >> bit & 1 else 'zero'} tap{bit} 1k" for bit in range(6))


def simulate(setup, name, pins, stop, target_hz):
    """Run the deck in the corner's folder and return the accumulator check and the digital traces."""
    folder = setup["folder"]
    maxstep = 1 / (target_hz * STEPS_PER_PERIOD)
    text = DECK.format(temp=setup["temp"], header=setup["header"], netlist=setup["netlist"], root=ROOT,
                       pins=pins, step=f"{maxstep / 4:.3e}", stop=f"{stop:.5e}", maxstep=f"{maxstep:.3e}",
                       vcd=edges.VCD_FILE, node=NODE_FILE)
    (folder / f"{name}.sp").write_text(text)
    print(f"{name}: {stop * 1e3:.1f} ms at a step of {maxstep * 1e6:.2f} us", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"{name}: ngspice failed; see {folder}/{name}.log")
    try:
        clock = edges.clock_trace(edges.CLK_HALF_PERIOD_S, stop)
        measured = edges.measure_vcd(folder / edges.VCD_FILE, setup["vdd"], node_path=folder / NODE_FILE,
                                     clock=clock)
        traces = edges.read_vcd(folder / edges.VCD_FILE)
        traces["d_clk"] = clock
    except edges.MeasurementError as error:
        sys.exit(f"{name}: {error}")
    for window in measured.checked:
        print(f"{name}: clk edges {window.first_edge} to {window.last_edge}, {window.edges} ring edges, "
              f"n {window.power}, acc {window.acc}")
    return measured, traces
