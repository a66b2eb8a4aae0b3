#!/usr/bin/env python3
"""Arrhenius trim and fit on the whole analog macro"""

import concurrent.futures
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from faite import arrhenius, bench, edges  # noqa: E402

TARGET_EV = 0.2
# The trim at 27 C chose tap 48 at tt and ff_hot and tap 47 at ss_cold (arrhenius, 2026-12-24)
START_CODE = 48
TRIM_TEMPS = (0.0, 100.0)
FIT_TEMPS = (-20.0, 0.0, 20.0, 40.0, 60.0, 80.0, 100.0)
ENABLE_S = 100e-6
PERIODS = 2

# nominal ring frequency at the 0.2 eV tap, to size each run
F_27C_HZ = 630.0
# IOUT settles within 2% in under 3 ms at ss_cold and -20 C (startup bench), about half a period
SETTLE_PERIODS = 2

# KLU takes about 29% less CPU time than Sparse 1.3 on the whole macro, with ring periods within 4e-5 (an
# arrhenius run at tt, 0 C). It breaks .noise, and it can't take .nodeset lines, so a deck started from a
# warm nodeset keeps Sparse.
KLU = ".option klu\n"
SPARSE = "* Sparse 1.3: KLU can't take the .nodeset lines that start this deck\n"

# Time ring node n3, whose crossing of half the rail is a steady ramp, so that linear interpolation
# places it well inside a step. fout's edges come from the Schmitt trigger and move by up to a step,
# which at a hundredth of a period scattered three-period groups by 0.6%.
STEPS_PER_PERIOD = 100
NODE_FILE = "ring_node.txt"

DECK = """* arrhenius run at {temp} C, tap {code}
.include {header}
.include {netlist}
.include {root}/analog/faite_analog.spice

* supply and bench references
vsup vdd 0 {vdd}
iin 0 iref {iref}
rin iref 0 1g
vvref vref_s 0 {vref}
rvref vref_s vref 10k

* enable and tap pins
vpd pd_s 0 pulse({vdd} 0 {enable} 1n 1n 1 2)
rpd pd_s pd 1k
{taps}

xdut vdd 0 iref vref pd tap0 tap1 tap2 tap3 tap4 tap5 fout faite_analog

* Gear integration, because trapezoidal steps ring on the Schmitt trigger's nodes at a coarse step
.option method=gear
{solver}
* clock-buffer input and wire on fout
xloadn fout_b fout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadp fout_b fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cwire fout 0 20f

.control
set num_threads=1
option temp={temp}
set wr_singlescale
set wr_vecnames
save v(xdut.xring.n3) v(xdut.xring.rail)
tran {step} {stop} 0 {maxstep}
wrdata {out} v(xdut.xring.n3) v(xdut.xring.rail)
.endc
.end
"""


def expected_hz(temp_c):
    x = arrhenius.reciprocal_kt([temp_c, 27.0])
    return F_27C_HZ * float(np.exp(-TARGET_EV * (x[0] - x[1])))


# Change of ln f per tap code near the 0.2 eV tap, which falls with temperature (supply_sensitivity, 2026-12-24)
LN_F_PER_CODE = 0.0985
LN_F_PER_CODE_PER_C = -1.97e-4


def other_code_hz(measured, code, new_code):
    """Frequencies expected at new_code from those measured at code, at the same temperatures."""
    return {temp: f * float(np.exp((LN_F_PER_CODE + LN_F_PER_CODE_PER_C * (temp - 27.0)) * (code - new_code)))
            for temp, f in measured.items()}


def line_hz(f_cold, f_hot, temps, t_cold=0.0, t_hot=100.0):
    """Frequencies expected at temps on the Arrhenius line through two measured ones."""
    x = arrhenius.reciprocal_kt([t_cold, t_hot] + list(temps))
    slope = np.log(f_hot / f_cold) / (x[1] - x[0])
    return {temp: float(f_cold * np.exp(slope * (value - x[0]))) for temp, value in zip(temps, x[2:])}


def run_length(f):
    # Settling scales with 1/IOUT and so with the period.
    return ENABLE_S + (SETTLE_PERIODS + 2 * PERIODS + 2) / f


def simulate(setup, temp_c, code, expected=None):
    """Ring frequency at one temperature and tap, running longer when the ring is slower than expected.

    A run is sized for the frequency expected from the bench's earlier runs, or from the nominal line
    for the first. A mismatch sample can run the untrimmed ring at half the nominal frequency or less,
    so a run that ends with too few edges is repeated, at most twice, for the length that its own edges
    ask for.
    """
    folder = setup["folder"] / f"t{temp_c:+.0f}_c{code}"
    folder.mkdir(parents=True, exist_ok=True)
    f = expected if expected is not None else expected_hz(temp_c)
    stop = run_length(f)
    taps = "\n".join(
        f"vtap{bit} tap{bit}_s 0 {setup['vdd'] if code >> bit & 1 else 0}\nrtap{bit} tap{bit}_s tap{bit} 1k"
        for bit in range(6))
    for attempt in range(3):
        deck = DECK.format(temp=temp_c, code=code, header=setup["header"], netlist=setup["netlist"],
                           root=ROOT, vdd=setup["vdd"], iref=setup["iref"], vref=setup["vref"],
                           enable=ENABLE_S, taps=taps, solver=KLU, step=f"{1 / f / 1200:.3e}", stop=f"{stop:.4e}",
                           maxstep=f"{1 / f / STEPS_PER_PERIOD:.3e}", out=NODE_FILE)
        (folder / "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed at {temp_c} C, tap {code}; see {folder}/run.log")
        columns = edges.read_wave(folder / NODE_FILE)
        time = columns["time"]
        node = edges.wave_column(columns, "n3")
        level = 0.5 * float(np.median(edges.wave_column(columns, "rail")))
        crossings = edges.rising_crossings(time, node, level)
        # The first two crossings come while IOUT settles, so two more than the measurement uses are asked for.
        # The rail's rise at enable can put glitches on n3 that count as crossings, so a run with enough of
        # them whose last periods still move runs again too.
        if crossings.size >= 2 * PERIODS + 3:
            try:
                return arrhenius.frequency(time, node, level, periods=PERIODS)
            except arrhenius.NotSettled as error:
                if attempt == 2:
                    raise
                stop += (SETTLE_PERIODS + 2 * PERIODS) * float(crossings[-1] - crossings[-2])
                print(f"{temp_c:+.0f} C, tap {code}: {error}, running again for {stop * 1e3:.1f} ms", flush=True)
                continue
        if attempt == 2:
            return arrhenius.frequency(time, node, level, periods=PERIODS)

        # Run again, long enough for the ring that this run saw
        slower = (crossings[-1] - crossings[-2]) * f if crossings.size >= 3 else 3.0
        f = f / max(slower, 1.5)
        stop = run_length(f)
        print(f"{temp_c:+.0f} C, tap {code}: {crossings.size} crossings, running again for {stop * 1e3:.1f} ms",
              flush=True)


def sweep(setup, pool, temps, code, expected=None):
    expected = expected or {}
    jobs = {temp: pool.submit(simulate, setup, temp, code, expected.get(temp)) for temp in temps}
    return {temp: job.result() for temp, job in jobs.items()}


def main():
    setup = bench.corner("arrhenius")
    with concurrent.futures.ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        # measure the start code at 0 and 100 C
        code = START_CODE
        trims = []
        f = sweep(setup, pool, TRIM_TEMPS, code)
        e0 = arrhenius.two_point_e0(f[0.0], f[100.0])
        print(f"tap {code}: two-point E0 {e0:.4f} eV", flush=True)
        trims.append((code, e0))
        untrimmed = e0

        # correct in proportion, then by secant while the code still moves
        next_code = arrhenius.trim_code(code, e0, TARGET_EV)
        for _ in range(2):
            if next_code == code:
                break
            f = sweep(setup, pool, TRIM_TEMPS, next_code, other_code_hz(f, code, next_code))
            code = next_code
            e0 = arrhenius.two_point_e0(f[0.0], f[100.0])
            print(f"tap {code}: two-point E0 {e0:.4f} eV", flush=True)
            trims.append((code, e0))
            next_code = arrhenius.secant_code(*trims[-2], *trims[-1], TARGET_EV)

        # fit over the whole range at the trimmed code
        rest = [t for t in FIT_TEMPS if t not in TRIM_TEMPS]
        f.update(sweep(setup, pool, rest, code, line_hz(f[0.0], f[100.0], rest)))
    freqs = [f[t] for t in FIT_TEMPS]
    e0_fit, _, deviation = arrhenius.arrhenius_fit(FIT_TEMPS, freqs)

    for temp, value in zip(FIT_TEMPS, freqs):
        name = f"m{-temp:.0f}" if temp < 0 else f"{temp:.0f}"
        print(f"f_hz_{name} = {value:.6g}")
    print(f"trim_code = {code}")
    print(f"e0_start_ev = {untrimmed:.5f}")
    print(f"e0_fit_ev = {e0_fit:.5f}")
    print(f"e0_error_ev = {abs(e0_fit - TARGET_EV):.5f}")
    print(f"lnf_deviation = {deviation:.5f}")


if __name__ == "__main__":
    main()
