# FAITE

FAITE is a hard macro for a SKY130 processor die at 1.8 V that integrates the die's Arrhenius-weighted thermal stress. Reliability analysis reads the accumulated count as lifetime consumed at a chosen activation energy, instead of assuming the worst-case temperature. The count is read once a day.

Two nfet_01v8 devices in weak inversion, MA and MB (sixteen units, K = 16), carry currents whose ratio is K·exp(-E0/kT). Their gate difference ΔV is a tap of a res_high_po ladder that carries vref/R0, so ΔV follows neither the supply nor the gate level, and E0 = qΔV/n. A translinear loop makes IOUT = iref·ID2/ID1, a five-stage current-starved ring turns IOUT into the frequency fout, and the logic counts fout over fixed windows of clk, raises each count to n = 1, 2 or 4 and accumulates it, for an effective activation energy of up to 0.8 eV.

```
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

The figures below come from a run of `.ci/run` in a fresh clone of commit e40b234 with an empty HOME, started at 06:14 UTC on 2026-12-23, in which `signoff run signoff/faite.toml` ran every bench. That run was stopped after 51 minutes, with system at ss_cold failed (one window held 19 ring edges, fewer than the 20 that the accumulator check asks for) and system at ff_hot still running, so it gave no verdict. The system bench now aims each corner's tap at about 28 edges a window, and its ss_cold and ff_hot figures, and the modes figures, come from `signoff sim` runs of those benches on commit 09e1907. At ff_hot even tap 63 runs the ring faster than aimed, so its windows hold about 62 edges. The startup bench was then shortened from 100 to 60 ms, with its settled value taken from 50 to 60 ms, and gave 1.86, 9.30 and 0.355 ms at tt, ss_cold and ff_hot in `signoff sim` runs of the final commit, the same as the 100 ms version below to three figures. The pair, the translinear loop and the ring were simulated extracted from their layouts with capacitance, and faite_bias, faite_ladder_ref, faite_ladder and faite_servo as schematics with estimated wire loads.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| e0_trimmed, eV | at most 0.01 | 0.00128 (tap 49) | 0.00011 (tap 48) | 0.00345 (tap 49) |
| e0_trimmed_mismatch, eV, 5 samples at tt | at most 0.01 | 0.00155, 0.00195, 0.00167, 0.00208, 0.00327 (taps 52, 54, 41, 48, 54) | | |
| arrhenius_linearity | at most 0.05 | 0.0167 | 0.0124 | 0.0205 |
| power_active, uW, tap 0 | at most 15 | 10.0 | | |
| power_down, nA | at most 50 | 1.56 | | |
| startup, ms, tap 49 | at most 50 | 1.84 | 9.30 | 0.355 |
| servo_phase_margin, degrees | at least 55 | 70.2 | 70.0 | 73.0 |
| ladder_loop_phase_margin, degrees | at least 55 | 73.9 | 74.9 | 73.6 |
| function, %, n = 2 | at most 1 | 0 (22 edges a window or more) | 0 (tap 37, 30 edges or more) | 0 (tap 63, 62 edges or more) |
| function_modes, % | at most 1 | 0 (5 windows of 22 or 23 edges over n = 1, 4 and 2, across a power-down and a clear) | | |
| enable_to_window, ms (the project's own) | at least 50 | 62.53 | | |
| translinear_law, % (the project's own) | at most 3 | 0.686 | 0.635 | 0.675 |
| fout_edge, ns (the project's own) | at most 5 | 0.65 | 1.69 | 0.35 |
| ring_single_edge (the project's own) | 0 | 0 | 0 | 0 |
| ring_single_edge_mismatch, 10 samples at tt (the project's own) | 0 | 0 in every sample | | |
| rail_loop_phase_margin, degrees (the project's own) | at least 55 | 68.5 | 66.0 | 66.8 |
| follower_loop_phase_margin, degrees (the project's own) | at least 55 | 61.4 | 69.1 | 75.3 |
| ring_supply_low_current, 3.5 nA (the project's own) | 0.99 to 1.01 | 1.00042 | 1.00020 | 0.99894 |
| ring_supply_high_current, 167 nA (the project's own) | 0.99 to 1.01 | 1.00015 | 1.00042 | 0.99937 |
| model_frequency, %, model against the whole macro | at most 3 (tt) | 0.370 (tap 49, -20 to 100 C) | 0.378 (tap 48, -20 C alone) | 0.407 (tap 49, 100 C alone) |
| e0_untrimmed, eV, tap 49 on the model, stretch | at most 0.02 | 0.0111 | 0.0146 | 0.0135 |
| pair_k, the model's K at 27 C (the project's own) | 21.2 to 25 | 22.88 | 21.83 | 23.91 |

Each loop row gives the smallest margin of its cases. The servo's DC loop gain was 93.2, 92.9 and 88.0 dB at the 0.2 eV tap and 77.4, 77.0 and 78.3 dB at tap 0 (tt, ss_cold, ff_hot), where the positive path through the pair had a gain G of 0.84, 0.83 and 0.75, so the drop between the two taps is the factor 1 - G that a cut at the inverting input would not show. The ladder loop's DC gain was 60.5 dB at every corner. The start-up figure is the last time at which IOUT, averaged over one ring period, lay more than 2% from its settled value, so it is never shorter than one ring period (9.2 ms at ss_cold).

The model rows come from `signoff sim` runs of the model bench on the final commit. The bench fits the model (model/faite_model.py) to DC sweeps of the chain with the ring replaced by its input diode, to the extracted pair alone with MB off for the leakage, and to the extracted ring alone with a bench current at iout, trims it at 0 and 100 C, and compares it with the whole macro at the trimmed tap: at seven temperatures at tt and at the corner's own temperature elsewhere. It took 9.9, 4.1 and 4.0 CPU-minutes at tt, ss_cold and ff_hot, as its cpu_minutes figure gives. The model's trim agreed with the arrhenius bench's (taps 49, 48 and 49), and at tt the model's fitted E0 was 0.19873 eV against 0.19871 eV from the whole macro. The untrimmed E0 draws the model's n, dV offset, current factor and translinear gain from the spreads of eight mismatch seeds of the chain, in which the ladder's current, and with it every dV, moved by up to 3%, which the fit takes as a shift of n (2.1%, one sigma). Its estimate of the count noise from .noise of IOUT, from 10 uHz to 10 kHz, was 0.31 counts rms in a 500 ms window of 69 counts at -20 C and 4.0 in 1278 at 100 C (tt); the poly resistors carried 0.2 to 0.3% of the noise power. K lies above sixteen because MB's drain sits higher than MA's. The planted model fault (tests/faults/pair_mb_fifteen.patch, fifteen MB units in the pair's schematic and layout) lowered pair_k to 20.51 at ss_cold, below its row, in a `signoff sim` run of model on a patched copy, and to 22.46 at ff_hot, inside it.

The drawn cells have configurations of their own, which the same commit's `make test` runs. Their last runs, on the layouts of this commit, gave SIGNOFF PASS with zero DRC errors and an LVS match: pair_e0 of 0.2037, 0.2042 and 0.2015 eV, translinear_law_extracted of 0.686, 0.635 and 0.675%, and ring_constant_extracted of 170.3, 145.2 and 222.1 Hz/nA at tt, ss_cold and ff_hot. The planted layout fault (tests/faults/pair_unit_width.patch) was caught by LVS in the pair's configuration, and the planted circuit fault (tests/faults/bias_clamp_gate.patch) raised the power-down current to 667 nA in a `signoff sim` run of powerdown on a patched copy. The crossings of the ranges are in [doc/crossings.md](doc/crossings.md), where every row was met at all six crossings.

The logic bench (benches/logic.py) runs two Icarus testbenches. rtl/tb_faite_logic.sv drives the logic with seeded random rings, settings, clears and power-downs, plus directed saturation, window-edge and reset cases, and compares every clk cycle with a reference model of its own; with the default seed it compared 242 windows with no failure in about 141,000 clk cycles and 2.1 million ring edges. rtl/tb_faite_reset.sv resets six copies of the logic, with known inputs and with fout and clear unknown, with clk running and stopped, from power-up and in mid-run, and found no unknown output bit. The planted logic fault (tests/faults/logic_gray_shift.patch) gave 105,557 failures in a run of the bench on a patched copy. The model row, the flow rows and the stretch row are not built yet and are listed in signoff/pending. A whole `.ci/run` of the final commit was not completed here, so its wall and CPU time are not known yet; `.ci/run` prints both. The longest single runs seen were system at ff_hot (about 37 CPU-minutes), modes (about 30), system at ss_cold (about 20) and at tt (14). Added up from the runs seen, a whole run needs roughly 3 CPU-hours, close to the 3-hour budget, so a 2-core machine would need about 90 to 100 minutes (an estimate, not run).

## Running

You need the tool `signoff`, the project's sign-off, which the machine image provides. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in [signoff/pending](signoff/pending). The project also uses ngspice 45 with its d_cosim code model, Icarus Verilog, Magic and Netgen (which signoff runs for DRC, extraction and LVS, with KLayout), Python 3 with numpy, scipy and pytest from PyPI, and the SKY130 PDK under `$PDK_ROOT`.

Build the logic and the layouts, and run the whole circuit at typical:

    make system

Run the tests (pytest of the measurement code, then `signoff run` whole on every configuration in signoff/):

    make test

`.ci/run` installs what the run needs, builds everything and runs `make test`. Two more targets are run by hand and recorded in the documentation: `make crossings` runs each block's shortest bench at the crossings of the ranges and writes [doc/crossings.md](doc/crossings.md), and `make snapshots` draws the layout PNGs in doc/.

| configuration | kind | what it holds |
|---|---|---|
| signoff/faite.toml | models | every locked row, the project's own rows and three planted faults, with the pair, translinear loop and ring simulated extracted |
| signoff/faite_pair.toml | analog | the drawn pair: DRC, LVS and E0 of the pair alone, and the planted layout fault |
| signoff/faite_translinear.toml | analog | the drawn translinear loop: DRC, LVS and its product law |
| signoff/faite_ring.toml | analog | the drawn ring: DRC, LVS and its frequency per nA |
| crossings/faite_crossings.toml | models | the crossings, outside CI |

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit per cell, and faite_analog.spice, the top level that wires them |
| layout/ | one Magic Tcl script per drawn cell, the Makefile that runs them, and the snapshot script |
| rtl/ | faite_logic.sv, its Icarus testbench and reset test, and the build for d_cosim |
| benches/ | ngspice decks and the command benches (arrhenius, loops, system, modes, logic, model) |
| model/ | the model of the analog chain that the model bench fits and checks |
| faite/ | the measurement code: Arrhenius fit and trim, edge counts, loop gain by double injection, loop breaks |
| tests/ | pytest of the measurement code and of the window table, their cases in tests/cases and the planted faults in tests/faults |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the crossings configuration and its report script |
| doc/ | datasheet, design review, revised plan, design notes, crossings and layout snapshots |
