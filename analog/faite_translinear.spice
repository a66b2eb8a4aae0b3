* FAITE translinear multiplier-divider
.subckt faite_translinear vdd vss pd pdb id2 ib_tl1 ib_tlr iout

* ID2 input mirror
XMP1 id2 id2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, so the nA node settles fast
XMP2 g34 id2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MP1

* Loop of four equal units. M1 and M4 share the source sa, M2 and M3 the source sb, so
* ID1*IOUT = iref*ID2 and IOUT = iref*ID2/ID1. Equal units carry equal densities at
* the nominal point, so the law holds whatever the inversion level.
XM1 x1 ib_tlr sa vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, small gate on the ID2 node
XM2 ib_tl1 ib_tlr sb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XM3 x3 g34 sb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XM4 d4 g34 sa vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* Each diode and the output run through the same low-threshold cascode, so M1, M3 and M4
* see about the same drain voltage and DIBL cancels.
XM1C ib_tlr ib_tlr x1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, low VGS
XM3C g34 g34 x3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as M1C
XM4C iout g34 d4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as M1C

* source nodes
XMSA sa sa vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts sa about 0.25 V, enough for XMF below sb
XMF sb ib_tl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so its gate sits above sb and M2 stays saturated
XCC ib_tl1 vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ about 1.2 pF, dominant pole of the sb loop, crossover under 0.5 MHz at tap 0

* power-down clamps
XMCP id2 pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, high threshold: its leakage at 100 C sits on a nA node
XMCG g34 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for leakage
XMCD ib_tl1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for leakage
.ends faite_translinear
