#!/usr/bin/env python3
"""Model of the analog chain against the whole macro"""

import concurrent.futures
import os
import pickle
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from faite import arrhenius, bench, decks, edges, netlist  # noqa: E402
from model import faite_model as fm  # noqa: E402

# DC chain: temperature sweep, the two fitted taps and a third that checks the fit
SWEEP_C = (-20.0, 100.0, 10.0)
# the chain's sweeps step down from hot in 2 C steps, which every point's operating point follows
SWEEP_STEP_C = 2.0
FIT_CODES = (41, 57)
CHECK_CODE = fm.DEFAULT_CODE
MODEL_FILE = "model.pickle"

# Ring alone: currents spread about the chain's IOUT at the default tap
RING_TEMPS = (-20.0, 10.0, 40.0, 70.0, 100.0)
RING_RATIOS = (0.15, 0.35, 0.8, 1.8, 4.0)
RING_GUESS_HZ_PER_A = 170e9
RING_PERIODS = 16
RING_MEASURED_PERIODS = 4
STEPS_PER_PERIOD = 300

# Mismatch of the chain, and the model's own draws from its spreads
MISMATCH_SEEDS = tuple(range(101, 109))
MISMATCH_TEMPS = (0.0, 100.0)
MODEL_SAMPLES = 100
MODEL_SEED = 1

# IOUT noise, counted over the 500 ms window from about once a day up
NOISE_TEMPS = (-20.0, 100.0)
NOISE_BAND_HZ = (1e-5, 1e4)
WINDOW_S = 0.5

# Whole macro: every check temperature at typical, the corner's own temperature elsewhere
# IOUT settles within a ring period at every corner (startup bench), so two periods are allowed for it.
TYPICAL = "tt"
ENABLE_S = 100e-6
SETTLE_PERIODS = 2
PERIODS = 3

SUPPLIES = """* supply and bench references
vsup vdd 0 {vdd}
iin 0 iref dc {iref} ac 1
rin iref 0 1g
vvref vref_s 0 {vref}
rvref vref_s vref 10k
"""

LOADED_MACRO = """
* enabled, tap pins driven
vpd pd 0 0
{taps}

xdut vdd 0 iref vref pd tap0 tap1 tap2 tap3 tap4 tap5 fout faite_analog
rfout fout 0 1meg

""" + decks.RING_LOAD + """
* ammeters at the pair, the translinear inputs and IOUT
vi1 xdut.vga xdut.vga_pair 0
vid2 xdut.id2 xdut.id2_pair 0
vid1 xdut.ib_tl1 xdut.ib_tl1_tl 0
viref xdut.ib_tlr xdut.ib_tlr_tl 0
vmeas iload xdut.iout 0
"""

CHAIN_DECK = """* FAITE chain operating points over temperature, ring replaced by its input diode
.include {header}
.include {netlist}
.include {top}

""" + SUPPLIES + LOADED_MACRO + """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweeps}
.endc
.end
"""

CHAIN_SWEEP = """{alters}
dc temp {start} {stop} {step}
let dv = v(xdut.vga) - v(xdut.vtap)
wrdata chain_c{code}.txt i(vi1) i(vid2) i(vid1) i(viref) i(vmeas) dv
"""

LEAKAGE_DECK = """* FAITE pair leakage with MB off
.include {header}
.include {netlist}

* supply, I1 into MA's diode, MB's gate on vss
vsup vdd 0 {vdd}
ii1 0 vga {iref}
vtap vtap 0 0

xdut 0 vga vtap id2 faite_pair

* the translinear input diode as the load, ID2 read through vid2
vid2 id2l id2 0
xload id2l id2l vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp {start} {stop} {step}
wrdata leakage.txt i(vid2)
.endc
.end
"""

RING_DECK = """* FAITE ring alone at {temp} C
.include {header}
.include {netlist}

.param inom=1n

* supply, reference and power-down
vsup vdd 0 {vdd}
vvref vref_s 0 {vref}
rvref vref_s vref 10k
vpd pd_s 0 pulse({vdd} 0 20u 1n 1n 1 2)
rpd pd_s pd 1k
vpdb pdb_s 0 pulse(0 {vdd} 20u 1n 1n 1 2)
rpdb pdb_s pdb 1k

* IOUT sink with its 1 GOhm
* The source takes off the resistor's current, so that exactly inom leaves iout at every voltage.
bout iout 0 i = {{inom}} - v(iout)/1e9
rout iout 0 1e9

* core rail at its level, and ib_ring
vcore vcore 0 {{7/3*{vref}}}
iib vcore ib_ring dc 50n
rib vcore ib_ring 1e9

xring vdd vcore 0 pd pdb vref iout ib_ring fout faite_ring

* clock buffer input and wire
xload fout 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1
cwire fout 0 20f

* Gear integration, as an option card so that every reset keeps it
.option method=gear
* KLU takes about 29% less CPU time than Sparse 1.3 on the whole macro, with ring periods within 4e-5
* (an arrhenius run at tt, 0 C). It breaks .noise, which this deck does not run.
.option klu

* Charge tolerance below the charge of a Schmitt node
* At the default 10 fC a coarse step can jump the Schmitt's few-fF output into its middle state and back.
.option chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout)
{runs}
.endc
.end
"""

RING_RUN = """alterparam inom = {current:.6e}
reset
option temp={temp}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata ring_{index}.txt v(fout)
destroy all
"""

MACRO_DECK = """* FAITE whole macro at {temp} C, tap {code}
.include {header}
.include {netlist}
.include {root}/analog/faite_analog.spice

""" + SUPPLIES + """
* enable and tap pins
vpd pd_s 0 pulse({vdd} 0 {enable} 1n 1n 1 2)
rpd pd_s pd 1k
{taps}

xdut vdd 0 iref vref pd tap0 tap1 tap2 tap3 tap4 tap5 fout faite_analog

* Gear integration, because trapezoidal steps ring on the Schmitt trigger's nodes at a coarse step
.option method=gear
* KLU takes about 29% less CPU time than Sparse 1.3 on the whole macro, with ring periods within 4e-5
* (an arrhenius run at tt, 0 C). It breaks .noise, which this deck does not run.
.option klu

* Charge tolerance below the charge of a Schmitt node
.option chgtol=1e-16

* clock-buffer input and wire on fout
xloadn fout_b fout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadp fout_b fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cwire fout 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp={temp}
save v(fout)
tran {step:.4e} {stop:.4e} 0 {maxstep:.4e}
wrdata fout.txt v(fout)
.endc
.end
"""

NOISE_DECK = """* FAITE IOUT noise at {temp} C, tap {code}, ring replaced by its input diode
.include {header}
.include {netlist}
.include {top}

""" + SUPPLIES + LOADED_MACRO + """
* IOUT read as a voltage of 1 V per A
hmeas nout 0 vmeas 1

* KLU breaks .noise
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp={temp}
""" + decks.vcore_check("xdut.vcore", "{vref}") + """print i(vmeas) > noise_op.txt
noise v(nout) iin dec 10 {low:g} {high:g} 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise_total.txt
.endc
.end
"""


def label(temp_c):
    return f"m{-temp_c:.0f}" if temp_c < 0 else f"{temp_c:.0f}"


def tap_lines(code, vdd):
    return "\n".join(f"vtap{bit} tap{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6))


def columns(path, first, wanted):
    """The named columns of a wrdata table, each found once by the start of its name."""
    names, data = edges.read_table(path, first)
    found = []
    for want in wanted:
        match = [index for index, name in enumerate(names) if name.lower().startswith(want)]
        if len(match) != 1:
            raise edges.MeasurementError(f"{path} has {len(match)} columns named {want}, not one")
        found.append(data[:, match[0]])
    return data[:, 0], found


def scalars(path):
    """The name = value lines of a print redirected to a file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise edges.MeasurementError(f"can't read {path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise edges.MeasurementError(f"{path} has a garbled value {match[2]!r} for {match[1]}") from None
    if not values:
        raise edges.MeasurementError(f"{path} holds no values")
    return values


def resistor_share(totals):
    """Share of the integrated output noise power that the chain's resistors make, which must not be nil."""
    total = totals.get("onoise_total")
    if not total or total <= 0:
        raise edges.MeasurementError("the noise totals hold no positive onoise_total")
    parts = [value for name, value in totals.items() if re.fullmatch(r"onoise_total_r\..*\.r(body|head)", name)]
    share = sum(value ** 2 for value in parts) / total ** 2
    if not parts or not share > 0:
        raise edges.MeasurementError("the poly resistors make no noise in .noise")
    return share


def mismatch_header(text, seed):
    """The corner's header with mismatch switched on and a seed of its own."""
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    text, seeded = re.subn(r"^\.option seed=\S*", f".option seed={seed}", text, flags=re.MULTILINE)
    if switched != 1 or seeded != 1:
        raise bench.SimulationError("the corner's header has no single MC_MM_SWITCH and seed line to set")
    return text


class Runs:
    """The bench's simulations, each in a folder of its own."""

    def __init__(self, setup):
        self.setup = setup
        self.folder = setup["folder"]
        self.common = {"header": setup["header"], "netlist": setup["netlist"], "vdd": setup["vdd"],
                       "iref": setup["iref"], "vref": setup["vref"]}

        # Copy the top level without the ring, with ammeter nets at the pair and the translinear inputs
        text = netlist.without_instance((ROOT / "analog/faite_analog.spice").read_text(), "faite_analog", "xring")
        for instance, net, new_net in (("xpair", "vga", "vga_pair"), ("xpair", "id2", "id2_pair"),
                                       ("xtl", "ib_tl1", "ib_tl1_tl"), ("xtl", "ib_tlr", "ib_tlr_tl")):
            text = netlist.move_instance_terminal(text, "faite_analog", instance, net, new_net)
        self.top = self.folder / "faite_analog_no_ring.spice"
        self.top.write_text(text)

    def chain(self, name, codes, sweep, header=None):
        """DC temperature sweeps of the whole macro at each code, with its ammeters."""
        folder = self.folder / name
        sweeps = []
        # Sweep from hot to cold, because Newton does not find the enabled state at ss, -20 C from scratch.
        # The sweep runs without signoff's .spiceinit, because under its HSPICE compatibility
        # (ngbehavior=hsa) every point of a temperature sweep starts again from scratch and fails there.
        for code in codes:
            alters = "\n".join(f"alter vtap{bit} dc = {self.setup['vdd'] if code >> bit & 1 else 0}"
                               for bit in range(6))
            sweeps.append(CHAIN_SWEEP.format(alters=alters, start=sweep[1], stop=sweep[0], step=-SWEEP_STEP_C,
                                             code=code))
        if header is not None:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "header.spice").write_text(header)
        deck = CHAIN_DECK.format(**{**self.common, "header": folder / "header.spice" if header else
                                    self.setup["header"]}, top=self.top, taps=tap_lines(codes[0], self.setup["vdd"]),
                                 sweeps="".join(sweeps))
        bench.run_deck(folder, "chain", deck, [f"chain_c{code}.txt" for code in codes], spiceinit=False)
        tables = {}
        for code in codes:
            temps, values = columns(folder / f"chain_c{code}.txt", "temp-sweep",
                                    ["i(vi1)", "i(vid2)", "i(vid1)", "i(viref)", "i(vmeas)", "dv"])
            # Keep the sweep's points at the asked temperatures, coldest first
            wanted = np.arange(sweep[0], sweep[1] + sweep[2] / 2, sweep[2])
            kept = [int(np.argmin(np.abs(temps - temp))) for temp in wanted]
            if any(abs(temps[index] - temp) > 1e-3 for index, temp in zip(kept, wanted)):
                raise edges.MeasurementError(f"the chain sweep at code {code} missed one of {wanted}")
            tables[code] = dict(zip(("i1", "id2", "id1", "iref", "iout", "dv"), (value[kept] for value in values)),
                                temps=temps[kept])
        return tables

    def leakage(self):
        folder = self.folder / "leakage"
        deck = LEAKAGE_DECK.format(**self.common, start=SWEEP_C[0], stop=SWEEP_C[1], step=SWEEP_C[2])
        bench.run_deck(folder, "leakage", deck, ["leakage.txt"])
        temps, (current,) = columns(folder / "leakage.txt", "temp-sweep", ["i(vid2)"])
        return temps, current

    def ring(self, temp_c, centre):
        """Ring frequencies at each ratio of the centre current."""
        folder = self.folder / f"ring_{label(temp_c)}"
        runs = []
        for index, ratio in enumerate(RING_RATIOS):
            current = centre * ratio
            period = 1.0 / (RING_GUESS_HZ_PER_A * current)
            runs.append(RING_RUN.format(current=current, temp=temp_c, step=period / STEPS_PER_PERIOD,
                                        stop=20e-6 + RING_PERIODS * period, index=index))
        deck = RING_DECK.format(**self.common, temp=temp_c, runs="".join(runs))
        bench.run_deck(folder, "ring", deck, [f"ring_{index}.txt" for index in range(len(RING_RATIOS))],
                       operating_point=False)
        frequencies = []
        for index in range(len(RING_RATIOS)):
            wave = edges.read_wave(folder / f"ring_{index}.txt")
            frequencies.append(arrhenius.frequency(wave["time"], edges.wave_column(wave, "fout"),
                                                   self.setup["vdd"] / 2, periods=RING_MEASURED_PERIODS))
        return frequencies

    def noise(self, temp_c, code):
        folder = self.folder / f"noise_{label(temp_c)}"
        deck = NOISE_DECK.format(**self.common, top=self.top, taps=tap_lines(code, self.setup["vdd"]),
                                 temp=temp_c, code=code, low=NOISE_BAND_HZ[0], high=NOISE_BAND_HZ[1])
        deck = deck.replace(".control", bench.warm_start(folder, "noise", deck, temp_c) + ".control", 1)
        bench.run_deck(folder, "noise", deck, ["noise_op.txt", "noise_spectrum.txt", "noise_total.txt"],
                       operating_point=False)
        iout = scalars(folder / "noise_op.txt").get("i(vmeas)")
        if iout is None or not iout > 0:
            raise edges.MeasurementError(f"no positive IOUT in {folder}/noise_op.txt")
        freq, (density,) = columns(folder / "noise_spectrum.txt", "frequency", ["onoise_spectrum"])
        return iout, freq, density, scalars(folder / "noise_total.txt")

    def macro(self, temp_c, code, expected_hz):
        """Ring frequency of the whole macro after IOUT settles, run longer once if it has not."""
        folder = self.folder / f"macro_{label(temp_c)}"
        periods = SETTLE_PERIODS + 2 * PERIODS + 1
        for attempt in range(2):
            deck = MACRO_DECK.format(**self.common, root=ROOT, temp=temp_c, code=code, enable=ENABLE_S,
                                     taps=tap_lines(code, self.setup["vdd"]),
                                     step=1 / expected_hz / 1200, stop=ENABLE_S + periods / expected_hz,
                                     maxstep=1 / expected_hz / STEPS_PER_PERIOD)
            bench.run_deck(folder, "macro", deck, ["fout.txt"], operating_point=False)
            wave = edges.read_wave(folder / "fout.txt")
            try:
                return arrhenius.frequency(wave["time"], edges.wave_column(wave, "fout"), self.setup["vdd"] / 2,
                                           periods=PERIODS)
            except arrhenius.NotSettled as error:
                if attempt:
                    raise
                periods *= 2
                print(f"model: whole macro at {temp_c:+.0f} C: {error}; running {periods} periods", flush=True)


def fit_chain(tables, leakage, vref):
    """The pair and the translinear loop from the two fitted taps' sweeps."""
    temps = tables[FIT_CODES[0]]["temps"]
    if any(tables[code]["temps"].shape != temps.shape or np.any(tables[code]["temps"] != temps)
           for code in FIT_CODES):
        raise fm.ModelError("the taps' sweeps do not share their temperatures")
    stack = {key: np.column_stack([tables[code][key] for code in FIT_CODES])
             for key in ("i1", "id2", "id1", "iref", "iout")}
    dv = [fm.tap_volts(code, vref) for code in FIT_CODES]
    pair = fm.fit_pair(temps, dv, stack["i1"], stack["id2"], leakage)
    translinear = fm.fit_translinear(temps, stack["id2"], stack["iout"], stack["id1"], stack["iref"])
    return pair, translinear


def fit_model(runs, pool, vref):
    """Fit the pair and the translinear loop to the DC chain, then the ring to its own runs."""
    print(f"model: DC chain at taps {FIT_CODES} and {CHECK_CODE}, {SWEEP_C[0]:+.0f} to {SWEEP_C[1]:+.0f} C, "
          f"and the pair's leakage", flush=True)
    chain_job = pool.submit(runs.chain, "chain", (*FIT_CODES, CHECK_CODE), SWEEP_C)
    leakage_job = pool.submit(runs.leakage)
    tables = chain_job.result()
    leak_temps, leakage = leakage_job.result()
    if leak_temps.shape != tables[CHECK_CODE]["temps"].shape or np.any(leak_temps != tables[CHECK_CODE]["temps"]):
        raise fm.ModelError("the leakage sweep and the chain sweep differ in temperature")
    pair, translinear = fit_chain(tables, leakage, vref)
    chain = fm.Model(vref, pair, translinear, ring=None)

    # Queue the chain's mismatch seeds behind the ring, which the trim waits for
    centres = [chain.iout(temp, fm.DEFAULT_CODE) for temp in RING_TEMPS]
    print(f"model: ring alone at {len(RING_TEMPS)} temperatures and {len(RING_RATIOS)} currents each; "
          f"{len(MISMATCH_SEEDS)} mismatch seeds of the chain", flush=True)
    ring_jobs = [pool.submit(runs.ring, temp, centre) for temp, centre in zip(RING_TEMPS, centres)]
    header = Path(runs.setup["header"]).read_text()
    mismatch_jobs = [pool.submit(runs.chain, f"mismatch_{seed}", FIT_CODES,
                                 (MISMATCH_TEMPS[0], MISMATCH_TEMPS[1], MISMATCH_TEMPS[1] - MISMATCH_TEMPS[0]),
                                 mismatch_header(header, seed)) for seed in MISMATCH_SEEDS]
    ring = fm.fit_ring(RING_TEMPS, centres, RING_RATIOS, [job.result() for job in ring_jobs])
    return fm.Model(vref, pair, translinear, ring), tables, mismatch_jobs


def print_parameters(model, tables):
    pair, translinear = model.pair, model.translinear
    print("model: parameters fitted to DC runs of the schematic chain with the extracted pair and translinear loop")
    print(f"pair_k = {pair.at(27.0)[1]:.5g}")
    for temp in (-20.0, 27.0, 100.0):
        print(f"pair_n_{label(temp)} = {pair.at(temp)[0]:.5g}")
    print(f"translinear_gain_27 = {translinear.gain_at(27.0, model.id2(27.0, fm.DEFAULT_CODE)):.5g}")
    print("model: leakage of the extracted pair alone with MB off")
    for temp in (-20.0, 100.0):
        print(f"leakage_pa_{label(temp)} = {pair.at(temp)[3] * 1e12:.4g}")
    print("model: ring constant of the extracted ring alone at the default tap's IOUT")
    for temp in (-20.0, 100.0):
        print(f"ring_constant_hz_per_na_{label(temp)} = "
              f"{model.ring.constant(temp, model.iout(temp, fm.DEFAULT_CODE)) * 1e-9:.5g}")

    # Check the two-tap fit at the third tap
    check = tables[CHECK_CODE]
    errors = [abs(model.iout(temp, CHECK_CODE) / iout - 1) * 100 for temp, iout in zip(check["temps"], check["iout"])]
    print(f"model: IOUT of the model against the DC chain at tap {CHECK_CODE}, at {len(errors)} temperatures")
    print(f"iout_check_error_pct = {max(errors):.4g}")


def print_untrimmed(model, mismatch_jobs, vref):
    # The spreads are the sample deviations of the shifts of n, dV offset, current factor and gain that the
    # chain's mismatch seeds gave against its nominal fit.
    shifts = []
    for seed, job in zip(MISMATCH_SEEDS, mismatch_jobs):
        sample = job.result()
        temps = sample[FIT_CODES[0]]["temps"]
        if temps.shape != (2,) or np.any(np.abs(temps - MISMATCH_TEMPS) > 1e-9):
            raise fm.ModelError(f"mismatch seed {seed} ran at {temps}, not {MISMATCH_TEMPS}")
        leakage = np.array([model.pair.at(temp)[3] for temp in temps])
        shifts.append(fm.sample_shifts(model.pair, model.translinear, *fit_chain(sample, leakage, vref)))
    spreads = fm.spreads(shifts)
    print(f"model: mismatch spreads from {len(MISMATCH_SEEDS)} seeds of the chain's DC runs")
    print(f"mismatch_n_sigma_pct = {spreads[0] * 100:.4g}")
    print(f"mismatch_offset_sigma_mv = {spreads[1] * 1e3:.4g}")
    print(f"mismatch_k_sigma_pct = {spreads[2] * 100:.4g}")
    print(f"mismatch_gain_sigma_pct = {spreads[3] * 100:.4g}")

    errors = fm.untrimmed_e0_errors(model, spreads, MODEL_SAMPLES, MODEL_SEED)
    print(f"model: untrimmed E0 at tap {fm.DEFAULT_CODE} on the model, nominal and over {MODEL_SAMPLES} draws of "
          f"mismatch from those spreads (seed {MODEL_SEED})")
    print(f"e0_untrimmed_ev = {fm.fitted_e0(model, fm.DEFAULT_CODE):.5f}")
    print(f"e0_untrimmed_error_ev = {np.max(errors):.5f}")


def print_noise(model, noise_jobs):
    print(f"model: count noise is an estimate from .noise of IOUT (schematic chain, extracted pair and translinear "
          f"loop, the ring replaced by its input diode) from {NOISE_BAND_HZ[0]:g} to {NOISE_BAND_HZ[1]:g} Hz, "
          f"carried through the model's df/dIOUT into the count of a {WINDOW_S * 1e3:.0f} ms window")
    for temp, job in noise_jobs.items():
        iout, freq, density, totals = job.result()
        share = resistor_share(totals)
        rms = fm.count_noise_rms(freq, density, fm.sensitivity(model, temp, iout), WINDOW_S, *NOISE_BAND_HZ)
        print(f"count_noise_rms_{label(temp)} = {rms:.4g}")
        print(f"count_window_{label(temp)} = {model.frequency_at(temp, iout) * WINDOW_S:.5g}")
        print(f"noise_resistor_share_{label(temp)} = {share:.4g}")


def print_comparison(model, code, e0_two_point, expected, macro_jobs):
    temps = tuple(expected)
    print(f"model: f_model from the model, f_transistor from the whole macro (schematic cells with the extracted "
          f"pair, translinear loop and ring) at tap {code}")
    transistor = {temp: job.result() for temp, job in macro_jobs.items()}
    for temp in temps:
        print(f"f_model_hz_{label(temp)} = {expected[temp]:.6g}")
        print(f"f_transistor_hz_{label(temp)} = {transistor[temp]:.6g}")
    worst, where = fm.frequency_error_pct([expected[temp] for temp in temps], [transistor[temp] for temp in temps])
    print(f"model: the largest difference lies at {temps[where]:+.0f} C; the E0 figures are the model's two-point "
          f"trim and, at three temperatures or more, fits of the model and of the whole macro")
    print(f"trim_code = {code}")
    print(f"e0_two_point_model_ev = {e0_two_point:.5f}")
    if len(temps) > 2:
        print(f"e0_fit_model_ev = {fm.fitted_e0(model, code, temps):.5f}")
        fit, _, _ = arrhenius.arrhenius_fit(temps, [transistor[temp] for temp in temps])
        print(f"e0_fit_transistor_ev = {fit:.5f}")
    print(f"frequency_error_pct = {worst:.4g}")


def report(runs, pool, check_temps):
    vref = runs.setup["vref"]
    model, tables, mismatch_jobs = fit_model(runs, pool, vref)

    # Leave the fitted model in the run folder for the long records (model/records.py)
    with open(Path(runs.setup["folder"]) / MODEL_FILE, "wb") as stream:
        pickle.dump(model, stream)

    # Trim on the model, then simulate the noise and the whole macro at the trimmed tap
    code, e0_two_point = fm.trim(model)
    print(f"model: the two-point trim on the model gives tap {code}; noise at that tap, and the whole macro at "
          f"{', '.join(f'{temp:+.0f}' for temp in check_temps)} C", flush=True)
    noise_jobs = {temp: pool.submit(runs.noise, temp, code) for temp in NOISE_TEMPS}
    expected = {temp: model.frequency(temp, code) for temp in check_temps}
    macro_jobs = {temp: pool.submit(runs.macro, temp, code, expected[temp]) for temp in check_temps}

    print_parameters(model, tables)
    print_untrimmed(model, mismatch_jobs, vref)
    print_noise(model, noise_jobs)
    print_comparison(model, code, e0_two_point, expected, macro_jobs)


def report_pair(runs, pool):
    """The pair's parameters alone, from the DC chain and the leakage run, for a short fault run."""
    vref = runs.setup["vref"]
    print(f"model: DC chain at taps {FIT_CODES}, {SWEEP_C[0]:+.0f} to {SWEEP_C[1]:+.0f} C, and the pair's leakage",
          flush=True)
    chain_job = pool.submit(runs.chain, "chain", FIT_CODES, SWEEP_C)
    leakage_job = pool.submit(runs.leakage)
    tables = chain_job.result()
    _, leakage = leakage_job.result()
    pair, translinear = fit_chain(tables, leakage, vref)
    print("model: parameters fitted to DC runs of the schematic chain with the extracted pair and translinear loop")
    print(f"pair_k = {pair.at(27.0)[1]:.5g}")
    for temp in (-20.0, 27.0, 100.0):
        print(f"pair_n_{label(temp)} = {pair.at(temp)[0]:.5g}")


def main():
    setup = bench.corner("model")
    parts = sys.argv[1:]
    if parts not in ([], ["pair"]):
        sys.exit(f"model: unknown arguments {' '.join(parts)}; give none, or pair")
    try:
        typical = os.environ["SIGNOFF_CORNER"] == TYPICAL
        check_temps = fm.FIT_TEMPS if typical else (float(os.environ["SIGNOFF_TEMP"]),)
    except (KeyError, ValueError) as error:
        sys.exit(f"model: the corner's name or temperature is missing or garbled: {error}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        try:
            if parts:
                report_pair(Runs(setup), pool)
            else:
                report(Runs(setup), pool, check_temps)
        except (fm.ModelError, edges.MeasurementError, netlist.NetlistError, bench.SimulationError,
                arrhenius.NotSettled) as error:
            pool.shutdown(cancel_futures=True)
            sys.exit(f"model: {error}")
    times = os.times()
    cpu = times.user + times.system + times.children_user + times.children_system
    print("model: CPU time of this bench and of every simulation it ran")
    print(f"cpu_minutes = {cpu / 60:.3f}")


if __name__ == "__main__":
    main()
