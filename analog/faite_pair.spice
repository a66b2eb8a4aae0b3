* FAITE sensing pair
* Unit nfet_01v8 W=11 L=1 in two fingers: MA is one unit, MB sixteen, so K = 16.
* W=11 keeps the ID2 drain node near 0.15 pF, which sets start-up at 0.8 nA.
.subckt faite_pair vss vga vtap id2

* MA, diode-connected, carries I1
XMA vga vga src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ one unit

* MB, sixteen units, drain to the translinear input
XMB0 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit
XMB1 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit
XMB2 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit
XMB3 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit
XMB4 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit
XMB5 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit
XMB6 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit
XMB7 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit
XMB8 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit
XMB9 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit
XMB10 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit
XMB11 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit
XMB12 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit
XMB13 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit
XMB14 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit
XMB15 id2 vtap src vss sky130_fd_pr__nfet_01v8 w=11 l=1 nf=2 ad=1.6 as=3.2 pd=6.1 ps=12.2 $ unit

* source raise, about 400 kOhm
* It lifts the tap and the ladder foot off vss at ff_hot, and a resistor does not rise at cold as a diode would.
XRS0 src rs1 vss sky130_fd_pr__res_high_po w=0.69 l=84 $ 40 kOhm
XRS1 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.69 l=84 $ 40 kOhm
XRS2 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.69 l=84 $ 40 kOhm
XRS3 rs3 rs4 vss sky130_fd_pr__res_high_po w=0.69 l=84 $ 40 kOhm
XRS4 rs4 rs5 vss sky130_fd_pr__res_high_po w=0.69 l=84 $ 40 kOhm
XRS5 rs5 rs6 vss sky130_fd_pr__res_high_po w=0.69 l=84 $ 40 kOhm
XRS6 rs6 rs7 vss sky130_fd_pr__res_high_po w=0.69 l=84 $ 40 kOhm
XRS7 rs7 rs8 vss sky130_fd_pr__res_high_po w=0.69 l=84 $ 40 kOhm
XRS8 rs8 rs9 vss sky130_fd_pr__res_high_po w=0.69 l=84 $ 40 kOhm
XRS9 rs9 vss vss sky130_fd_pr__res_high_po w=0.69 l=84 $ 40 kOhm
* The clamp only conducts at enable, when MB briefly carries K times I1.
XMK src src vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off below 0.4 V at 0.9 uA
.ends faite_pair
