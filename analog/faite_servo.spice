* FAITE gate-line servo amplifier
.subckt faite_servo vcore vss pd pdb ib_servo inp inn out

* bias mirror, 100 nA units
XMbias ib_servo ib_servo vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L, mirror reference
XMtail tail ib_servo vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as the reference
XMsink out ib_servo vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the loop alive before the ladder sink runs

* input pair
XM1 n1 inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 64 um2 gate area for matching, weak inversion
XM2 nm inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches XM1

* mirror load
XM3 nm nm vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VT keeps the pair 0.25 V above its tail at ss_cold
XM4 n1 nm vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM3

* output stage, twelve load units at the load density
XM5a out n1 vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit, so the density matches XM3 with the 500 nA ladder current added
XM5b out n1 vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
XM5c out n1 vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
XM5d out n1 vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
XM5e out n1 vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
XM5f out n1 vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
XM5g out n1 vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
XM5h out n1 vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
XM5i out n1 vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
XM5j out n1 vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
XM5k out n1 vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
XM5l out n1 vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit

* Miller compensation, bottom plate on the output
XCc n1 out sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF

* power-down clamps
XMpdb ib_servo pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, long L for low leakage
XMpdn n1 pdb vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ turns the output stage off
XMpdo out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the gate line at vss

* estimated wire loads
Cwire_n1 n1 vss 5f
Cwire_out out vss 10f
.ends faite_servo
