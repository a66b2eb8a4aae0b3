# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the runs named.

## Simulation settings

**ngspice's default gmin was a leakage of its own.** The default of 1e-12 S across every junction drew 18.7 pA through MB with its gate off at ss, -20 C, against 0.018 pA from the devices at 1e-15 S, and it moved the trim. Every configuration now sets gmin = 1e-15. The arrhenius bench on the same netlists (the pair, translinear loop and ring extracted, the rest schematic, every branch still on vdd) gave these rows before, in the clean-clone run of dd89cbb, and after, in `signoff sim` runs of d35c20f:

| corner | trimmed tap | E0 error, eV | ln f deviation |
|---|---|---|---|
| tt, default gmin | 49 | 0.00120 | 0.01578 |
| tt, gmin 1e-15 | 48 | 0.00134 | 0.00734 |
| ss_cold, default gmin | 47 | 0.00237 | 0.01158 |
| ss_cold, gmin 1e-15 | 47 | 0.00070 | 0.00668 |
| ff_hot, default gmin | 49 | 0.00348 | 0.01956 |
| ff_hot, gmin 1e-15 | 49 | 0.00057 | 0.01319 |

The five mismatch samples at tt trimmed within 0.0024 eV (taps 41 to 53), against 0.00305 eV before.

## Sensing pair

**The 0.2 eV tap sat near code 50, not 42.** A scratch sweep of the core with an ideal ring load gave E0 = 0.184 eV at code 42 and 0.22 eV at code 55 at tt, because MA at 500 nA in a W/L = 11 unit is in moderate inversion and the effective slope factor is near 1.6. The arrhenius search now starts at code 48, where the core-rail chain trimmed at tt and ff_hot (47 at ss_cold), which leaves 15 codes of range above the 0.2 eV setting.

**Cascodes on the pair slowed start-up.** A cascode on MB moves its drain node by the log of the current at enable, and that node carries 16 units of drain junction, so its time constant at 0.8 nA was about 8 ms. MA is a plain diode and MB's drain goes straight to the translinear input. The drain-voltage difference costs about 12% of ID2 through DIBL, which is almost the same at every temperature, and a scratch sweep showed no change in linearity between drain levels of 0.8 and 1.4 V.

## Translinear loop

**Four sources on one node only mirrored.** The first loop put M1 and M4 on vss and M2 and M3 on a follower node with 16 to 1 sizing. A scratch sweep gave IOUT proportional to ID2 to the power 0.9 and an IOUT/ID2 ratio that moved from 1.66 to 1.20 over temperature, because M4 at 17 nA in a W/L = 1 unit left weak inversion and its drain sat 0.6 V above M3's. The loop now uses four equal units, M1 and M4 on a raised node sa and M2 and M3 on the follower node sb, with the same low-threshold cascode on M1, M3 and M4. The translinear bench gives 0.77% at tt and 1.4% at ss_cold.

**Short clamps leaked at ff_hot.** With power-down clamps of L = 0.15 um on the nA nodes, the translinear bench at ff_hot gave a 98% product-law error, because a clamp's off current at 100 C is comparable to a 1.25 nA input. The clamps are now L = 1 to 2 um, and the pfet clamp is pfet_01v8_hvt. The error at ff_hot is 0.66%.

**A 1 GOhm source impedance was not a real source at nA.** At 1.1 V the bench's 1 GOhm beside the ID2 input took 1.1 nA of a 1.25 nA signal. The translinear bench uses 1 TOhm.

**A low-threshold input diode broke the product law at ff_hot.** From a 1.4 V core rail the ID2 input diode left MB 14 to 62 mV at tap 0. A pfet_01v8_lvt diode gave MB the headroom, but at ff, 100 C and about 1 nA its VSG was a few kT/q, so MP1 left saturation against MP2 and translinear.sp gave 17.7 to 61% against the 3% limit. MP1 and MP2 stay regular pfets, and their gate is driven one low-threshold follower VGS below id2, which gives MB 0.22 V or more at tap 0. A cascode on MB's drain was not used, because it stacks another drop on the same rail.

**The first followers ran MP1 into triode or closed loops of their own.** A regular nfet follower had so much body effect that MP1 kept 31 mV at tap 63 and IOUT/ID2 read 20 to 80% high, so the follower is low-threshold, W = 4 um, L = 0.5 um. Its bias copied from MF read positive feedback in the follower loop at DC (through MB's DIBL, sb and M2 onto ib_tl1), and copied from MSA it made a loop through IOUT and sa that peaked 60 times at ff, tap 0. The bias is now a copy of M1, carried to vss through a pfet and nfet mirror, and a 50 fF MIM from pgate to id2 carries id2 past the follower's pole, which took the input loop's margin from 55 to 61 degrees to 88 degrees or more. That figure is tap 63's. At tap 0 the loop record's phase turns up through 180 degrees near 500 to 700 kHz while |T| is 7 to 19 at tt (about 3.5 at ff_hot), so the 462 degrees that the loops bench prints there is no margin; a sweep at 200 points a decade gives the same phase, a lead such as right-half-plane poles of the opened loop give; a front-end run at tap 0 under 10 MHz ripple shows no oscillation between 0.2 and 2 MHz, and the case is open in signoff/pending (mirror_loop_tap0).

## Servo and ladder reference

**A diode that raised the pair's source closed a second loop.** With the raise shared by MA and MB, the servo's loop gain measured +17 dB of positive feedback through MB's current. The servo bench now loads the servo with the real pair, ladder and translinear cells, and the pair's source is raised by a resistor.

**The ladder OTA's tail was starved at ss_cold.** A PMOS input pair needs about 1 V of gate-source at -20 C, which left 0.02 V across the tail at 1.62 V. The OTA uses a low-threshold NMOS pair, with 0.18 to 0.30 V across its tail.

**The ladder OTA's offset moved with corner and temperature.** A simple OTA with 40 dB of gain left 2.5 to 5 mV between rtop and vref. Self-cascoded input pair and load give 60 dB, and rtop stays within 0.6 mV of vref.

**Trapezoidal integration showed a false power-down current.** After the pd edge, 35 to 240 nA persisted in the servo bench. Gear integration shows 0.1 nA, so the loop benches use `option method=gear` for their transients.

**The copy of I_R has a random error of about 1.3% rms.** Five to eight mismatch samples at tt gave that spread. Stacking the bottom devices halves it but costs headroom at ss_cold and accuracy at a 0.2 V foot at ff_hot. The error is a gain term, which the two-point trim removes, so the unstacked copy stays.

**The ladder reference did not fit under the core rail.** Its follower drained into a self-cascoded pfet diode that needed about vref + 0.1 V + 0.875 V at ss, -20 C, so from 1.4 V I_R fell from 454 to 398 nA and dV at tap 49 from 0.295 to 0.258 V. A weak-inversion diode in its place still took 0.66 V from 1.37 V. The OTA now drives a low-threshold self-cascoded pfet pass device from vcore, with a matched copy on the same gate, which keeps 0.77 V or more across the pass device and the copy within 0.1% of I_R.

**A voltage-only break of the ladder loop read about 12 degrees high.** The L and C break at fb left out the OTA input's 0.2 pF, which R0 drives from about 1.3 MOhm, and the first pfet version showed 49 degrees there against 35 in truth. ladder_loop.sp now breaks the loop at fb by double injection. An inverting pass stage puts the load mirror's pole in the loop, so the OTA runs at a 10 nA tail with small low-threshold loads and the pass device in moderate inversion, for 74 degrees or more.

**The foot copy lost 4.4% at a 0.15 V foot at 100 C.** The self-cascode nfet mirror ran out of drain voltage there. A regulated cascode now holds the copy's mid node at the reference's, through an nfet common-gate amplifier with self-cascodes, which leaves a copy error under 0.1%. A pfet sensing amplifier was tried first, and its gate-to-well capacitance carried vcore ripple into ifoot at 1.5 per volt at 10 MHz.

**The OTA took 0.4 ms to slew the pass gate at enable.** Its 10 nA tail broke the 220 us settling window of servo_loop. A kick of 80 nA pulls the pass gate down until the copy carries a few percent of I_R and then turns off, and I_R settles within 1% in 85 to 97 us.

## Ring

**f followed the supply.** With the stages on vdd, f changed by 1.24 times at 3.5 nA and 1.30 times at 167 nA from 1.62 to 1.98 V. The stages now run from a 1.2 V rail, twice vref, and ring_supply gives ratios of 0.99999 and 0.99995.

**The rail sagged at ss_cold.** A divider of regular pfets carried only pA at 0.6 V, so its midpoint did not follow the rail, which fell to 0.86 V at -20 C. The divider uses pfet_01v8_lvt devices with L = 16 um.

**The rail rose at ff_hot with a light load.** A low-threshold pass device leaked more than the ring drew at 100 C, and the rail reached 1.25 V. The pass device is a regular pfet.

**The OTA drew 4 uA in power-down.** Its input pair drove the clamp on the pass gate. In power-down the pass device is held off and the rail is tied to vdd by a switch of its own.

**The Schmitt stage kicked its own input back.** The first output path squared n5 up with a 50 nA current-limited stage feeding a Schmitt stage on vdd. At -20 C the Schmitt's edge coupled through its gate capacitance into the weakly driven node between them and gave a second fout edge. An 8 fF capacitor from fout back to that node kicked it onward instead, but the design ran clean only at a maximum step of about a thousandth of a ring period, and in the sign-off runs of 2026-12-23 two of five mismatch samples of arrhenius still stopped on a second fout edge. The whole path was replaced: a six-transistor Schmitt trigger on the rail reads n5 itself, whose 420 fF takes its kick of about 10 mV, and a level shifter and buffer take the edge to vdd.

**Long Schmitt stacks could not fall back at high IOUT.** With the Schmitt's stacked devices at L = 8 um and short feedback devices, fout stuck high at 27 C from 357 nA and at -20 C from 167 nA (ring bench at tt). The feedback pfet held the middle node of the pfet stack low, so the stack could not lift the output within the few microseconds that n5 spends low. Stacks and feedback devices of L = 2 um give thresholds of 0.60 to 0.68 V rising and 0.30 to 0.33 V falling and switch at every current from 0.12 nA to 1 uA.

**A Schmitt node jumped into its middle state at a coarse step.** At ff_hot, 100 C and 0.83 nA, two of ten mismatch samples showed a double fall of fout at a maximum step of a hundredth of a period, and none at a thousandth. The Schmitt output moved from 0 to 0.86 V in one 34 us step, into the unstable middle of its two states, and came back. Its charge is a few fC, below ngspice's default charge tolerance of 10 fC, so the step control did not watch it. `chgtol=1e-16` cost 4% more points in that run and removed the double edge, and the step stays at a hundredth of a period. Every bench that counts or times fout edges sets it (ring, ring_supply, ring_block, arrhenius, system and modes). With it set for every simulation, start-up runs on the extracted cells took 11 to 17 CPU-minutes in the runs of 2026-12-23. The benches that read only currents (startup, power) therefore leave it at its default. Their cost without it was not measured on its own, because the start-up run was shortened to 60 ms at the same time.

**The free Schmitt moved the rail.** With the Schmitt's supply unlimited, the startup bench at tt gave a settling time of 98 ms: IOUT's mean settled within 2 ms, but spikes of up to 5% came with every ring period, because the Schmitt drew up to about 1 uA while n5 crossed and the rail moved from 1.165 to 1.30 V. Starving the Schmitt at IOUT/2 like a ring stage removed the spikes, but at 0.12 nA its output edge took about 0.1 ms, the level shifter's two inputs overlapped for that long, and fout chattered on its falling edge (two extra edges at -20 C in the ring bench at tt). The Schmitt and its complement inverter are now limited to 25 nA each from the bleed's mirror, which keeps their edges under a microsecond and their pulses small, and the startup bench gives 0.078 ms at tt.

**IOUT at 100 C never reaches 0.12 nA.** At ff_hot and 100 C the ring ran at 360 Hz with 0.12 nA forced, because leakage of about 2 nA runs it, and some fout edges were missed. IOUT at tap 63 and 100 C is several nA at every corner, so the ring bench sweeps 100 C from 0.83 nA.

## Core rail

**A narrow diode did not mirror the pass device.** The first pass mirror paired the pass device (W = 20, L = 0.5 um) with a diode of W = 0.42 and L = 0.5 um, a ratio of 48 by area, but it measured 13 to 16 at tt. The narrow device is stronger per width, and the pass device at 0.22 V loses about a third of its current to DIBL. The diode is now L = 1.2 um, which measures about 45 and keeps the rail's own current at 247 nA with 8 uA at tt.

**The first start-up could not lift an 8 uA load.** A device from the pass gate to the pair's mirror node turned on when the amplifier had no supply, but its current came from the 100 nA tail, which gave at most about 6 uA of pass current, and the operating point settled with vcore near 20 mV. A detector now pulls the pass gate down with several uA while vcore is far below vdd and fb is below the low-VT threshold of XSUN.

**The amplifier's offset followed its mirror's drain voltages.** With a plain low-VT pfet mirror, its diode sat 0.7 V above the output node at ff_hot and fb settled 5 to 8 mV above vref, which put vcore 13 to 19 mV high. A regular pfet mirror moved the offset to the other side and needed 1.24 V of supply at ff_hot, so the operating point found a false state at vcore = 0.9 V. Self-cascodes on the pair and the mirror hold vcore within 5.4 mV of 1.4 V at every corner and temperature.

**A loop break with the mirror's wells across it read 40 dB.** The first break was at the divider's switch, with the amplifier on the driven side and its mirror's n-wells on vcore. The voltage injection then drove 1 V between the mirror's sources and wells, the body effect moved the mirror node, and the loop gain read 36 to 40 dB with a false resonance near 5 kHz at ff_hot. The loop is now broken at the pass device's drain, between the pass device and everything else on vcore, where every path of the loop passes. The loops bench does this on the whole macro at tap 63 and tap 0, and the DC loop gain reads 77 to 82 dB with its phase within a thousandth of a degree of zero at tt.

**The pair's self-cascode put a pole at 1.7 MHz.** Top devices of W = 8 and L = 2 um had about 90 fF at their sources, which carry the whole signal, and the phase margin at 8 uA was 40 to 46 degrees. They are now L = 0.5 um, with the pair itself at 2 x 2 um, and the smaller gate on fb also eases the capacitive divider's trim.

**The output transconductor let vdd into the pass current.** The pass gate follows vdd, and so did the drain of XM5, whose drain conductance added half again the pass device's own. A self-cascode (XM5C) removed it and gained 2 dB of rejection at 2 uA.

**Rejection at 10 kHz and phase margin pull the compensation apart.** The crossover follows the pass device's transconductance, which changes 3.6 times with load and about 1.7 times from ff_hot to ss_cold, while the zero of the lag-lead network is fixed. A larger capacitor in the network lowers the rejection at 10 kHz, a larger resistor brings its own distributed capacitance, and the worst margins sit at opposite ends: 8 uA at ss_cold and 2 uA at ff_hot. The decoupling grew to 48 pF, MOS under MIM, which with 1.6 MOhm and 3.2 pF gives 60.9 degrees and 41.8 dB at their worst.

**The capacitive divider set vcore at ss_cold.** The diode stack carries about 1 pA at ss_cold, so fb is set by the 3:4 capacitors for seconds after any change. The gates and wells on fb made their ratio 0.406 to 0.412 instead of 3/7, which in a start-up would hold vcore near 1.46 V. Larger units, the smaller pair and a trimmed unit (XCB4) give 0.4273 to 0.4293 over the corners, and vcore after a release from power-down lies within 0.7 mV of its DC value at ss_cold. After a power-up it settles 6 mV low there, because the stack's inner nodes take their charge from fb.

**vcore dipped to 1.26 V after power-down at ff_hot.** With 2 uA alone the rail came down from 1.98 V to 1.4 V in 14 us, and for that whole time the amplifier slewed its output down at full tail current, so the pass device was off when vcore reached 1.4 V. The descent assist (XM2X, XMQ and XMDS) discharges the rail with tens of uA while fb sits far above vref, and the lowest vcore after a release is now 1.393 V.

**Power-up at ss_cold passes through a relaxation.** With pd low from power-up, the start-up detector lets go before the amplifier's output has charged its 3.2 pF, vcore falls back to about 0.7 V and the detector fires again, for about 40 us, before the loop holds the rail. It settles within 1% at 54 us, so the detector was left as it is.

**A pd inverter on vdd carried the ripple into every clamp.** With the core rail in place, 50 mV at 10 MHz on vdd still moved IOUT at tap 0 by 0.0067 in ln (supply_ripple at tt), and an AC run put 1.8% of the ripple on id2 and 3.8% on g34. The clamps' gates sat on pdb, which an inverter on vdd holds at vdd, so their gate capacitance carried vdd's ripple into the nanoampere nodes. With pdb held quiet in the same run these fell to 0.6% and 0.8%. A second inverter on vcore now makes pdbc for every clamp on the core rail, and only the rail's own switches, which must be driven from vdd, keep pdb. A clamp with its gate at vcore is off at Vgs = 0, which leaks about 1 pA at ff, 100 C for W = 0.42 um and L = 0.5 um, but 5 nA for the bias block's W = 1 um, L = 0.15 um clamp on the iref mirror, which is now L = 1 um.

**Newton found no enabled operating point at ss, -20 C.** Once the rail and the new ladder reference were wired, every op of the whole front end at ss, -20 C and at tt, -20 C and 1.62 V failed gmin and source stepping, and ngspice's transient op of 10 us left vcore near 1.24 V. The same op with vcore forced converged, and a transient from power-down reached vcore = 1.3994 V and rtop = 0.59987 V. A transient op of 2 ms reached 1.3938 V, but as the loop benches then read a loop gain at a point that was not a DC solution, the ring rail's phase at 1 mHz came out at 94 degrees. Every bench that needs an enabled operating point now sweeps the deck's DC solution down from 100 C to the corner's temperature, gives its last point as a nodeset of every node, and checks that vcore lies within 20 mV of 7/3 of vref.

**The tap tree rectified vdd's ripple into vtap.** With the clamps on pdbc, 50 mV at 10 MHz still shifted IOUT at tap 0 by 0.0066 in ln. Cycle means of the front end's nodes in that run put vtap 2.43 mV and vga 2.05 mV above the run without ripple, so dV fell by 0.37 mV. The select gates swung to vdd from inverters on vdd, and their ripple pumped charge through the switches into vtap, whose only DC path is the tree itself. A capacitor of 1 pF on the ladder's foot, which rippled most, left the figure at 0.0066. Select gates driven from inverters on vcore had been tried before and left the tree's mid-rail switches near their thresholds at ss, -20 C. The tree's nfets are now nfet_01v8_lvt, driven from two inverters on vcore, and the front end's largest shift at tt fell to 0.00018 (supply_ripple at tt). An off switch has its gate below its mid-rail nodes, so its leakage stays at the regular devices' level.

**Every point of a DC sweep started from scratch under signoff's settings.** The first warm starts swept down from 100 C in 10 C steps and still failed at ss, -20 C. signoff runs ngspice with HSPICE compatibility (ngbehavior=hsa), under which every point of that sweep began again with gmin stepping, and 39 points fell back to the transient op. The same deck without signoff's .spiceinit converged at every point in 2 C steps, and its last point, given as a nodeset of every node, converged at once under signoff's settings. The warm sweeps and the model's DC chain sweeps therefore run without that .spiceinit. The op that a measurement reads still runs under signoff's settings, except in the chain sweeps, where vcore agreed to 0.06 mV with the settings' own op at ss, -20 C.

**The warm sweep's first point needed the transient op at two crossings.** In the crossings run of 2026-12-24 03:09 UTC, the supply sensitivity at tt with low passives and at ff, 100 C, 1.62 V with high passives stopped on the warm start: the sweep's op at 100 C fell back to ngspice's transient op, which the bench takes as a failed operating point, though every point after it converged by Newton. The same run showed that the sweep stopped one point short, at 29.0 C for 27 C, because its step was rounded. The sweep is only a starting guess, so the warm start now accepts its transient op, while the op that a bench reads must still converge without it and vcore must pass its check. The sweep now ends half a step past its temperature, and a last point more than a quarter step from it fails. Both crossings then gave 6.7e-5 and 1.1e-4 (`signoff sim` of crossings/faite_crossings.toml).

## Loops

**A break at the pass device's gate saw a local positive loop.** Splitting the rail regulator at XPASS's gate, with the Miller capacitor on the OTA side, gave a loop gain at ff_hot and tap 0 whose phase rose to +277 degrees while its magnitude fell, the mark of right-half-plane poles. With the gate held, the OTA drives the rail through the Miller capacitor, and the rail drives the OTA through the divider, a loop that does not pass that break. A current step on the rail in the closed loop settled without ringing. The break is now at the rail, between the pass device with its Miller capacitor and the load, as the servo's is at its output, and the smallest margin over the four cases was 66.0 to 68.5 degrees at the three corners on the extracted ring (the run of e40b234 in the README).

**The sb follower had 46 degrees at tap 0.** With ID2 near 0.7 uA the follower's crossing moved to 1.4 MHz, close to its second pole. Its capacitor grew from 8 x 8 um to 24 x 24 um (1.2 pF), which moves the crossing under 0.5 MHz and gave 67 degrees or more at every corner on the schematic and 61.4, 69.1 and 75.3 degrees at tt, ss_cold and ff_hot on the drawn cell.

## Whole-circuit benches

**Whole-circuit runs took 15 to 40 minutes.** A pulse clock at 32.768 kHz puts four breakpoints a cycle on the analog solver, which was half of the 14,000 steps per 10 ms of a system run, and the old output stage needed a step of a thousandth of a ring period. The clock now comes from a digital oscillator that drives only the logic, the ring runs near 384 Hz on windows of 2048 cycles, and the step is a hundredth of a ring period.

**The clock's edges cut every analog step.** In 40 ms of the system run at ff_hot, the solver took 14,587 time points with the 32.768 kHz clock from a digital oscillator, and 3,213 with the oscillator taken out, because every clock edge is an event that ends an analog step, after which the step restarts small. The clock now runs inside the logic's Icarus simulation (faite_logic_cosim), which d_cosim advances to each analog time point, so only the logic's outputs end a step. The benches take the clock's edges from its half period, 15258.789 ns, to the 1 ps precision of the logic's simulation.

**The charge tolerance cost the whole-circuit runs 15%.** With the clock inside the logic, the system run at tt took 889 CPU-seconds with `chgtol=1e-16` and 768 without, and both gave 0% with 27 edges or more a window (`signoff sim` runs of 2026-12-23 near 10:20 UTC). At ff_hot, with the digital oscillator still in place, the run without it also gave 0%. system and modes now run at the default, because their reference count from ring node n3 shows a double fout edge as an accumulator error. The ring benches, which hold the single-edge rows, keep it.

**A device probe found nothing on the drawn translinear loop.** startup read IOUT as the drain current of XM4C by its instance name, which extraction renumbers, so the crossings run of 2026-12-23 gave no start-up figure at any of its six corners. startup is now a command bench that copies the top level with the ring's iout terminal on a net of its own and reads IOUT from a zero-volt source between the two nets.

**The drawn ring left a window short of edges at ss_cold.** The system bench chose its tap from a model of the schematic ring at tt, so on the drawn ring, about 8% slower, one window at ss_cold held 19 ring edges, below the 20 that the accumulator check asks for, and at ff_hot the ring ran about three times faster than aimed and the run took over 35 CPU-minutes. The tap is now chosen with a factor for each process (0.92 at tt, 0.8 at ss, 2.7 at ff) and an aim of 28 edges a window.

**The Icarus shim reports time reversals.** In the system run at tt on the schematics of 2026-12-23, ngspice printed six lines of "time reversal in Icarus Shim VPI", each within 10 us after a window_done, where the analog solver took back a step after the logic had moved on. The accumulator matched the ring-node count exactly in that run (0%), so the logic's state was not disturbed there, but the shim cannot undo a step, and the bench's accumulator check is what stands guard. No fix is in place.

**Arrhenius runs timed fout at a three-hundredth of a period.** fout's edges come from the Schmitt trigger, which at a coarser step places each edge only to within a step, so the bench ran at a three-hundredth of a ring period over eleven periods and a whole sign-off spent most of its CPU time there. Ring node n3 ramps steadily through half the rail, and linear interpolation places its crossing well inside a step. In a run at 100 C on the extracted cells, its periods agreed to 0.02% at a hundredth of a period, against 1% for fout, and the period was 0.3% longer than at a three-hundredth. That error follows the step, which is the same fraction of a period at every temperature, so it leaves the fit's slope nearly alone. The bench now times n3 at a hundredth of a period over two groups of two periods, with the default charge tolerance, because it counts no fout edge. At tt the trim and fit gave 0.0012 eV and a deviation of 0.0158 in 5.2 CPU-minutes, against 0.00128 eV and 0.0167 before (the `signoff sim` run of 2026-12-23 at 09:31 UTC).

## Supply benches

**The count followed the supply.** With every branch on vdd, the whole macro's ring frequency moved with the supply and its ripple. The core rail, the quiet clamp drive and the low-threshold tap tree (Core rail, above) brought the rows from the first to the second line of this table, at tt with the 0.2 eV tap, from `signoff sim` runs of d35c20f and of the work tree that became b840e2b:

| run | supply_sensitivity, 0.2 eV tap | tap 0 | front end, 0.2 eV tap: 100 kHz ripple | worst ripple frequency | 100 mV step |
|---|---|---|---|---|---|
| every branch on vdd (d35c20f) | 0.0989 | 0.0743 | 0.537 | 0.488 at 141 kHz | 0.113 |
| core rail (work tree before b840e2b) | 0.000137 | 0.000142 | under 0.00018 | 0.00018 at 158 kHz | see below |

At ss_cold and ff_hot the sensitivity read 7.35e-5 and 7.77e-5 in the same runs.

**The sensitivity bench waited 3 ms a tap and ran out of time at ff_hot.** Each whole-macro run began in power-down, was enabled at 100 us and then waited 3 ms before timing the ring, which at tap 0 and ff_hot is some 450 periods of a 148 kHz ring at a hundredth of a period a step. In the CI run of 8233a7f the bench passed its 30 minutes at ff_hot. The runs now start from the enabled macro's operating point, with ring node n1 held low for the op by a switch that lets it go 10 ns into the run, and time three periods after three periods of settling, with a drift check that runs longer where they still move. At ss_cold the periods were steady within 3e-4 from the first one after the release, and the bench at tt took 131 CPU-seconds against 603.

**A free ring had no operating point at 100 C.** The op of the whole enabled macro with the ring free failed Newton at 100 C: a ring has only its unstable middle point as a DC solution. Every run that starts an enabled ring from its operating point now holds n1 low with a switch for the op (decks.ring_release).

**A ring run's period followed its step.** At 167 nA and tt the ring-alone period read 41.75 us at a largest step of 0.5 us and 41.48 us at 25 ns. The ripple cases run at a step set by the ripple, and against a steady run at the ring's own coarser step they read shifts of 0.0026 to 0.0064 that were the step's. Each ring case and each whole-macro record is now judged against a steady run at its own largest step, and the ring's shifts fell under 1e-4 at ss_cold.

**The front end's ripple figure was a mean over an unchecked span.** It was IOUT's mean over 100 us after 300 us of settling, whether or not IOUT had settled. The front end now starts from its operating point with the ripple on, and its mean over a span of whole ripple periods must match the mean over the span before within 1e-3, a tenth of the rows' limit; a span that still moves fails the bench. With spans of 10 us after 50 us the bench costs less, and at tt the 10 MHz mean moved by 1.5e-6 between 50 and 400 us.

**The step's figure read the step's own transient.** At ss, -20 C and tap 47, IOUT rose 2.6% 5 us after the 100 mV step, was 1% low 20 us after it and lay within 7e-6 of the steady run from 200 us on (supply_ripple at ss_cold, 2026-12-24). A mean over the 20 us after the step read 0.0077, a figure of where the transient stood when the span ended. A count integrates the ring over a window, so the figure is now IOUT's mean over the shortest window, 128 cycles of the 32.768 kHz clock, after the step against the steady run's over the same span: 1.1e-5 in that run.

**An Arrhenius point stopped on glitches at enable.** In the CI run of 8233a7f a mismatch sample at tt ran its ring at 100 C and tap 49 at half the frequency the bench expected. The rail's rise at enable put two glitches on n3 that counted as crossings, so the run had enough crossings but its last periods had not settled, and the bench stopped. A run whose periods still move now runs again, longer by the periods it lacked, up to twice.

## Logic

**The Icarus bridge carries 32 bits a port.** acc read as 784 times 2^32 in the first cosimulation. The d_cosim build wraps faite_logic in faite_logic_cosim, which splits acc into two 32-bit halves.

**A `>` in an ngspice control line is a redirection.** A bit loop that compared with `>` wrote a stray file and read zero. Comparisons use `gt`.

## Model

**One band of K could not catch fifteen MB units at every corner.** The model's K at 27 C was 22.88, 21.83 and 23.91 at tt, ss_cold and ff_hot, because MB's drain level, and with it DIBL, follows the corner. Fifteen units lower K by a sixteenth, to 21.49, 20.51 and 22.46, which a single band of 21.2 to 25 caught at ss_cold only. Each corner now has a row of its own that holds K within 4% of that corner's value, and the fault is planted once for each of them.

**The model fault reran the whole model bench.** A fault reruns its row's bench at every corner, and the model bench took about 18 CPU-minutes over the three. The rows on K now come from model_pair, the same bench given the argument pair, which fits only the chain's DC runs and the pair's leakage in about 15 s a corner.

**The datasheet gave the model's tap range as the macro's.** The model is fitted at taps 41 and 57, and its E0 of IOUT at tap 0, about 0.06 eV at every corner, stood in the datasheet as the macro's. The whole macro's ring at tap 0 gave E0 of the count of 0.1021 eV at ss_cold (supply_sensitivity at 0 and 100 C, 2026-12-24), so no code is left below 0.1 eV there. The datasheet now gives the model's range at tt only and that run's figures at tap 0; the model refusing taps outside its fit is open in signoff/pending (model_range).

## Tests

**A test hid the model package.** The logic bench's tests put benches/ on Python's path to import the bench, so `import model` in the model's tests found benches/model.py, and pytest stopped on an import error when both ran together. Each test now loads the bench it needs from its file path.

**The sign-off overran its CPU budget.** The run that CI failed on took 56 minutes and 238 CPU-minutes, mostly in the Arrhenius runs at a three-hundredth of a period and in whole-circuit runs whose clock cut every step (both above). With those fixed, the clean-clone run of dd89cbb took 26 minutes and 153 CPU-minutes.

**The sign-off overran its CPU budget again.** The CI run of 8233a7f, the first with the core rail, took 2893 s and 291 CPU-minutes and failed: the supply sensitivity at ff_hot ran out of time (above), and the supply benches ran two simulations each beside signoff's own parallel corners and samples. One arrhenius simulation took 23.4 CPU-seconds alone, 29.4 beside ten others and 42.4 beside eighteen on the 8 cores, so running more simulations than cores costs CPU time as well as wall time. Every bench now runs one simulation at a time unless FAITE_WORKERS says otherwise, and the supply benches start from operating points (above).

**The same sign-off took 222 CPU-minutes in one run and 156 in the next.** The clean-clone CI run of ee604ff, started 19 minutes after the machine booted, ended SIGNOFF PASS on all four configurations but took 2003 s and 222 CPU-minutes, over the 30 minutes and 3 CPU-hours. Its eight Arrhenius jobs took about 2500 CPU-seconds, and the same eight jobs run alone on the machine an hour later took 1630, with the same time points in the three tt runs compared (0, 100 and -20 C), so the same work cost about half as much again in that run; what slowed it lies outside the project's runs and was not found. supply_ripple, which runs its cases one at a time for about eight minutes a corner, started 22 minutes in, because signoff starts the benches in the order of their first rows, locked rows first, and it set the wall time. The supply rows now come first among the project's own, and the clean-clone run of 5f079d7 took 1233 s and 156 CPU-minutes (153.0 user, 2.8 system) with the same figures, supply_ripple starting 10 minutes in, and that of 4c01bea, whose changes since are text, took 1267 s and 160 CPU-minutes with the same figures again.

**A run from the operating point found the core rail off its level in mismatch samples.** To cut the Arrhenius runs' cost, they were started from the enabled macro's operating point, as the supply bench's are. At tt the nominal run gave the same trim and figures, but three of five mismatch samples stopped on the vcore check: their operating points at 0 C put vcore at 1.346, 1.450 and 1.363 V, and the other two at 1.385 and 1.412 V, against 1.401 V nominal. At DC the divider's stack of low-threshold pfet diodes sets fb, and a DC sweep of the same samples without signoff's .spiceinit gave 1.336 to 1.406 V. The transient runs from power-down see the capacitive divider's level for seconds, so no bench that runs today has seen the rail's DC level over mismatch. The Arrhenius runs start from power-down again, and the rail's level over mismatch is open in signoff/pending (core_rail_mismatch).

**The Arrhenius runs were sized from the nominal line.** Each run's length came from the nominal ring's frequency at its temperature, so a run at another tap, or a mismatch sample whose ring ran slower, ended with too few crossings and ran again, and the nominal runs and five samples at tt, ss_cold and ff_hot reran 12 of some 160 runs. The runs at a second tap are now sized from the first tap's measured frequencies and the measured change of ln f per code (0.0985 at 27 C, falling by 2e-4 per C), and the fit's temperatures from the Arrhenius line through the measured 0 and 100 C points; the search starts at tap 48. At ss_cold the same nominal run and samples then reran 3 runs, all at the first tap, and took 1192 CPU-seconds against 1799 (arrhenius at ss_cold, 2026-12-24, alone on the machine against beside ff_hot).

**A coarser step cost more.** At 50 steps a ring period instead of 100, the Arrhenius runs at tt took 30% fewer time points (877 against 1249 at 0 C) but 2361 CPU-seconds against 2012 for the nominal run and five samples, because each step took more Newton iterations. The step stays at a hundredth of a period.

**ngspice's Sparse 1.3 solver cost a quarter of the whole-macro runs.** ngspice 45 here uses Sparse 1.3 unless told otherwise. With `.option klu` the same Arrhenius run at tt, 0 C took 22.1 CPU-seconds against 30.8, with ring periods within 4e-5, and the nominal run and five samples at tt took 1510 CPU-seconds against 2012, with the same trims and E0 errors to 1e-5 eV. The Arrhenius, system, modes, ring, start-up, power and model decks now use KLU. The supply benches' decks keep Sparse, because they start from a warm .nodeset, which KLU can't take: with it the supply sensitivity at tt stopped on "doAnalyses: out of memory" after the warning that KLU cannot create a matrix element for a .nodeset. The model's noise deck keeps Sparse too, because KLU breaks .noise.

**The same sign-off took 476 CPU-minutes.** The clean-clone CI run of 14a471e, whose changes since 5f079d7 are text, ended SIGNOFF PASS on all four configurations with the same figures, but took 3813 s and 476 CPU-minutes (471.2 user, 4.6 system), against 156 to 222 CPU-minutes before, over the 3 CPU-hours. The model bench at tt took 1230 CPU-seconds alone on the machine before that run and 1305 within it, so the run's own load did not make the difference. The machine was a KVM guest on an Intel Xeon at 2.0 GHz; the processors of the earlier runs are not on record, and why the same work cost about 2.7 times as much was not found. Nothing has been cut yet.
