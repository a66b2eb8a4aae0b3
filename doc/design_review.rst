Design review
=============

The plan was read against the specification by reviewers who had no part in it, working each case by hand at the worst corner. The table keeps every fault they showed, with its fix and the run or test that now covers it. A second reading of the plan added the cases C1 to C4. A review of the first whole-circuit landing added D1 to D5, and the revised plan that answers them (Revised plan: ring output, servo loop and loop evidence) was read once more by a reviewer who had only the specification and that plan, which added P1 to P9. A review of the signed-off macro, with runs that no bench in CI made, added S1 to S12, and a reading of the plan that answers it with a core rail added V1 to V4. S4 to S12 are answered in later work and stand open in signoff/pending under the keys named. The rows named for S1 to S3 and V1 to V4 were met at tt, ss_cold and ff_hot in the clean-clone CI run of 5f079d7 on 2026-12-24, whose figures the README gives, and at the six crossings of the ranges in a run of `make crossings` on the same circuits and benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At 0.1 eV, n = 4 and 100 C a 31 ms window held about 3,100 counts, and a day's sum passed 2^64 in under two hours.
     - Serious
     - Windows of 2^(7 + window_select) clk cycles (3.9 to 500 ms) and 400 fF per ring stage. The datasheet gives the window for each setting.
     - ``tests/test_window_table.py``, from the ring frequencies measured at ff_hot
   * - R2
     - Raising the pair's source by 0.65 V added body effect, so at ss_cold the servo's input pair and MB's branch ran out of headroom at 1.62 V.
     - Serious
     - The source is raised by a 400 kOhm resistor, about 0.2 V at every corner, and the ladder spans 0.100 to 0.352 V.
     - servo_loop, startup and arrhenius at ss_cold
   * - R3
     - With a free-running window timer, an enable just before a boundary opened an accumulated window while IOUT was still settling near K times I1.
     - Serious
     - The window timer restarts when pd falls and the first window opens 2^11 clk cycles later.
     - modes, with an enable 1 ms before a boundary, and the row ``enable_to_window`` (62.5 ms at tt)
   * - R4
     - A bench that counted ring edges between boundaries or between window_done pulses compared another interval than the logic's, 6.6% off at N = 30 and n = 2.
     - Serious
     - Edges are counted between the clk edges on which the first synchroniser flop samples, located from window_done and the logic's fixed latency.
     - ``tests/test_edges.py``, with a known answer and a shifted interval
   * - R5
     - At ss_cold and 0.2 eV, 0.21 nA had to slew two 25 fF nodes by 0.4 V each, about 90 ms against the 50 ms limit.
     - Serious
     - K = 16, small units on every ID2 node, the tap held at the gate line in power-down so that MB settles from above.
     - startup at ss_cold
   * - R6
     - A ring constant fitted at 27 C was 3.9% off at 100 C, because the switching threshold drifts with temperature.
     - Serious
     - The model takes the ring constant over temperature and current from a ring sweep.
     - ``benches/ring.sp`` at -20, 27 and 100 C; the model row once the model is built
   * - R7
     - A trim through the logic needed 18 to 46 minutes a run and one count was 6.8 meV.
     - Serious
     - arrhenius takes each frequency from ring periods after IOUT settles, outside the logic.
     - ``tests/test_arrhenius.py``, and CI's wall time in the README
   * - R8
     - Junction leakage of a long MB with its own cascode diffusion cost about 0.02 of ln f at 100 C.
     - Minor
     - Units of L = 1 um and W = 11 um, no separate cascode diffusion, long power-down clamps on nA nodes.
     - arrhenius_linearity at ff_hot
   * - R9
     - The supply budget left out the branch that feeds the ladder foot's sink.
     - Minor
     - The third 0.5 uA branch is in the budget.
     - power_active
   * - R10
     - A 20-bit Gray difference wrapped above 2^20 edges with overflow clear.
     - Minor
     - The window count adds the Gray difference of every clk cycle and saturates at 65535.
     - the Icarus testbench of the logic, with a ring faster than clk
   * - C1
     - A loop with all four sources on one node is two plain mirrors: a 5% error in ID1 moves IOUT by 5% and every row still passes.
     - Serious
     - M1 and M4 share one source node and M2 and M3 another, which a follower holds.
     - ``benches/translinear.sp``, which moves ID1, ID2 and iref apart, and the row ``translinear_law``
   * - C2
     - With the ring on vdd, f changes 1.30 times from 1.62 to 1.98 V at fixed IOUT, 2.8 times in stress at n = 4.
     - Serious
     - The ring stages run from a 1.2 V rail that an OTA inside faite_ring holds at twice vref, with a level shift into the output stage. f changes by less than 0.01% from 1.62 to 1.98 V.
     - ``benches/ring_supply.sp`` and the rows ``ring_supply_low_current`` and ``ring_supply_high_current``
   * - C3
     - The Arrhenius rows must hold on extracted transistors, but the plan's decks simulate schematics only.
     - Serious
     - The drawn pair, translinear loop and ring replace their schematics in arrhenius once they exist.
     - not built yet; listed in signoff/pending
   * - C4
     - A 50 nA Schmitt stage slews 1 V/us into the clock buffer, and supply noise at the threshold can count one edge twice.
     - Serious
     - A full-strength Schmitt buffer follows the current-limited stage inside faite_ring.
     - ``benches/ring.sp`` and the row ``fout_edge`` at every corner
   * - D1
     - fout fired twice: in the startup deck at ss_cold it fell, rose and fell again within 16 us near 31.1 ms and 99.2 ms, and 2 of 5 mismatch samples of arrhenius stopped on such edges. The function rows could not see it, because their reference count came from the same fout edges.
     - Serious
     - The weak current-limited input stage and its kick capacitor are gone. A six-transistor Schmitt trigger on the 1.2 V rail, its supply limited to 25 nA, reads ring node n5 directly, and a level shifter and buffer take its edge to vdd. The function rows count ring node n3 and place each crossing at the fout edge that it causes, so an extra fout edge is an accumulator error.
     - rows ``ring_single_edge`` (every corner, -20, 27 and 100 C, tap 63 to tap 0 currents) and ``ring_single_edge_mismatch`` (10 samples); ``function``; ``tests/test_ring_edges.py`` and ``tests/test_edges.py``
   * - D2
     - The servo's margin was taken with the loop cut at its inverting input, which left a second path through the ladder, MB, the shared source raise and MA back to the non-inverting input. The printed 28.9 to 39.9 dB was 1/G of that path, not a loop gain.
     - Serious
     - The loop is broken at the servo's output between the output stage and the gate line, where every path passes, by Middlebrook's double injection, at tap 49 and tap 0. The positive path stays, because G stays below 1 by construction, and its gain and DC loop gain are printed beside the margin.
     - row ``servo_phase_margin``; ``tests/test_loops.py``
   * - D3
     - The ring's rail regulator and the translinear sb follower are feedback amplifiers with no stability figure.
     - Serious
     - The bench loops breaks each in a copy of the netlist that signoff simulates: the rail between the pass device with its Miller capacitor and the load, the follower at its gate. The first run showed the follower at 46 degrees at tap 0, so its capacitor grew from 8 x 8 um to 24 x 24 um.
     - rows ``rail_loop_phase_margin`` and ``follower_loop_phase_margin``; ``tests/test_netlist.py``
   * - D4
     - ring.sp and ring_supply.sp named the standard-cell SPICE by a machine path.
     - Minor
     - The configuration gives it through ``[spice] include`` with $PDK_ROOT.
     - every run of ring and ring_supply
   * - D5
     - ring_supply ran at 27 C only, so the rail's hold on f against the supply was not shown at -20 and 100 C.
     - Minor
     - The corner sets the temperature, and the rows run at every corner.
     - rows ``ring_supply_low_current`` and ``ring_supply_high_current``
   * - P1
     - The level shifter's nfets see only the 1.2 V rail against the full vdd on its pfets, so at ss, -20 C and 1.98 V equal devices did not flip.
     - Serious
     - The pull-down nfets have eight times the W/L of the pfets.
     - the crossing runs at ss, -20 C and 1.98 V
   * - P2
     - A count of fout edges minus node crossings over a fixed interval reads 1 with no fault when the run stops between a node crossing and its fout edge, and a double and a missing edge cancel.
     - Serious
     - Edges are paired: between two rising node crossings exactly one fout edge must fall, and the figure adds abs(edges - 1) over every interval.
     - ``tests/test_ring_edges.py``, with a double, a missing and a cancelling pair
   * - P3
     - At the ring's DC balance point every stage draws its starving current, five times the mean, and the linearised ring is itself unstable, so a loop gain there is no stability test.
     - Serious
     - The loops bench holds ring node n1 low and high, which brackets the rail's load, and the ring is still.
     - row ``rail_loop_phase_margin``
   * - P4
     - A cut at the servo's inverting input alone would change the printed DC gain by 0.35 dB at the 0.2 eV tap, and a gain read at 1 Hz can sit below the dominant pole.
     - Serious at tap 0, else minor
     - DC gain is read at 1 mHz with its phase, at tap 49 and tap 0, and the positive path G is printed beside it. At tap 0 the DC gain falls by 20 log10(1 - G), which a cut at the inverting input would not show.
     - servo_loop's printed figures
   * - P5
     - The Schmitt trigger's through current is not tens of nA: up to about 1 uA at ff, 100 C while n5 crosses.
     - Minor, found serious in simulation
     - At 3 nA those pulses moved the rail by 0.13 V and IOUT by 5%. The Schmitt and its complement inverter are limited to 25 nA each.
     - startup, power_active, rail_loop_phase_margin
   * - P6
     - The Schmitt's input gates add tens of fF to n5, not 3 fF, and its edge kicks n5 by about 10 mV.
     - Minor
     - Corrected. The hysteresis is about 0.3 V.
     - ring_single_edge
   * - P7
     - On a 1.2 V rail the rising threshold cannot reach two thirds of the rail.
     - Minor
     - The thresholds are stated as simulated, 0.60 to 0.68 V rising and 0.30 to 0.33 V falling.
     - ring_single_edge
   * - P8
     - The reference rule for the function rows holds only if fout rises on a rising node edge, and fails silently if no fout edge follows any crossing.
     - Minor
     - fout rises on n5 rising, and a record with no claimed edge is an error.
     - ``tests/test_ring_edges.py``
   * - P9
     - A hundredth of a period cuts the step count about eightfold, not tenfold, because short steps stay around fast edges.
     - Minor
     - The CPU estimate uses the measured counts.
     - CI's recorded wall and CPU time
   * - S1
     - At tt, 27 C and tap 49, IOUT rose 9.8% from 1.62 to 1.98 V (0.093 in ln f, about 3.6 K at 0.2 eV), through the pfet mirrors from vdd, MB's drain following vdd and the translinear loop. No row ran at two supplies.
     - Serious
     - faite_rail makes a 1.4 V core rail, 7/3 of vref, and every nanoampere branch runs from it. Only the pd inverters' vdd side, the ring's level shifter and the fout buffer stay on vdd.
     - row ``supply_sensitivity`` at every corner, 0.2 eV tap and tap 0; ``tests/test_supply.py``
   * - S2
     - 50 mV of sine on vdd raised f by 71% at 100 kHz and 5.8% at 1 MHz, because the servo's output stage carried the ripple onto gl and vtap and the exponential rectified it.
     - Serious
     - The core rail, clamps driven from a second pd inverter on vcore, and tap gates driven from vcore, because gates on vdd rectified ripple at 10 MHz into vtap.
     - rows ``supply_ripple`` and ``supply_ripple_edges`` at every corner, ``core_rail_rejection``; ``make ripple`` on the whole macro, in doc/ripple_records.md
   * - S3
     - The default gmin of 1e-12 S gave 18.7 pA with MB off at ss, -20 C, against 0.018 pA from the devices, and moved the trim at tt by one tap.
     - Serious
     - Every configuration sets gmin = 1e-15, crossings and ripple records too. The design notes give the Arrhenius rows before and after.
     - every run; the rows ``e0_trimmed`` and ``arrhenius_linearity``
   * - S4
     - The model applied the translinear loop's mismatch as a constant gain, so its untrimmed E0 spread was too narrow and the stretch row read met where a CI sample started 21.9 meV off.
     - Serious
     - Not built yet.
     - signoff/pending: model_mismatch_offset
   * - S5
     - The model was fitted at taps 41 and 57 and answered at every tap, 48.5% off in IOUT at tap 0 and -20 C.
     - Serious
     - Not built yet.
     - signoff/pending: model_range
   * - S6
     - A binary counter in place of the Gray counter passed the logic bench.
     - Serious
     - Not built yet.
     - signoff/pending: logic_gray_assertion, logic_binary_counter
   * - S7
     - No check saw the placement of a matched group: an off-centre MA and one narrower MB unit both signed off.
     - Serious
     - Not built yet.
     - signoff/pending: matched_groups
   * - S8
     - The ring's IOUT diode units sat 55.7 um from the starving units' centroid.
     - Serious
     - Not built yet.
     - signoff/pending: ring_mirror_placement
   * - S9
     - The translinear ID2 mirror and the ring's divider pair have no dummies and sit close to a well edge.
     - Moderate
     - Not built yet.
     - signoff/pending: mirror_dummies
   * - S10
     - The pair's width fault disconnected its row, so LVS failed on floating gates, never on a width.
     - Moderate
     - Not built yet.
     - signoff/pending: pair_width_fault
   * - S11
     - The pair_k rows hold the clean run's own K within 4%, so a sound change of MB's drain level trips them.
     - Moderate
     - It did: the core rail's input mirror moved K at ff_hot from 23.91 to 22.40. The bands now sit on the new values with the same 4%, and a row from what the design needs is not built yet.
     - rows ``pair_k_tt``, ``pair_k_ss_cold``, ``pair_k_ff_hot``; signoff/pending: trim_headroom
   * - S12
     - Documents contradicted their runs in several places and left out the user's recipes.
     - Minor
     - The datasheet's power-down current, count noise and trim taps come from the project's runs, and its tap range at ss_cold is narrowed. The rest is not built yet.
     - signoff/pending: datasheet_corrections
   * - V1
     - ladder_ref's follower drained into a diode that needed about 1.58 V at ss, -20 C, so from 1.4 V I_R fell from 454 to 398 nA.
     - Serious
     - The OTA drives a low-threshold self-cascoded pfet pass device with a matched copy, and the foot copy is a regulated cascode.
     - row ``ladder_ref_offset`` with vcore at 1.37 V; ``ladder_loop_phase_margin``; ``tests/test_supply_posts.py``
   * - V2
     - From 1.4 V the translinear input diode left MB 14 to 62 mV at tap 0.
     - Moderate
     - MP1 and MP2 stay regular pfets, with their gate a low-threshold follower VGS below id2. A low-threshold diode broke the product law at ff_hot.
     - row ``mb_saturation`` with vcore at 1.37 V; ``translinear_input_phase_margin``; ``translinear_law``
   * - V3
     - A Miller capacitor ties the pass device's gate to vcore, so the whole vdd ripple is v_sg and the rail needs 110 to 200 pF.
     - Serious
     - The pass device is the output of a pfet mirror whose diode sits on vdd, so its gate follows vdd. The rail holds 48 pF, MIM over MOS.
     - rows ``core_rail_rejection`` and ``core_rail_phase_margin`` on the whole macro at tap 63 and tap 0
   * - V4
     - A whole-macro ripple run at 10 MHz costs 23 minutes to 3.5 hours a case.
     - Serious
     - The rows run the front end with the ring's input diode as its load plus the ring alone, and add the two. The whole-macro runs are ``make ripple``.
     - rows ``supply_ripple``; doc/ripple_records.md
