* FAITE translinear multiplier-divider
.subckt faite_translinear vcore vss pd pdb id2 ib_tl1 ib_tlr iout

* ID2 input mirror
* The mirror's gate pgate sits one follower VGS below id2, so MB keeps 0.23 V or more at tap 0 from a
* 1.37 V vcore and MP1 still sees 0.2 V or more across at tap 63. A low-threshold diode gave MB the same
* headroom but left MP1 at a few kT/q and 1 nA at ff, 100 C, which broke the product law by 18% and more,
* and a cascode on MB's drain only stacks another drop on the same rail.
XMP1 id2 pgate vcore vcore sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regular VT, saturated at nA and 100 C
XMP2 g34 pgate vcore vcore sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MP1
XMSH vcore id2 pgate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VGS, so MP1 keeps its drain voltage at tap 63
XCSH pgate id2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF, carries id2 to pgate past the follower's pole at tap 0

* follower bias at iref
* The reference copies M1 on sa, so it carries iref whatever IOUT does to sa. A sink taken from sa or
* ib_tl1 closed a second loop through IOUT or MB's drain.
XMBR biasp ib_tlr sa vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of M1
XMBP biasp biasp vcore vcore sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for mirror matching
XMBQ biasn biasp vcore vcore sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches MBP
XMBN biasn biasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for mirror matching
XMSB pgate biasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches MBN, a small current keeps MP1's drain voltage up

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
XMCP id2 pdb vcore vcore sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, high threshold: its leakage at 100 C sits on a nA node
XMCM pgate pdb vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, pgate is driven
XMCG g34 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for leakage
XMCD ib_tl1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for leakage
.ends faite_translinear
