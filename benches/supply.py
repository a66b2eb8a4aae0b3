#!/usr/bin/env python3
"""Supply sensitivity and ripple of the whole chain"""

import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import arrhenius as macro_runs  # noqa: E402
from faite import arrhenius, bench, decks, edges, netlist, supply  # noqa: E402

# the 0.2 eV tap of each process, as the arrhenius trim chose it on the core rail
TAP_0P2 = {"tt": 48, "ss": 47, "ff": 48}
TAPS = ("0p2", 0)
SUPPLIES = (1.62, 1.98)

# Ring frequency at the 0.2 eV tap and 27 C, each process's factor on it, and the change of ln f per code,
# which fell with temperature: 0.104 at ss, -20 C, 0.0985 at tt, 27 C and 0.0804 at ff, 100 C between the
# two taps in the supply_sensitivity runs of 2026-12-24 (585, 137.9 and 3130 Hz at the 0.2 eV tap)
F_27C_HZ = 600.0
PROCESS_FACTOR = {"tt": 0.975, "ss": 0.97, "ff": 1.15}
LN_F_PER_CODE = 0.0985
LN_F_PER_CODE_PER_C = -1.97e-4

# Whole macro from its enabled operating point: the ring, let go 10 ns into the run, settles within a few
# periods; the drift check runs it longer where it has not. ENABLE_S only fills the macro deck's enable
# source, which the bench replaces with a steady enable.
ENABLE_S = 100e-6
SETTLE_PERIODS = 3
PERIODS = 3
STEPS_PER_PERIOD = 100
DRIFT = 1e-3

# Ripple: 50 mV of sine, or a step of 100 mV across the corner's supply
RIPPLE_V = 0.05
STEP_V = 0.1
RIPPLE_HZ = (1e4, 1e5, 1e6, 1e7)
RIPPLE_STEPS = 40
FAST_STEPS = 20
FAST_HZ = 5e4
# The front end starts from its operating point with the ripple on. Its mean is taken over the last of two
# equal spans of whole ripple periods and must match the span before within RIPPLE_DRIFT, a tenth of the
# rows' limit; at tt the 10 MHz mean moved by 1.5e-6 between 50 and 400 us in the run of 2026-12-24.
# Above FAST_HZ the ripple gets 20 steps a period, and below it 40.
RIPPLE_SETTLE_S = 50e-6
RIPPLE_SPAN_S = 10e-6
RIPPLE_DRIFT = 1e-3
STEP_AT_S = 50e-6
# The step's figure is IOUT's mean over the shortest counting window after it, 128 cycles of the 32.768 kHz
# clock, against the steady run's over the same span: what a window that holds the step counts. At ss, -20 C
# IOUT rose 2.6% 5 us after the step and was still 0.9% low 17 us after it (supply_ripple, 2026-12-24).
STEP_SPAN_S = 128 / 32768

# Ring alone at two fixed currents; the slow ring takes ripple up to 100 kHz, since at 1 MHz a few of its
# 1.7 ms periods need 400,000 steps, and its shifts up to 1 MHz were under 1e-4 in the run of 2026-12-23
RING_CURRENTS = {"3p5na": 3.5e-9, "167na": 167e-9}
RING_RIPPLE_LIMIT_HZ = {"3p5na": 1e5, "167na": 1e7}
# The run's length is sized for the slowest ring constant, at ss, -20 C, so that every corner has its periods.
# The ring starts from the operating point of its enabled rail and bias, with ring node n1 held low until
# 10 ns into the run, and is timed from two of those periods on. A ring run's period depends on its step: at
# 167 nA and tt it read 41.75 us at a step of 0.5 us and 41.48 us at 25 ns (supply_ripple, 2026-12-24), so
# each case is judged against a steady run at its own step.
RING_HZ_PER_A = 120e9
RING_SETTLE_PERIODS = 2
RING_PERIODS = 3

# Whole macro under ripple, outside CI: the 0.2 eV tap up to 100 kHz and tap 0 up to 10 MHz. Ten periods
# of the 0.2 eV tap's 1.7 ms under 1 MHz of ripple would take some 700,000 steps of the whole macro.
MACRO_PERIODS = 10
MACRO_HZ = {"0p2": ("10000", "100000"), 0: ("10000", "100000", "1e+06", "1e+07")}

FRONT_DECK = """* FAITE front end at {temp} C, tap {code}, {case}
.include {header}
.include {netlist}
.include {top}

* supply with its ripple or step, and bench references
vsup vdd 0 {supply}
iin 0 iref {iref}
rin iref 0 1g
vvref vref_s 0 {vref}
rvref vref_s vref 10k

* enabled, tap pins from logic on the same supply
vpd pd 0 0
{taps}

xdut vdd 0 iref vref pd tap0 tap1 tap2 tap3 tap4 tap5 fout faite_analog
rfout fout 0 1meg

""" + decks.RING_LOAD + """vmeas iload xdut.iout 0

.option method=gear
* Sparse 1.3: KLU can't take the .nodeset lines that start this deck

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
""" + decks.vcore_check("xdut.vcore", "{vref}") + """{analysis}
.endc
.end
"""

RING_DECK = """* FAITE ring alone on the core rail at {temp} C, {current} A, {case}
.include {header}
.include {netlist}

* supply with its ripple or step, and bench references
vsup vdd 0 {supply}
iin 0 iref {iref}
rin iref 0 1g
vvref vref_s 0 {vref}
rvref vref_s vref 10k
vpd pd_s 0 {enable}
rpd pd_s pd 1k

* bias, core rail and ring as the macro wires them, IOUT from a bench current
xbias vdd vcore 0 iref pd pdb pdbc vga ib_tl1 ib_tlr ib_servo ib_ladref ib_ring ib_rail faite_bias
xrail vdd 0 pd pdb vref ib_rail vcore faite_rail
xring vdd vcore 0 pd pdbc vref iout ib_ring fout faite_ring
bout iout 0 i = {current} - v(iout)/1e9
rout iout 0 1e9
xma vga vga 0 0 sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2
rtl1 ib_tl1 0 10meg
rtlr ib_tlr 0 10meg
rservo ib_servo 0 10meg

* clock-buffer input and wire
xloadn fout_b fout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadp fout_b fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cwire fout 0 20f
{hold}
.option method=gear
* Sparse 1.3: KLU can't take the .nodeset lines that start this deck

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{check}{analysis}
.endc
.end
"""


def guess_hz(process, temp_c, code):
    """Ring frequency expected at a tap, from the 0.2 eV tap's Arrhenius line and the change per code."""
    x = arrhenius.reciprocal_kt([temp_c, 27.0])
    f_0p2 = F_27C_HZ * PROCESS_FACTOR.get(process, 1.0) * np.exp(-0.2 * (x[0] - x[1]))
    per_code = LN_F_PER_CODE + LN_F_PER_CODE_PER_C * (temp_c - 27.0)
    return float(f_0p2 * np.exp(per_code * (TAP_0P2[process] - code)))


def ring_node(folder):
    """Time, ring node n3 and half the ring's rail from a run's record."""
    columns = edges.read_wave(folder / "ring_node.txt")
    return columns["time"], edges.wave_column(columns, "n3"), 0.5 * float(np.median(edges.wave_column(columns, "rail")))


def tap_code(process, tap):
    return TAP_0P2[process] if tap == "0p2" else tap


def tap_lines(code):
    """Tap pins from logic on the macro's own supply, so that a set pin carries vdd's ripple."""
    return "\n".join(f"rtap{bit} {'vdd' if code >> bit & 1 else 0} tap{bit} 1k" for bit in range(6))


def enabled_macro_deck(setup, code, vdd, stop, maxstep):
    """The whole macro enabled from its operating point, with ring node n1 let go 10 ns into the run.

    Every node but the ring's starts where the enabled macro holds it.
    """
    deck = macro_runs.DECK.format(temp=setup["temp"], code=code, header=setup["header"],
                                  netlist=setup["netlist"], root=ROOT, vdd=vdd, iref=setup["iref"],
                                  vref=setup["vref"], enable=ENABLE_S, taps=tap_lines(code),
                                  solver=macro_runs.SPARSE, step=f"{maxstep / 4:.3e}", stop=f"{stop:.4e}",
                                  maxstep=f"{maxstep:.3e}", out="ring_node.txt")
    enable = f"vpd pd_s 0 pulse({vdd} 0 {ENABLE_S} 1n 1n 1 2)\n"
    if enable not in deck:
        raise netlist.NetlistError("the macro deck's enable source is not where the supply bench expects it")
    deck = deck.replace(enable, f"vpd pd_s 0 0\n{decks.ring_release('xdut.xring.n1')}", 1)
    save = "save v(xdut.xring.n3) v(xdut.xring.rail)\n"
    if save not in deck:
        raise netlist.NetlistError("the macro deck's save line is not where the supply bench expects it")
    return deck.replace(save, save.rstrip("\n") + " v(xdut.vcore)\n"
                        + decks.vcore_check("xdut.vcore", setup["vref"]), 1)


def macro_frequency(setup, folder, code, vdd, expected):
    """Ring frequency of the whole macro at one tap and supply, timed at ring node n3 once it has settled."""
    f = expected
    settle = SETTLE_PERIODS / f
    warm = None
    for attempt in range(4):
        stop = settle + (2 * PERIODS + 1) / f
        deck = enabled_macro_deck(setup, code, vdd, stop, 1 / f / STEPS_PER_PERIOD)
        if warm is None:
            warm = bench.warm_start(folder / "warm", "macro", deck, setup["temp"])
        bench.run_deck(folder, "run", deck.replace(".control", warm + ".control", 1), ["ring_node.txt"])
        time, node, level = ring_node(folder)
        crossings = edges.rising_crossings(time, node, level)
        late = crossings[crossings > settle]
        if late.size >= 2 * PERIODS + 1:
            measured = (late[-1] - late[0]) / (late.size - 1)
            if 0.5 < measured * f < 2:
                try:
                    return arrhenius.frequency(time, node, level, periods=PERIODS, tolerance=DRIFT)
                except arrhenius.NotSettled as error:
                    print(f"supply: tap {code} at {vdd} V: {error}; running longer", flush=True)
                    settle *= 2
                    continue
            f = 1 / measured
        elif crossings.size >= 3:
            f = 1 / float(np.median(np.diff(crossings[-3:])))
        else:
            f /= 3
        settle = max(settle, SETTLE_PERIODS / f)
        print(f"supply: tap {code} at {vdd} V ran near {f:.4g} Hz, running again", flush=True)
    raise bench.SimulationError(f"no settled ring frequency at tap {code} and {vdd} V")


def sensitivity(setup):
    """ln f of the whole macro at 1.98 V against 1.62 V, at the 0.2 eV tap and at tap 0."""
    process = setup["process"]
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        for tap in TAPS:
            code = tap_code(process, tap)
            expected = guess_hz(process, setup["temp"], code)
            for vdd in SUPPLIES:
                folder = setup["folder"] / f"tap{code}_v{vdd:.2f}".replace(".", "p")
                jobs[tap, vdd] = pool.submit(macro_frequency, setup, folder, code, vdd, expected)
        found = {key: job.result() for key, job in jobs.items()}

    shifts = {}
    for tap in TAPS:
        code = tap_code(process, tap)
        low, high = (found[tap, vdd] for vdd in SUPPLIES)
        shifts[tap] = supply.log_shift(low, high)
        print(f"f_hz_tap{code}_1p62 = {low:.7g}")
        print(f"f_hz_tap{code}_1p98 = {high:.7g}")
        print(f"lnf_shift_tap{code} = {shifts[tap]:.6g}")
    _, worst = supply.largest(shifts)
    print(f"lnf_shift = {worst:.6g}")


def supply_source(setup, case, step_at=STEP_AT_S):
    """The supply's source for a case: steady, a sine of RIPPLE_V at a frequency, or a step of STEP_V."""
    vdd = setup["vdd"]
    if case == "steady":
        return f"dc {vdd} ac 1"
    if case == "step":
        low, high = vdd - STEP_V / 2, vdd + STEP_V / 2
        return f"pwl(0 {low} {step_at:.6e} {low} {step_at + 10e-9:.6e} {high})"
    return f"dc {vdd} sin({vdd} {RIPPLE_V} {float(case)} 0 0 0)"


def step_for(case):
    if case in ("steady", "step"):
        return 1 / (RIPPLE_HZ[0] * RIPPLE_STEPS)
    steps = FAST_STEPS if float(case) > FAST_HZ else RIPPLE_STEPS
    return 1 / (float(case) * steps)


def span_for(case):
    """Start, length and period of the two spans of whole ripple periods that the front end is judged over.

    The step's one span runs from the step to the end of the run.
    """
    if case == "step":
        return STEP_AT_S, STEP_SPAN_S, STEP_SPAN_S
    period = 1 / float(case) if case != "steady" else 1 / RIPPLE_HZ[0]
    span = max(np.ceil(RIPPLE_SPAN_S / period - 1e-9), 2) * period
    return RIPPLE_SETTLE_S, span, period


def front_deck(setup, top, code, case, analysis):
    return FRONT_DECK.format(temp=setup["temp"], code=code, case=case, header=setup["header"],
                             netlist=setup["netlist"], top=top, supply=supply_source(setup, case),
                             iref=setup["iref"], vref=setup["vref"], taps=tap_lines(code), analysis=analysis)


def front_warm(setup, top, code):
    """The front end's nodeset at one tap, from a sweep down from 100 C."""
    return bench.warm_start(setup["folder"] / f"front_tap{code}_warm", "front", front_deck(
        setup, top, code, "steady", "op"), setup["temp"])


def front_end(setup, top, code, case, warm):
    """IOUT into the ring's input diode over time, under one supply case."""
    folder = setup["folder"] / f"front_tap{code}_{case}"
    start, span, _ = span_for(case)
    stop = start + 2 * span if case != "step" else start + span
    if case == "steady":
        stop = max(stop, STEP_AT_S + STEP_SPAN_S)
    analysis = (f"tran {step_for(case) / 4:.4e} {stop:.5e} 0 {step_for(case):.4e}\n"
                "wrdata iout.txt i(vmeas)")
    deck = front_deck(setup, top, code, case, analysis).replace(".control", warm + ".control", 1)
    bench.run_deck(folder, "front", deck, ["iout.txt"], operating_point=False)
    columns = edges.read_wave(folder / "iout.txt")
    return columns["time"], edges.wave_column(columns, "vmeas")


def front_transfer(setup, top, code, warm):
    """Worst frequency of the transfer from vdd to dV, by AC analysis of the front end."""
    folder = setup["folder"] / f"front_tap{code}_ac"
    analysis = ("ac dec 20 1k 10meg\n"
                "let dv_mag = mag(v(xdut.vga) - v(xdut.vtap))\n"
                "wrdata dv_transfer.txt dv_mag")
    deck = front_deck(setup, top, code, "steady", analysis).replace(".control", warm + ".control", 1)
    bench.run_deck(folder, "transfer", deck, ["dv_transfer.txt"], operating_point=False)
    return supply.worst_transfer(*supply.read_magnitude(folder / "dv_transfer.txt", "dv_mag"))


def ring_deck(setup, current, case, analysis, hold=None, step_at=STEP_AT_S):
    """The ring-alone deck, enabled throughout, with ring node n1 let go 10 ns into the run or held."""
    hold = decks.ring_release("xring.n1") if hold is None else hold
    return RING_DECK.format(temp=setup["temp"], current=current, case=case, header=setup["header"],
                            netlist=setup["netlist"], supply=supply_source(setup, case, step_at),
                            iref=setup["iref"], vref=setup["vref"], enable="0", hold=hold,
                            check=decks.vcore_check("vcore", setup["vref"]), analysis=analysis)


def ring_warm(setup, name, current):
    """The ring's nodeset at one current, with ring node n1 held as the run's operating point holds it."""
    return bench.warm_start(setup["folder"] / f"ring_{name}_release_warm", "ring",
                            ring_deck(setup, current, "steady", "op"), setup["temp"])


def ring_transfer(setup, name, current):
    """Worst frequency of the transfer from vdd to the ring's own rail, ring node n1 held low."""
    folder = setup["folder"] / f"ring_{name}_ac"
    analysis = ("ac dec 20 1k 10meg\n"
                "let rail_mag = mag(v(xring.rail))\n"
                "wrdata rail_transfer.txt rail_mag")
    deck = ring_deck(setup, current, "steady", analysis, hold="vhold xring.n1 0 0\n")
    warm = bench.warm_start(setup["folder"] / f"ring_{name}_warm", "ring", deck, setup["temp"])
    deck = deck.replace(".control", warm + ".control", 1)
    bench.run_deck(folder, "transfer", deck, ["rail_transfer.txt"], operating_point=False)
    return supply.worst_transfer(*supply.read_magnitude(folder / "rail_transfer.txt", "rail_mag"))


def ring_step(current, case):
    """The ring-alone run's largest step under a supply case."""
    return min(step_for(case), 1 / (RING_HZ_PER_A * current) / STEPS_PER_PERIOD)


def ring_alone(setup, name, current, case, warm, maxstep):
    """Ring frequency at n3 and its extra or missing fout edges, under one supply case and largest step."""
    folder = setup["folder"] / f"ring_{name}_{case}_{maxstep:.3g}".replace("+", "")
    period = 1 / (RING_HZ_PER_A * current)
    start = RING_SETTLE_PERIODS * period
    stop = start + (RING_PERIODS + 1.5) * period
    analysis = (f"tran {maxstep / 4:.4e} {stop:.5e} 0 {maxstep:.4e}\n"
                "wrdata ring.txt v(xring.n3) v(xring.rail) v(fout)")

    # The step comes once the ring has settled, and its frequency is taken from then on
    deck = ring_deck(setup, current, case, analysis, step_at=start).replace(".control", warm + ".control", 1)
    bench.run_deck(folder, "ring", deck, ["ring.txt"])
    columns = edges.read_wave(folder / "ring.txt")
    time, node = columns["time"], edges.wave_column(columns, "n3")
    level = 0.5 * float(np.median(edges.wave_column(columns, "rail")))
    frequency = supply.mean_frequency(time, node, level, start, least=RING_PERIODS)
    node_edges = edges.rising_crossings(time, node, level)
    fout_edges = edges.rising_crossings(time, edges.wave_column(columns, "fout"), setup["vdd"] / 2)
    extra = edges.edge_difference(node_edges, fout_edges)
    return frequency, extra


def ripple(setup):
    """Largest shift of ln f under ripple or a step on vdd: the front end's IOUT plus the ring alone."""
    process = setup["process"]
    text = (ROOT / "analog/faite_analog.spice").read_text()
    top = setup["folder"] / "front_end.spice"
    top.write_text(netlist.without_instance(text, "faite_analog", "xring"))
    codes = [tap_code(process, tap) for tap in TAPS]

    # Start each tap's operating point from a sweep down from 100 C, then find the worst frequencies
    with concurrent.futures.ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        warm_jobs = {code: pool.submit(front_warm, setup, top, code) for code in codes}
        warm = {code: job.result() for code, job in warm_jobs.items()}
        dv_jobs = {code: pool.submit(front_transfer, setup, top, code, warm[code]) for code in codes}
        rail_jobs = {name: pool.submit(ring_transfer, setup, name, current)
                     for name, current in RING_CURRENTS.items()}
        ring_warm_jobs = {name: pool.submit(ring_warm, setup, name, current)
                          for name, current in RING_CURRENTS.items()}
        dv_worst = {code: job.result() for code, job in dv_jobs.items()}
        rail_worst = {name: job.result() for name, job in rail_jobs.items()}
        free = {name: job.result() for name, job in ring_warm_jobs.items()}
    for code, (hertz, decibels) in dv_worst.items():
        print(f"dv_transfer_tap{code}_db = {decibels:.5g}")
        print(f"dv_worst_tap{code}_hz = {hertz:.5g}")
    for name, (hertz, decibels) in rail_worst.items():
        print(f"ring_rail_transfer_{name}_db = {decibels:.5g}")
        print(f"ring_rail_worst_{name}_hz = {hertz:.5g}")

    # Run every case beside its steady reference
    front_cases = {code: ["steady", "step"] + [f"{hertz:.6g}" for hertz in RIPPLE_HZ]
                   + [f"{dv_worst[code][0]:.6g}"] for code in codes}
    ring_cases = {name: ["steady", "step"] + [f"{hertz:.6g}" for hertz in RIPPLE_HZ
                                              if hertz <= RING_RIPPLE_LIMIT_HZ[name]]
                  + [f"{rail_worst[name][0]:.6g}"] for name in RING_CURRENTS}
    for name in RING_CURRENTS:
        if rail_worst[name][0] > RING_RIPPLE_LIMIT_HZ[name]:
            ring_cases[name].remove(f"{rail_worst[name][0]:.6g}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        front_jobs = {(code, case): pool.submit(front_end, setup, top, code, case, warm[code])
                      for code in codes for case in dict.fromkeys(front_cases[code])}
        ring_runs = {(name, kind, ring_step(RING_CURRENTS[name], case)) for name in RING_CURRENTS
                     for case in ring_cases[name] for kind in (case, "steady")}
        ring_jobs = {key: pool.submit(ring_alone, setup, key[0], RING_CURRENTS[key[0]], key[1], free[key[0]],
                                      key[2]) for key in sorted(ring_runs)}
        front = {key: job.result() for key, job in front_jobs.items()}
        ring = {key: job.result() for key, job in ring_jobs.items()}

    # Front end: IOUT's mean over whole ripple periods against the steady run's
    front_shift = {}
    for code in codes:
        reference = front[code, "steady"]
        for case in dict.fromkeys(front_cases[code]):
            if case == "steady":
                continue
            start, span, period = span_for(case)
            if case == "step":
                value = supply.log_shift(supply.cycle_mean(*reference, start, start + span),
                                         supply.cycle_mean(*front[code, case], start, start + span))
            else:
                earlier = supply.ripple_current_shift(*front[code, case], *reference, start, period,
                                                      stop=start + span)
                later = supply.ripple_current_shift(*front[code, case], *reference, start + span, period)
                value = supply.settled_shift(earlier, later, RIPPLE_DRIFT)
            front_shift[code, case] = value
            print(f"front_tap{code}_{case.replace('.', 'p').replace('+', '')} = {value:.6g}")

    # Ring alone: frequency at n3 against the steady run's, and fout edges paired with n3
    ring_shift = {}
    worst_edges = 0
    for frequency, extra in ring.values():
        worst_edges = max(worst_edges, extra)
    for name in RING_CURRENTS:
        for case in dict.fromkeys(ring_cases[name]):
            if case == "steady":
                continue
            maxstep = ring_step(RING_CURRENTS[name], case)
            reference, _ = ring[name, "steady", maxstep]
            frequency, _ = ring[name, case, maxstep]
            ring_shift[name, case] = supply.log_shift(reference, frequency)
            print(f"ring_{name}_{case.replace('.', 'p').replace('+', '')} = {ring_shift[name, case]:.6g}")

    # Add the worst of each part at each frequency, and the two worst frequencies together
    totals = {}
    for case in ["step"] + [f"{hertz:.6g}" for hertz in RIPPLE_HZ]:
        parts = [abs(value) for (code, kind), value in front_shift.items() if kind == case]
        rings = [abs(value) for (name, kind), value in ring_shift.items() if kind == case]
        totals[case] = max(parts) + (max(rings) if rings else 0.0)
    worst_front = max(abs(front_shift[code, f"{dv_worst[code][0]:.6g}"]) for code in codes)
    worst_ring = max([abs(ring_shift[name, f"{rail_worst[name][0]:.6g}"]) for name in RING_CURRENTS
                      if (name, f"{rail_worst[name][0]:.6g}") in ring_shift] or [0.0])
    totals["worst"] = worst_front + worst_ring
    for case, value in totals.items():
        print(f"lnf_shift_{case.replace('.', 'p').replace('+', '')} = {value:.6g}")
    _, worst = supply.largest(totals)
    print(f"edge_difference = {worst_edges}")
    print(f"lnf_shift = {worst:.6g}")


def macro_step(expected, case):
    """The whole-macro run's largest step under a supply case."""
    return min(1 / expected / STEPS_PER_PERIOD, step_for(case) if case not in ("steady", "step") else 1.0)


def macro_ripple(setup, folder, code, case, expected, warm, maxstep):
    """Ring frequency of the whole macro at n3, from its operating point, with the supply case applied.

    The step comes after SETTLE_PERIODS periods, and the frequency is taken from then on.
    """
    period = 1 / expected
    start = SETTLE_PERIODS * period
    stop = start + MACRO_PERIODS * period
    deck = enabled_macro_deck(setup, code, setup["vdd"], stop, maxstep)
    steady = f"vsup vdd 0 {setup['vdd']}\n"
    if steady not in deck:
        raise netlist.NetlistError("the macro deck's supply is not where the supply bench expects it")
    deck = deck.replace(steady, f"vsup vdd 0 {supply_source(setup, case, step_at=start)}\n", 1)
    bench.run_deck(folder, "run", deck.replace(".control", warm + ".control", 1), ["ring_node.txt"])
    time, node, level = ring_node(folder)
    return supply.mean_frequency(time, node, level, start, least=MACRO_PERIODS - 2)


def macro(setup):
    """The whole macro under ripple and the step, against the same run without them at the same step."""
    process = setup["process"]
    codes = {tap: tap_code(process, tap) for tap in TAPS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        warm_jobs = {}
        for tap, code in codes.items():
            deck = enabled_macro_deck(setup, code, setup["vdd"], 1e-3, 1e-5)
            warm_jobs[tap] = pool.submit(bench.warm_start, setup["folder"] / f"macro_tap{code}_warm", "macro",
                                         deck, setup["temp"])
        warm = {tap: job.result() for tap, job in warm_jobs.items()}
        expected = {tap: guess_hz(process, setup["temp"], code) for tap, code in codes.items()}
        runs = {(tap, kind, macro_step(expected[tap], case)) for tap in codes
                for case in ("steady", "step") + MACRO_HZ[tap] for kind in (case, "steady")}
        jobs = {}
        for tap, kind, maxstep in sorted(runs, key=str):
            folder = setup["folder"] / f"macro_tap{codes[tap]}_{kind}_{maxstep:.3g}".replace("+", "")
            jobs[tap, kind, maxstep] = pool.submit(macro_ripple, setup, folder, codes[tap], kind, expected[tap],
                                                   warm[tap], maxstep)
        found = {key: job.result() for key, job in jobs.items()}
    shifts = {}
    for tap, code in codes.items():
        for case in ("steady", "step") + MACRO_HZ[tap]:
            maxstep = macro_step(expected[tap], case)
            value = found[tap, case, maxstep]
            name = case.replace(".", "p").replace("+", "")
            print(f"f_hz_tap{code}_{name} = {value:.7g}")
            if case != "steady":
                shifts[code, case] = supply.log_shift(found[tap, "steady", maxstep], value)
                print(f"lnf_shift_tap{code}_{name} = {shifts[code, case]:.6g}")
    _, worst = supply.largest(shifts)
    print(f"lnf_shift = {worst:.6g}")


def main():
    modes = {"sensitivity": sensitivity, "ripple": ripple, "macro": macro}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        sys.exit(f"usage: supply.py {' | '.join(modes)}")
    setup = bench.corner("supply")
    try:
        setup["temp"] = float(os.environ["SIGNOFF_TEMP"])
        setup["process"] = os.environ["SIGNOFF_PROCESS"]
    except KeyError as missing:
        sys.exit(f"supply: {missing} is not set; run this through signoff")
    try:
        modes[sys.argv[1]](setup)
    except (edges.MeasurementError, netlist.NetlistError, bench.SimulationError) as error:
        sys.exit(f"supply: {error}")


if __name__ == "__main__":
    main()
