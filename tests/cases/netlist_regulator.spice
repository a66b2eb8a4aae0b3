* regulator fragment for the loop-break tests
.subckt reg vdd vss rail og mid
XPASS rail og vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XCC rail og sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCR rail vss sky130_fd_pr__cap_mim_m3_1 w=22
+ l=22
XDIV mid mid rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16
XOTA og vref ts vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XTWIN1 rail og vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
C1 rail vss 2f
.ends
.subckt twin vdd rail og
XA rail og vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XB rail og vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
