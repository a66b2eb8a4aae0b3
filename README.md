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

Every figure below comes from the sign-off run of 2026-12-23 that started at 00:59 UTC, `signoff run signoff/faite.toml` in a fresh clone of commit b2866ac through `.ci/run`, which ended SIGNOFF OPEN, on the schematics of all seven cells with estimated wire loads. No cell is drawn yet, so no figure is from an extracted layout, and the specification's rows that ask for extracted transistors are open in signoff/pending.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| e0_trimmed, eV | at most 0.01 | 0.00049 (tap 49) | 0.00032 (tap 48) | 0.00241 (tap 49) |
| e0_trimmed_mismatch, eV, 5 samples at tt | at most 0.01 | 0.00014, 0.00092, 0.00240; two samples stopped on a double fout edge (open) | | |
| arrhenius_linearity | at most 0.05 | 0.0114 | 0.0092 | 0.0150 |
| power_active, uW, tap 0 | at most 15 | 9.83 | | |
| power_down, nA | at most 50 | 1.53 | | |
| startup, ms, tap 49 | at most 50 | 0.078 | 0.295 | 0.048 |
| servo_phase_margin, degrees | at least 55 | 68.5 | 70.2 | 65.2 |
| ladder_loop_phase_margin, degrees | at least 55 | 73.9 | 74.9 | 73.6 |
| function, %, n = 2 | at most 1 | 0 (24 to 25 edges a window) | 0 (20) | 0 (69 to 71) |
| function_modes, % | at most 1 | 0 (5 windows over n = 1, 4 and 2, across a power-down and a clear) | | |
| enable_to_window, ms (the project's own) | at least 50 | 62.5 | | |
| translinear_law, % (the project's own) | at most 3 | 0.78 | 1.41 | 0.66 |

The ring at the trimmed 0.2 eV tap ran at 147 Hz at -20 C, 502 Hz at 20 C and 2.78 kHz at 100 C at tt (arrhenius, tt). The model row, the logic bench and reset rows, the flow rows and the stretch row are not built yet and are listed in signoff/pending. In the same run fout's 10-90% edge was 0.387 ns at tt, 0.532 ns at ss_cold and 0.316 ns at ff_hot (row fout_edge, at most 5 ns), and the ring's frequency at 1.98 V over that at 1.62 V was 0.999991 at 3.5 nA and 0.999953 at 167 nA.

That run took 1,745 s (29 minutes) of wall time and 132 CPU-minutes on 8 cores, so a 2-core machine should need about 70 minutes (132 CPU-minutes over two cores, not run). The benches that take longest are modes (about 22 CPU-minutes, tt only), system (about 10 CPU-minutes at each corner) and arrhenius (about 6 CPU-minutes for each corner and each of the five mismatch samples), which run side by side.

## Running

You need the tool `signoff`, the project's sign-off, which the machine image provides. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in [signoff/pending](signoff/pending). The project also uses ngspice 45 with its d_cosim code model, Icarus Verilog, Magic and Netgen (which signoff runs for DRC, extraction and LVS, with KLayout), Python 3 with numpy, scipy and pytest from PyPI, and the SKY130 PDK under `$PDK_ROOT`.

Build the logic and the layouts, and run the whole circuit at typical:

    make system

Run the tests (pytest of the measurement code, then `signoff run` whole on every configuration in signoff/):

    make test

`.ci/run` installs what the run needs, builds everything and runs `make test`. Two more targets are run by hand and recorded in the documentation: `make crossings` runs each block's shortest bench at the crossings of the ranges and writes [doc/crossings.md](doc/crossings.md), and `make snapshots` draws the layout PNGs in doc/.

| configuration | kind | what it holds |
|---|---|---|
| signoff/faite.toml | models | every locked row, the project's own rows and two planted faults, with the pair, translinear loop and ring simulated extracted |
| signoff/faite_pair.toml | analog | the drawn pair: DRC, LVS and E0 of the pair alone, and the planted layout fault |
| signoff/faite_translinear.toml | analog | the drawn translinear loop: DRC, LVS and its product law |
| signoff/faite_ring.toml | analog | the drawn ring: DRC, LVS and its frequency per nA |
| crossings/faite_crossings.toml | models | the crossings, outside CI |

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit per cell, and faite_analog.spice, the top level that wires them |
| layout/ | one Magic Tcl script per drawn cell, the Makefile that runs them, and the snapshot script |
| rtl/ | faite_logic.sv, its Icarus testbench and the build for d_cosim |
| benches/ | ngspice decks and the command benches (arrhenius, loops, system, modes) |
| faite/ | the measurement code: Arrhenius fit and trim, edge counts, loop gain by double injection, loop breaks |
| tests/ | pytest of the measurement code and of the window table, their cases in tests/cases and the planted faults in tests/faults |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the crossings configuration and its report script |
| doc/ | datasheet, design review, revised plan, design notes, crossings and layout snapshots |
