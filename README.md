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

The figures below come from a run of `.ci/run` in a fresh clone of commit dd89cbb with an empty HOME, started at 12:39 UTC on 2026-12-23 on 8 cores. It ended with SIGNOFF PASS on all four configurations and exit status 0, in 1,547 s of wall time and 153 CPU-minutes (152 user and 1.1 system). The pair, the translinear loop and the ring were simulated extracted from their layouts with capacitance, and faite_bias, faite_ladder_ref, faite_ladder and faite_servo as schematics with estimated wire loads. signoff's table calls every row that any schematic took part in "met on the schematic".

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| e0_trimmed, eV | at most 0.01 | 0.00120 (tap 49) | 0.00237 (tap 47) | 0.00348 (tap 49) |
| e0_trimmed_mismatch, eV, 5 samples at tt | at most 0.01 | 0.00138, 0.00182, 0.00139, 0.00195, 0.00305 (taps 52, 54, 41, 48, 54) | | |
| arrhenius_linearity | at most 0.05 | 0.01578 (samples 0.00823 to 0.02622) | 0.01158 | 0.01956 |
| power_active, uW, tap 0 | at most 15 | 10.0 | | |
| power_down, nA | at most 50 | 1.56 | | |
| startup, ms, tap 49 | at most 50 | 1.86 | 9.30 | 0.355 |
| servo_phase_margin, degrees | at least 55 | 70.2 | 70.0 | 73.0 |
| ladder_loop_phase_margin, degrees | at least 55 | 73.9 | 74.9 | 73.6 |
| model_frequency, % (model against the whole macro) | at most 3 | 0.37 | | |
| e0_untrimmed, eV, on the model (stretch) | at most 0.02 | 0.0111 | 0.0146 | 0.0135 |
| function, %, n = 2 | at most 1 | 0 (tap 51, 27 edges a window or more) | 0 (tap 37, 30 or more) | 0 (tap 63, window_select 3, 31 or more) |
| function_modes, % | at most 1 | 0 (5 windows over n = 1, 4 and 2, across a power-down and a clear) | | |
| logic_bench, failures | 0 | 0 | | |
| logic_bench_coverage, windows | at least 200 | 242 | | |
| logic_reset, unknown bits | 0 | 0 | | |
| flow_setup_slack, ns | at least 0 | 3986.1 | | |
| flow_hold_slack, ns | at least 0 | 0.191 | | |
| flow_route_violations | 0 | 0 | | |
| enable_to_window, ms (the project's own) | at least 50 | 62.53 | | |
| translinear_law, % (the project's own) | at most 3 | 0.686 | 0.635 | 0.675 |
| fout_edge, ns (the project's own) | at most 5 | 0.65 | 1.69 | 0.35 |
| ring_single_edge (the project's own) | 0 | 0 | 0 | 0 |
| ring_single_edge_mismatch, 10 samples at tt (the project's own) | 0 | 0 in every sample | | |
| rail_loop_phase_margin, degrees (the project's own) | at least 55 | 68.5 | 66.0 | 66.8 |
| follower_loop_phase_margin, degrees (the project's own) | at least 55 | 61.4 | 69.1 | 75.3 |
| ring_supply_low_current, 3.5 nA (the project's own) | 0.99 to 1.01 | 1.0004 | within 0.99894 to 1.0004 | 0.99894 |
| ring_supply_high_current, 167 nA (the project's own) | 0.99 to 1.01 | 1.0004 | within 0.99937 to 1.0004 | 0.99937 |
| pair_k_tt, pair_k_ss_cold, pair_k_ff_hot (the project's own, the model's K) | within 4% of 22.88, 21.83 and 23.91 | 22.877 | 21.828 | 23.913 |

Each loop row gives the smallest margin of its cases. The servo's DC loop gain was 93.2, 92.9 and 88.0 dB at the 0.2 eV tap and 77.4, 77.0 and 78.3 dB at tap 0 (tt, ss_cold, ff_hot), where the positive path through the pair had a gain G of 0.84, 0.83 and 0.75, so the drop between the two taps is the factor 1 - G that a cut at the inverting input would not show. The ladder loop's DC gain was 60.4 to 60.6 dB. The start-up figure is the last time at which IOUT, averaged over one ring period, lay more than 2% from its settled value, so it is never shorter than one ring period (9.2 ms at ss_cold). The ring_supply figures at ss_cold are given as the run's range, because its table gives the worst and the extremes of each row over the corners.

The model bench fits the model (model/faite_model.py) to DC sweeps of the chain with the ring replaced by its input diode, to the extracted pair alone with MB off for the leakage, and to the extracted ring alone with a bench current at iout, trims it at 0 and 100 C, and compares it with the whole macro at the trimmed tap, at seven temperatures at tt and at the corner's own temperature elsewhere (0.378% at ss_cold and 0.407% at ff_hot). Its trim agreed with the arrhenius bench's at tt and ff_hot (tap 49) and gave tap 48 at ss_cold, where arrhenius chose 47. It took 9.1, 3.3 and 3.8 CPU-minutes at tt, ss_cold and ff_hot. The untrimmed E0 draws the model's n, dV offset, current factor and translinear gain from the spreads of eight mismatch seeds of the chain. K lies above sixteen because MB's drain sits higher than MA's. The count-noise estimate is in the datasheet.

The logic bench (benches/logic.py) runs two Icarus testbenches. rtl/tb_faite_logic.sv drives the logic with seeded random rings, settings, clears and power-downs, plus directed saturation, window-edge and reset cases, and compares every clk cycle with a reference model of its own. rtl/tb_faite_reset.sv resets six copies of the logic, with known inputs and with fout and clear unknown, with clk running and stopped, from power-up and in mid-run. The flow (flow/run.py, described in flow/README.md) runs the stock OpenROAD flow on sky130hd with the slow and fast corners and a 5% derate, clk at 32.768 kHz and fout at 250 kHz, and the Gray bus bounded by one fout period.

Five planted faults were each caught in that run. In signoff/faite.toml, tests/faults/bias_clamp_gate.patch fails power_down, tests/faults/logic_gray_shift.patch fails logic_bench, and tests/faults/pair_mb_fifteen.patch (fifteen MB units in the pair's schematic and layout) fails the pair_k row of each corner, as three entries, with K of 21.49, 20.51 and 22.46 at tt, ss_cold and ff_hot. bias_clamp_gate raised the power-down current to 667 nA and logic_gray_shift gave 105,557 failures. In signoff/faite_pair.toml, tests/faults/pair_unit_width.patch is caught by LVS. The drawn cells' configurations gave zero DRC errors and an LVS match, with pair_e0, translinear_law_extracted and ring_constant_extracted met. The crossings of the ranges are in [doc/crossings.md](doc/crossings.md), where every row was met at all six crossings in a run of 07:03 UTC on 2026-12-23. The benches that it ran and the circuits have not changed since, but it was not run again on this commit.

signoff/pending holds no open item. `make plots` draws the datasheet's curves from a whole sign-off run and the model's records. `.ci/run` prints its wall and CPU time. At 153 CPU-minutes, a 2-core machine would need roughly 80 minutes (an estimate from the CPU time, not run).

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
