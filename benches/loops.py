#!/usr/bin/env python3
"""Ring rail regulator and translinear follower loops by double injection"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop_margin  # noqa: E402
from faite import bench, netlist  # noqa: E402

# Break points: cell, net, the new net, the devices moved onto it, and the driven and driving sides.
# The rail is broken between the output stage (the pass device with its Miller capacitor) and its
# load, as the servo is at its output. The follower is broken at its own gate.
BREAKS = {
    "rail": ("faite_ring", "rail", "rail_drive", [("rail", "og", "vdd", "vdd"), ("rail", "og")],
             "xdut.xring.rail", "xdut.xring.rail_drive"),
    "follower": ("faite_translinear", "ib_tl1", "mf_gate", [("sb", "ib_tl1", None, None)],
                 "xdut.xtl.mf_gate", "xdut.ib_tl1"),
}

DECK = """* {loop} loop at tap {code}, ring node n1 held {hold}
.include {header}
.include {netlist}
.include {root}/analog/faite_analog.spice

.param vac=1 iac=0

* supply and bench references
vsup vdd 0 {vdd}
iin 0 iref {iref}
rin iref 0 1g
vvref vref_s 0 {vref}
rvref vref_s vref 10k

* enabled, tap {code}
vpd pd 0 0
{taps}

xdut vdd 0 iref vref pd tap0 tap1 tap2 tap3 tap4 tap5 fout faite_analog
cload fout 0 20f

* Hold the ring still, so that its own unstable balance point stays out of the loop.
* Held low, stage 1 draws IOUT/2 from the rail as a charging stage does; held high, the rail carries its bleed.
vhold xdut.xring.n1 0 {hold_volts}

* injection at the break, and the other break closed
vinj {driven} {driving} dc 0 ac {{vac}}
iinj 0 {driven} dc 0 ac {{iac}}
vclose {closed_driven} {closed_driving} 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "{loop}_{case}_rail_v = $&v(xdut.xring.rail)"
echo "{loop}_{case}_sb_v = $&v(xdut.xtl.sb)"
ac dec 20 1m 100meg
let tv = -v({driving})/v({driven})
set voltage_run = $curplot
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 1m 100meg
let ti = i(vinj)/(1 - i(vinj))
wrdata loop_{loop}_{case}.txt ti {{$voltage_run}}.tv
.endc
.end
"""


def main():
    setup = bench.corner("loops")
    folder = setup["folder"]

    # Split both gates in a copy of the netlist that signoff simulates
    text = Path(setup["netlist"]).read_text()
    try:
        for cell, net, new_net, devices, _, _ in BREAKS.values():
            text = netlist.split_net(text, cell, net, new_net, devices)
    except netlist.NetlistError as error:
        sys.exit(f"loops: {error}")
    opened = folder / "opened.spice"
    opened.write_text(text)

    # Run each loop at tap 63 and tap 0, the ring held low and high for the rail
    cases = [("rail", code, hold) for code in (63, 0) for hold in ("low", "high")]
    cases += [("follower", code, "low") for code in (63, 0)]
    for loop, code, hold in cases:
        _, _, _, _, driven, driving = BREAKS[loop]
        other = "follower" if loop == "rail" else "rail"
        _, _, _, _, closed_driven, closed_driving = BREAKS[other]
        case = f"tap{code}{hold}" if loop == "rail" else f"tap{code}"
        taps = "\n".join(f"vtap{bit} tap{bit} 0 {setup['vdd'] if code >> bit & 1 else 0}" for bit in range(6))
        hold_volts = "0" if hold == "low" else "{2*vref}"
        deck = DECK.format(loop=loop, code=code, hold=hold, case=case, header=setup["header"], netlist=opened,
                           root=ROOT, vdd=setup["vdd"], iref=setup["iref"], vref=setup["vref"], taps=taps,
                           hold_volts=hold_volts, driven=driven, driving=driving,
                           closed_driven=closed_driven, closed_driving=closed_driving)
        name = f"{loop}_{case}"
        (folder / f"{name}.sp").write_text(deck)
        print(f"loops: {loop} loop at tap {code}, ring held {hold}", flush=True)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not (folder / f"loop_{name}.txt").exists():
            sys.exit(f"loops: ngspice failed on {name}; see {folder}/{name}.log")
        for line in result.stdout.splitlines():
            if line.startswith(f"{name}_") and " = " in line:
                print(line)

    loop_margin.report(folder)


if __name__ == "__main__":
    main()
