# FAITE

FAITE is a hard macro for a SKY130 processor die at 1.8 V that integrates the die's Arrhenius-weighted thermal stress. Reliability analysis reads the accumulated count as lifetime consumed at a chosen activation energy, instead of assuming the worst-case temperature. The count is read once a day.

A regulated core rail, vcore, holds every nanoampere branch at 1.4 V (7/3 of vref), so that the count does not follow the supply. Two nfet_01v8 devices in weak inversion, MA and MB (sixteen units, K = 16), carry currents whose ratio is K·exp(-E0/kT). Their gate difference ΔV is a tap of a res_high_po ladder that carries vref/R0, so ΔV follows neither the supply nor the gate level, and E0 = qΔV/n. A translinear loop makes IOUT = iref·ID2/ID1, a five-stage current-starved ring turns IOUT into the frequency fout, and the logic counts fout over fixed windows of clk, raises each count to n = 1, 2 or 4 and accumulates it, for an effective activation energy of up to 0.8 eV.

```
 vdd, vref -> faite_rail -> vcore (1.4 V) -> every nanoampere branch below
 iref -> faite_bias -> I1 -> faite_pair: MA diode -> vga -> faite_servo (unity gain) -> gate line gl
 vref -> faite_ladder_ref: vref across R0 -> I_R sink at the ladder foot <- faite_ladder <- gl
                                               tap[5:0] -> faite_ladder -> vtap -> MB gates
 faite_pair: ID2 = K*I1*exp(-qdV/nkT) -> faite_translinear: IOUT = iref*ID2/ID1 -> faite_ring -> fout
 fout -> faite_logic -> count[15:0], acc[63:0]
 pd gates every branch
```

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | in | bench current, 500 nA into the pin |
| vref | in | bench reference, 0.6 V, draws no DC current |
| pd | in | power-down, high asserted |
| tap[5:0] | in | ladder tap, ΔV = (25 + tap) × 4 mV, the slope trim |
| clk | in | reference clock, 32.768 kHz |
| rst_n | in | asynchronous reset, low asserted |
| n_select[1:0] | in | 0: n = 1, 1: n = 2, 2 and 3: n = 4 |
| window_select[2:0] | in | window of 2^(7 + window_select) clk cycles |
| clear | in | clears acc and overflow, synchronous to clk |
| acc[63:0] | out | sum of count^n since clear, saturating |
| count[15:0] | out | count of the last whole window |
| window_done | out | one clk pulse when acc and count take a new value |
| overflow | out | sticky, set when acc saturates or a count exceeds 65535 |

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the operation, the trim and the window for each setting.

## Results

The figures below come from a run of `.ci/run` in a fresh clone of commit 5f079d7 with an empty HOME, started at 05:52 UTC on 2026-12-24 on 8 cores. It ended with SIGNOFF PASS on all four configurations and exit status 0, in 1,233 s of wall time and 156 CPU-minutes (153.0 user and 2.8 system). Every figure is on the core rail, with every configuration at gmin = 1e-15 S. The pair, the translinear loop and the ring were simulated extracted from their layouts with capacitance, and faite_rail, faite_bias, faite_ladder_ref, faite_ladder and faite_servo as schematics with estimated wire loads, so signoff's table calls every row that a whole-macro or core-rail run made "met on the schematic". translinear_law runs the extracted translinear loop alone, and the logic and flow rows no transistors. An earlier clean-clone run of ee604ff, whose circuits and benches are the same and whose configuration gave the supply rows later, printed the same figures in 2,003 s and 222 CPU-minutes (design notes, Tests).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| e0_trimmed, eV | at most 0.01 | 0.00136 (tap 48) | 0.00177 (tap 47) | 0.00163 (tap 48) |
| e0_trimmed_mismatch, eV, 5 samples at tt | at most 0.01 | 0.00036, 0.00116, 0.00229, 0.00209, 0.00054 (taps 43, 44, 50, 49, 51) | | |
| arrhenius_linearity | at most 0.05 | 0.00901 (samples 0.00635 to 0.00984) | 0.00624 | 0.01876 |
| power_active, uW, tap 0 | at most 15 | 10.04 | | |
| power_down, nA | at most 50 | 1.25 | | |
| startup, ms, tap 49 | at most 50 | 1.94 | 9.33 | 0.407 |
| servo_phase_margin, degrees | at least 55 | 70.5 | 70.3 | 73.6 |
| ladder_loop_phase_margin, degrees | at least 55 | 76.0 | 74.5 | 77.9 |
| model_frequency, % (model against the whole macro) | at most 3 | 0.41 | | |
| e0_untrimmed, eV, on the model (stretch) | at most 0.02 | 0.0102 | 0.0126 | 0.0115 |
| function, %, n = 2 | at most 1 | 0 (tap 51, 26 edges a window or more) | 0 (tap 37, 30 or more) | 0 (tap 63, window_select 3, 29 or more) |
| function_modes, % | at most 1 | 0 (5 windows over n = 1, 4 and 2, across a power-down and a clear) | | |
| logic_bench, failures | 0 | 0 | | |
| logic_bench_coverage, windows | at least 200 | 242 | | |
| logic_reset, unknown bits | 0 | 0 | | |
| flow_setup_slack, ns | at least 0 | 3986.1 | | |
| flow_hold_slack, ns | at least 0 | 0.191 | | |
| flow_route_violations | 0 | 0 | | |
| supply_sensitivity (the project's own) | at most 0.01 | 1.33e-4 (tap 48: 4.5e-7) | 1.41e-4 (tap 47: 8.1e-5) | 5.5e-5 (tap 48: 4.5e-5) |
| supply_ripple (the project's own) | at most 0.01 | 5.5e-4 (100 kHz) | 3.3e-4 (the worst frequencies) | 2.0e-3 (the worst frequencies, tap 0 at 282 kHz) |
| supply_ripple_edges (the project's own) | 0 | 0 | 0 | 0 |
| core_rail_phase_margin, degrees (the project's own) | at least 55 | 69.2 | 70.8 | 66.3 |
| core_rail_rejection, dB (the project's own) | at least 20 | 32.2 | 34.0 | 28.6 |
| core_rail_level, mV (the project's own) | at most 20 | 3.04 | 2.18 | 5.37 |
| core_rail_powerup, us (the project's own) | at most 1000 | 38.9 | 54.0 | 28.2 |
| ladder_ref_offset, mV (the project's own) | at most 1 | 0.142 | 0.135 | 0.218 |
| mb_saturation (the project's own) | at least 1 | 1.83 | 1.73 | 1.98 |
| translinear_input_phase_margin, degrees (the project's own) | at least 55 | 90.5 | 90.6 | 90.1 |
| translinear_law, % (the project's own, extracted) | at most 3 | 0.907 | 0.886 | 0.729 |
| enable_to_window, ms (the project's own) | at least 50 | 62.53 | | |
| fout_edge, ns (the project's own) | at most 5 | 0.74 | 0.36 | 0.33 |
| rail_loop_phase_margin, degrees (the project's own) | at least 55 | 71.3 | 66.2 | 85.7 |
| follower_loop_phase_margin, degrees (the project's own) | at least 55 | 82.8 | 71.4 | 86.6 |
| ring_single_edge (the project's own) | 0 | 0 | 0 | 0 |
| ring_single_edge_mismatch, 10 samples at tt (the project's own) | 0 | 0 in every sample | | |
| ring_supply_low_current, 3.5 nA (the project's own) | 0.99 to 1.01 | 0.99987 | 0.99913 | 1.00003 |
| ring_supply_high_current, 167 nA (the project's own) | 0.99 to 1.01 | 1.00054 | 0.99937 | 0.99991 |
| pair_k_tt, pair_k_ss_cold, pair_k_ff_hot (the project's own, the model's K) | within 4% of 22.35, 22.30 and 22.40 | 22.347 | 22.302 | 22.397 |

Each loop row gives the smallest margin of its cases. The servo's DC loop gain was 93.2, 92.8 and 89.4 dB at tap 49 and 75.0, 75.1 and 75.9 dB at tap 0 (tt, ss_cold, ff_hot), where the positive path through the pair had a gain G of 0.85, 0.84 and 0.76, so the drop between the two taps is the factor 1 - G that a cut at the inverting input would not show. The core rail's loop, broken at the pass device's drain, had a DC gain of 77.0 to 82.4 dB at tt, 76.4 to 77.8 dB at ss_cold and 75.6 to 81.1 dB at ff_hot over tap 63 and tap 0 with the ring held either way; the ring rail's 40.3 to 62.4 dB, the follower's 62.3 to 67.1 dB, the ID2 input mirror's 32.1 to 38.2 dB and the ladder loop's 64.3 to 67.1 dB. translinear_input_phase_margin is tap 63's: at tap 0 the mirror's loop record turns its phase through 180 degrees above unity gain, which no margin describes, and the case is open in signoff/pending (mirror_loop_tap0). The start-up figure is the last time at which IOUT, averaged over one ring period, lay more than 2% from its settled value, so it is never shorter than one ring period, and at ss_cold it is that period, 9.33 ms.

supply_sensitivity is |ln(f at 1.98 V / f at 1.62 V)| of the whole macro at the corner's temperature, timed at ring node n3, at the corner's 0.2 eV tap and at tap 0; in a `signoff sim` run of d35c20f, with every branch on vdd, it was 0.0989 at tap 49 and 0.0743 at tap 0 at tt. supply_ripple adds the front end's shift of IOUT, with the ring's input diode as its load and averaged over whole ripple periods once settled, to the ring alone under the same ripple at a fixed IOUT, at 10 kHz, 100 kHz, 1 MHz, 10 MHz, at the worst frequencies of the AC transfers from vdd to dV (vga - vtap) and to the ring's rail, and after a 100 mV step, each against the same run without it; in that run before the core rail the front end alone shifted ln f by 0.537 at 100 kHz. `make ripple` runs the whole macro under the same ripple, outside CI, into [doc/ripple_records.md](doc/ripple_records.md): the 0.2 eV tap up to 100 kHz and tap 0 up to 10 MHz and after the step, at tt. In its run of 06:33 UTC on 2026-12-24, on the circuits and benches of 5f079d7, the largest shift was 2.1e-4, at tap 0 under 100 kHz, and every case was met.

The model bench fits the model (model/faite_model.py) to DC sweeps of the chain with the ring replaced by its input diode, to the extracted pair alone with MB off for the leakage, and to the extracted ring alone with a bench current at iout, trims it at 0 and 100 C, and compares it with the whole macro at the trimmed tap, at seven temperatures at tt and at the corner's own temperature elsewhere. The untrimmed E0 draws the model's n, dV offset, current factor and translinear gain from the spreads of eight mismatch seeds of the chain. K lies above sixteen because MB's drain sits higher than MA's. The count-noise estimate is in the datasheet.

The logic bench (benches/logic.py) runs two Icarus testbenches. rtl/tb_faite_logic.sv drives the logic with seeded random rings, settings, clears and power-downs, plus directed saturation, window-edge and reset cases, and compares every clk cycle with a reference model of its own. rtl/tb_faite_reset.sv resets six copies of the logic, with known inputs and with fout and clear unknown, with clk running and stopped, from power-up and in mid-run. The flow (flow/run.py, described in flow/README.md) runs the stock OpenROAD flow on sky130hd with the slow and fast corners and a 5% derate, clk at 32.768 kHz and fout at 250 kHz, and the Gray bus bounded by one fout period.

Five planted faults were each caught in that run. In signoff/faite.toml, tests/faults/bias_clamp_gate.patch fails power_down, tests/faults/logic_gray_shift.patch fails logic_bench, and tests/faults/pair_mb_fifteen.patch (fifteen MB units in the pair's schematic and layout) fails the pair_k row of each corner, as three entries. In signoff/faite_pair.toml, tests/faults/pair_unit_width.patch is caught by LVS. The drawn cells' configurations gave zero DRC errors and an LVS match, with pair_e0, translinear_law_extracted and ring_constant_extracted met. The crossings of the ranges are in [doc/crossings.md](doc/crossings.md): in a run of `make crossings` that ended at 06:39 UTC on 2026-12-24, on the circuits and benches of 5f079d7, every row was met at all six crossings, among them supply_sensitivity at 2.4e-4 or less, supply_ripple at 0.0057 or less (ff, 1.62 V, 100 C, high passives), core_rail_phase_margin at 67.0 degrees or more, core_rail_rejection at 26.1 dB or more, ladder_ref_offset at 0.218 mV or less, mb_saturation at 1.70 or more and startup at 6.98 ms or less.

signoff/pending lists what stays open, with its reason: parts of the later plan not built yet, the ring's iout compliance at tap 0 and -20 C, the core rail's level over mismatch (core_rail_mismatch), the input mirror's loop record at tap 0 (mirror_loop_tap0), the datasheet's corrections, and one tool note. `make plots` draws the datasheet's curves from a whole sign-off run and the model's records. `.ci/run` prints its wall and CPU time. At 156 CPU-minutes, a 2-core machine would need roughly 80 minutes (an estimate from the CPU time, not run).

## Running

You need the tool `signoff`, the project's sign-off, which the machine image provides. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in [signoff/pending](signoff/pending). The project also uses ngspice 45 with its d_cosim code model, Icarus Verilog, Magic and Netgen (which signoff runs for DRC, extraction and LVS, with KLayout), Python 3 with numpy, scipy and pytest from PyPI, the OpenROAD flow scripts under `$FLOW_HOME` for the logic's flow, and the SKY130 PDK under `$PDK_ROOT`. Both commands below create the project's Python environment in build/venv when it is missing.

Build the logic and the layouts, and run the whole circuit at typical:

    make system

Run the tests (pytest of the measurement code, then `signoff run` whole on every configuration in signoff/):

    make test

`.ci/run` installs what the run needs, builds everything and runs `make test`. Five more targets are run by hand and recorded in the documentation: `make crossings` runs each block's shortest bench at the crossings of the ranges and writes [doc/crossings.md](doc/crossings.md), `make ripple` runs the whole macro under ripple on vdd and writes [doc/ripple_records.md](doc/ripple_records.md), `make snapshots` draws the layout PNGs in doc/, and `make records` fits the model at each corner and writes its long records (E0 at every tap, ln f at 1 C steps and a day's stress) into [doc/model_records.md](doc/model_records.md), and `make plots` draws the datasheet's curves (doc/curve_*.png), which need a whole sign-off run first.

| configuration | kind | what it holds |
|---|---|---|
| signoff/faite.toml | models | every locked row, the project's own rows and five planted faults, with the pair, translinear loop and ring simulated extracted |
| signoff/faite_pair.toml | analog | the drawn pair: DRC, LVS and E0 of the pair alone, and the planted layout fault |
| signoff/faite_translinear.toml | analog | the drawn translinear loop: DRC, LVS and its product law |
| signoff/faite_ring.toml | analog | the drawn ring: DRC, LVS and its frequency per nA |
| crossings/faite_crossings.toml | models | the crossings, outside CI |
| ripple/faite_ripple.toml | models | the whole macro under ripple, outside CI |

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit per cell, and faite_analog.spice, the top level that wires them |
| layout/ | one Magic Tcl script per drawn cell, the Makefile that runs them, and the snapshot script |
| rtl/ | faite_logic.sv, its Icarus testbench and reset test, and the build for d_cosim |
| benches/ | ngspice decks and the command benches (arrhenius, loops, servo loop, supply, system, modes, logic, model) and their post scripts |
| model/ | the model of the analog chain that the model bench fits and checks |
| flow/ | the OpenROAD flow of the logic: its configuration, constraints and the script that the flow bench runs |
| faite/ | the measurement code: Arrhenius fit and trim, edge counts, loop gain by double injection, loop breaks, supply and ripple shifts, rejection, offset and headroom, and the warm start of an operating point |
| tests/ | pytest of the measurement code and of the window table, their cases in tests/cases and the planted faults in tests/faults |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the crossings configuration |
| ripple/ | the configuration of the whole macro under ripple |
| doc/ | datasheet, design review, revised plan, design notes, crossings, ripple records, their report script and layout snapshots |
