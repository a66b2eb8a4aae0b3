Design review
=============

The plan was read against the specification by reviewers who had no part in it, working each case by hand at the worst corner. The table keeps every fault they showed, with its fix and the run or test that now covers it. A second reading of the plan added the cases C1 to C4.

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
