# Logic place and route

faite_logic goes through the stock OpenROAD-flow-scripts on sky130hd, from synthesis to the detailed route and the final report, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty as its two corners.

| file | what it holds |
|---|---|
| config.mk | the ORFS design configuration: sources, corners, hold margin, floorplan |
| constraint.sdc | clk at 32.768 kHz, fout at 250 kHz, the 5% derates, the port delays and the two crossings |
| run.py | runs the flow in $SIGNOFF_DIR, or else build/flow, and prints the sign-off figures |
| figures.tcl | times the routed block with both corners loaded, on the extracted parasitics |

Run it from the project's root as `python3 flow/run.py`, or as the bench `signoff sim signoff/faite.toml flow --corner tt`. It prints `setup_slack_ns`, `hold_slack_ns` (the worst of both corners) and `route_violations`, and exits non-zero if a stage fails or a figure can't be read. ORFS's own logs and reports stay in the work folder.

## Constraints

The Gray count crosses from fout into clk with a 4 us max delay, datapath only, and no hold check. The reset reaches the Gray counter asynchronously to fout, so its path into the fout registers has the same kind of bound, counted from the end of the port's input budget. Every other input, and every output, has 20% of the clk period as its max delay and 0 as its min.

## Last run

These figures come from the flow's own runs of 2026-12-23, before it was merged. The clean-clone run of dd89cbb gave the same worst slacks (3986.1 and 0.191 ns) and no violation.

| figure | value |
|---|---|
| setup slack, slow / fast | 3986.1 / 3995.8 ns |
| hold slack, slow / fast | 0.641 / 0.191 ns |
| detailed-route violations | 0 |
| cells, without taps and fill | 2426, 23,698 um2 |
| core | 230.5 x 228.5 um at 40% utilisation |

The worst setup path is the Gray counter's own increment in the fout domain (about 14 ns against 4 us). Two runs gave the same figures.

On two cores a whole run took 296 s of wall time and 477 CPU seconds on a quiet machine, and 428 s and 709 CPU seconds when others' jobs kept the load at 7 to 9. Routing takes about 85% of it. Pin access runs twice, once in global and once in detailed routing, at 100 to 150 CPU seconds each; the first four detailed-route iterations take another 170 to 270. Synthesis, floorplan, placement and the clock trees together need 35 to 60 CPU seconds.

## Floorplan

A core margin of 2 um put the right edge's met3 pins within spacing of the via stacks of the last met4 stripe, and those eight violations survived every detailed-route iteration. A margin of 8 um clears them.
