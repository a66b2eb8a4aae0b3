# Revised plan: ring output, servo loop and loop evidence

This revision changes the ring's output path and the way three feedback loops are measured. The rest of the plan (pair, ladder, servo, translinear loop, logic and windows) stands as built.

## Ring output path

The ring's five current-starved stages run from a 1.2 V rail (twice vref), each loaded by a 420 fF cap_mim_m3_1. The present output path squares up ring node n5 with a 50 nA current-limited input stage, a Schmitt stage on vdd and an 8 fF capacitor that kicks the weak input node onward. That node is weakly driven, so the Schmitt's own edge can push it back across the threshold, and the stage fires twice at ss_cold and in 2 of 5 mismatch samples.

The new path takes its input straight from a ring node and has no weak node anywhere before the hysteresis:

| stage | supply | devices | purpose |
|---|---|---|---|
| Schmitt trigger | rail (1.2 V) | six-transistor Schmitt: two stacked nfets, two stacked pfets, one feedback nfet and one feedback pfet, all L = 2 um, with its supply limited to 25 nA at both ends | input on n5, hysteresis set by the ratio of the feedback devices to the stacked ones |
| inverter | rail | one long inverter, limited to 25 nA | the complement for the level shifter |
| level shifter | vdd | cross-coupled pfet pair, nfet pull-downs driven by the Schmitt output and its complement | moves the edge from the rail to vdd with no static current |
| output inverter | vdd | the present XOP and XON | sub-ns edges into a clock-buffer input and 20 fF |

On a 1.2 V rail the rising threshold cannot rise much above 0.7 V, so the thresholds sit near 0.60 to 0.68 V rising and 0.30 to 0.33 V falling over the corners, a hysteresis of about 0.3 V, which is still tens of times the spread that device mismatch can give. Node n5 carries 420 fF plus the next stage's gate, and the Schmitt's input gates add a few tens of fF, so the Schmitt's own edge moves n5 by about 10 mV. No kick capacitor is used. Unlimited, the Schmitt drew up to about 1 uA at ff_hot while n5 slewed, and at 3 nA those pulses moved the rail by 0.13 V and IOUT by 5%. Its supply is therefore limited to 25 nA by a pfet and an nfet that mirror the ring's bleed, and the feedback devices return to those limited nodes, so no path bypasses the limit. A limit that followed IOUT was tried first and failed: at 0.12 nA the Schmitt's output edge took about 0.1 ms, and the level shifter chattered on it. Longer stacks (L = 8 um) were tried and failed: the strong feedback device held the stack's middle node, and the Schmitt could not fall back within a period above 160 nA. The level shifter's pull-down nfets (W/L = 6.7) are eight times as strong as its pfets (W/L = 0.84), because at ss, -20 C and 1.98 V the nfets see only the 1.2 V rail against the full vdd on the pfets. fout rises on a rising edge of n5. In power-down n5 is held low, the rail is tied to vdd, and fout is low.

The current-limited input stage (XNB1, XPB0, XPB1, XPB2, XPHY, XIN and their clamps), the vdd Schmitt stage and XKICK are removed. ib_ring keeps feeding the regulator's tail floor and the rail's bleed.

Because every node before the hysteresis is either a 420 fF ring node or a regenerative Schmitt node, the output no longer needs a step of a thousandth of a ring period. Every bench that runs the ring takes a maximum step of a hundredth of the expected ring period.

## Evidence of a single edge

The ring bench adds a figure that pairs edges one to one. Between two rising crossings of ring node n3 at half the rail exactly one rising fout edge must fall, because fout rises about a fifth of a period after n3. The figure is the sum of |edges - 1| over every such interval after the first two crossings, so a double edge and a missing edge add rather than cancel, and no interval is cut by the end of the run. A project row holds it at 0 at every corner, at -20, 27 and 100 C, at the lowest IOUT (0.12 nA, the ring near 21 Hz, tap 63 at -20 C at ss_cold) and at the highest (about 1 uA, the ring near 180 kHz, tap 0 at 100 C at ff_hot), at a maximum step of a hundredth of a ring period. A second row holds it at 0 over 10 fixed-seed mismatch samples at tt.

The function rows count their reference edges from ring node n3, no longer from fout. Each rising crossing of n3 at half the rail is placed at the first fout rising edge that follows it within half a ring period, which is the instant that the logic's Gray counter counts. A crossing with no such fout edge keeps its own time plus the median delay, and a record in which no crossing finds a fout edge is an error. A fout edge that no crossing claims is counted by the logic and by nothing else, so a double edge on fout shows up as an accumulator error.

## Servo loop

The servo is a two-stage Miller op-amp in unity gain: its output drives the gate line gl, which feeds its own inverting input and the ladder. A second path closes through the servo output as well: gl, the ladder, vtap, MB, the shared 400 kOhm source raise, src and MA's diode back to vga, the non-inverting input. Its gain is G = n·Rs·gB/(1 + n·Rs·gB), with gB = IB/(n·kT/q), which is below 1 at every bias. At the 0.2 eV tap it is about 0.04. At tap 0 and 100 C, where MB carries about 0.7 uA, it approaches 0.9, so the net DC loop gain is A·(1 - G), 20 dB below the op-amp's gain A.

The positive path stays. The resistor raise was chosen because a diode raise rises at cold and left no headroom at ss_cold, and a low-impedance raise would need a further amplifier and a further loop. G stays below 1 by construction, and the loop is measured with it.

The loop is measured where every path passes: at the servo's output, between the output stage (its pfet units, its sink and the Miller capacitor's bottom plate) and the gate line (the servo's inverting input, the ladder and the wire load). Middlebrook's double injection gives the voltage ratio Tv and the current ratio Ti, and T = (Tv·Ti - 1)/(Tv + Ti + 2). The bench prints T at 1 mHz as dc_gain_db with its phase, which must read 0 degrees for negative feedback, the unity-gain frequency and the phase margin, at the 0.2 eV tap (code 49) and at tap 0, and the row takes the smaller margin. So that a cut in the wrong place shows, the same run also gives the op-amp's own DC gain A = -v(out)/(v(inn) - v(inp)) and the positive path's G = v(inp)/v(gl), and the bench prints 20·log10(T/(A·(1 - G))), which must be near 0 dB. A cut at the inverting input alone would leave out G and read 20 dB high at tap 0 and 100 C.

## Ring rail regulator and translinear follower

Two more feedback amplifiers sit inside cells:

| loop | cell | break point | driving side | driven side |
|---|---|---|---|---|
| ring rail regulator | faite_ring | pass device gate og | OTA output, its power-down clamp and the Miller capacitor XCC | gate of XPASS |
| sb follower | faite_translinear | follower gate ib_tl1 | ID1 input current, M2's drain, XCC and the power-down clamp | gate of XMF |

A command bench, loops, reads the cell netlists that signoff simulates (schematic, or extracted once drawn), copies them with the one node split and a zero-volt source and a current source at the split, and runs Middlebrook's two AC analyses on the whole analog macro at tap 63 and tap 0 (lowest and highest IOUT) at the corner. The ring's DC balance point is no fair load: the linearised ring is itself unstable there, and every stage draws its starving current, about five times the mean. The bench therefore holds ring node n1 static through a port that the copy exposes, once low, so that stage 1 sources IOUT/2 from the rail as a charging stage does, and once high, so that the rail carries only its bleed and divider. The two loads bracket the rail's load in operation. Each loop prints its DC gain, unity-gain frequency and phase margin, and project rows hold each margin at 55 degrees or more at every corner.

## CPU time

The longest runs were modes (22 CPU-minutes at tt) and system (10 CPU-minutes a corner), both at a step of a thousandth of a ring period. At a hundredth their step count falls about tenfold. A Schmitt deck went from 4,694 to 581 points at the coarser step, about eight times fewer, because short steps remain around every fast edge. The new ring rows add 3 temperatures, up to 8 currents and 10 samples of a ring-only deck of 12 ring periods, about a CPU-minute a sample. The loops bench is AC analysis of the whole macro, under a minute a corner.
