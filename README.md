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

The table below is filled from the sign-off run named under it.

## Running

You need the tool `signoff`, the project's sign-off, which the machine image provides. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in [signoff/pending](signoff/pending). The project also uses ngspice 45 with its d_cosim code model, Icarus Verilog, Python 3 with numpy, scipy and pytest from PyPI, and the SKY130 PDK under `$PDK_ROOT`.

Build the logic and run the whole circuit at typical:

    make system

Run the tests (pytest of the measurement code, then `signoff run signoff/faite.toml` whole):

    make test

`.ci/run` installs what the run needs, builds everything and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one SPICE subcircuit per cell, and faite_analog.spice, the top level that wires them |
| rtl/ | faite_logic.sv, its Icarus testbench and the build for d_cosim |
| benches/ | ngspice decks and the command benches (arrhenius, system) |
| faite/ | the measurement code: Arrhenius fit and trim, window edge counts |
| tests/ | pytest of the measurement code and of the window table |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
