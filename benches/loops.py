#!/usr/bin/env python3
"""Ring rail regulator and translinear follower loops by double injection"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop_margin  # noqa: E402
from faite import bench, decks, netlist, supply  # noqa: E402
from faite.edges import MeasurementError  # noqa: E402

# Break points: cell, net, the new net, the devices moved onto it, and the driven and driving sides.
# The ring's rail and the core rail are each broken between the pass device and its load, as the servo is
# at its output. The follower is broken at its own gate, and the ID2 input mirror at MP1's drain.
BREAKS = {
    "rail": ("faite_ring", "rail", "rail_drive", [("rail", "og", "vcore", "vcore"), ("rail", "og")],
             "xdut.xring.rail", "xdut.xring.rail_drive"),
    "follower": ("faite_translinear", "ib_tl1", "mf_gate", [("sb", "ib_tl1", None, None)],
                 "xdut.xtl.mf_gate", "xdut.ib_tl1"),
    "core": ("faite_rail", "vcore", "vcore_drive", [("vcore", "pg", "vdd", "vdd")],
             "xdut.vcore", "xdut.xrail.vcore_drive"),
    "mirror": ("faite_translinear", "id2", "id2_drive", [("id2", "pgate", "vcore", "vcore")],
               "xdut.id2", "xdut.xtl.id2_drive"),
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

* injection at the break, and the other breaks closed
vinj {driven} {driving} dc 0 ac {{vac}}
iinj 0 {driven} dc 0 ac {{iac}}
{closed}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
""" + decks.vcore_check("xdut.vcore", "{vref}") + """echo "{loop}_{case}_rail_v = $&v(xdut.xring.rail)"
echo "{loop}_{case}_sb_v = $&v(xdut.xtl.sb)"
echo "{loop}_{case}_vcore_v = $&v(xdut.vcore)"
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


REJECTION_DECK = """* rejection of vdd at tap {code}, ring node n1 held low
.include {header}
.include {netlist}
.include {root}/analog/faite_analog.spice

* supply with its AC drive, and bench references
vsup vdd 0 dc {vdd} ac 1
iin 0 iref {iref}
rin iref 0 1g
vvref vref_s 0 {vref}
rvref vref_s vref 10k

* enabled, tap {code}
vpd pd 0 0
{taps}

xdut vdd 0 iref vref pd tap0 tap1 tap2 tap3 tap4 tap5 fout faite_analog
cload fout 0 20f
vhold xdut.xring.n1 0 0
{closed}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
""" + decks.vcore_check("xdut.vcore", "{vref}") + """ac dec 20 1k 10meg
let vcore_mag = mag(v(xdut.vcore))
let dv_mag = mag(v(xdut.vga) - v(xdut.vtap))
let rail_mag = mag(v(xdut.xring.rail))
wrdata rejection_tap{code}.txt vcore_mag dv_mag rail_mag
.endc
.end
"""


def rejection(setup, folder, opened, warm):
    """Worst transfer from vdd to vcore, to dV and to the ring's rail, at tap 63 and tap 0."""
    closed = "\n".join(f"vclose_{name} {driven} {driving} 0" for name, (_, _, _, _, driven, driving)
                        in BREAKS.items())
    worst = {}
    for code in (63, 0):
        taps = "\n".join(f"vtap{bit} tap{bit} 0 {setup['vdd'] if code >> bit & 1 else 0}" for bit in range(6))
        deck = REJECTION_DECK.format(code=code, header=setup["header"], netlist=opened, root=ROOT,
                                     vdd=setup["vdd"], iref=setup["iref"], vref=setup["vref"], taps=taps,
                                     closed=closed)
        deck = deck.replace(".control", warm[code, "low"] + ".control", 1)
        print(f"loops: rejection of vdd at tap {code}", flush=True)
        bench.run_deck(folder, f"rejection_tap{code}", deck, [f"rejection_tap{code}.txt"], operating_point=False)
        for node in ("vcore", "dv", "rail"):
            hertz, decibels = supply.worst_transfer(
                *supply.read_magnitude(folder / f"rejection_tap{code}.txt", f"{node}_mag"))
            print(f"{node}_transfer_tap{code}_db = {decibels:.5g}")
            print(f"{node}_worst_tap{code}_hz = {hertz:.5g}")
            worst[node] = max(worst.get(node, -1e9), decibels)
    print(f"core_rejection_db = {-worst['vcore']:.5g}")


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

    # Run each loop at tap 63 and tap 0, the ring held low and high for the two rails
    cases = [(loop, code, hold) for loop in ("rail", "core") for code in (63, 0) for hold in ("low", "high")]
    cases += [(loop, code, "low") for loop in ("follower", "mirror") for code in (63, 0)]
    warm = {}
    for loop, code, hold in cases:
        _, _, _, _, driven, driving = BREAKS[loop]
        closed = "\n".join(f"vclose_{other} {BREAKS[other][4]} {BREAKS[other][5]} 0" for other in BREAKS
                           if other != loop)
        case = f"tap{code}{hold}" if loop in ("rail", "core") else f"tap{code}"
        taps = "\n".join(f"vtap{bit} tap{bit} 0 {setup['vdd'] if code >> bit & 1 else 0}" for bit in range(6))
        hold_volts = "0" if hold == "low" else "{2*vref}"
        deck = DECK.format(loop=loop, code=code, hold=hold, case=case, header=setup["header"], netlist=opened,
                           root=ROOT, vdd=setup["vdd"], iref=setup["iref"], vref=setup["vref"], taps=taps,
                           hold_volts=hold_volts, driven=driven, driving=driving, closed=closed)
        name = f"{loop}_{case}"

        # Start the operating point from a sweep down from 100 C, once for each tap and hold
        if (code, hold) not in warm:
            try:
                warm[code, hold] = bench.warm_start(folder, f"tap{code}{hold}", deck, setup["temp"])
            except (bench.SimulationError, MeasurementError) as error:
                sys.exit(f"loops: {error}")
        deck = deck.replace(".control", warm[code, hold] + ".control", 1)
        (folder / f"{name}.sp").write_text(deck)
        print(f"loops: {loop} loop at tap {code}, ring held {hold}", flush=True)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not (folder / f"loop_{name}.txt").exists():
            sys.exit(f"loops: ngspice failed on {name}; see {folder}/{name}.log")
        for line in result.stdout.splitlines():
            if line.startswith(f"{name}_") and " = " in line:
                print(line)

    try:
        rejection(setup, folder, opened, warm)
    except (bench.SimulationError, MeasurementError) as error:
        sys.exit(f"loops: {error}")
    loop_margin.report(folder)


if __name__ == "__main__":
    main()
