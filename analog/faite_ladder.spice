* FAITE tap ladder
.subckt faite_ladder vcore vss pd pdb gl foot tap0 tap1 tap2 tap3 tap4 tap5 vtap

* offset, 25 units from the gate line to tap 0
XRO0 gl o1 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO1 o1 o2 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO2 o2 o3 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO3 o3 o4 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO4 o4 o5 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO5 o5 o6 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO6 o6 o7 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO7 o7 o8 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO8 o8 o9 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO9 o9 o10 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO10 o10 o11 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO11 o11 o12 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO12 o12 o13 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO13 o13 o14 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO14 o14 o15 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO15 o15 o16 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO16 o16 o17 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO17 o17 o18 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO18 o18 o19 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO19 o19 o20 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO20 o20 o21 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO21 o21 o22 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO22 o22 o23 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO23 o23 o24 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRO24 o24 n0 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit

* tap units, 4 mV each at 0.5 uA
XRT0 n0 n1 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT1 n1 n2 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT2 n2 n3 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT3 n3 n4 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT4 n4 n5 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT5 n5 n6 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT6 n6 n7 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT7 n7 n8 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT8 n8 n9 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT9 n9 n10 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT10 n10 n11 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT11 n11 n12 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT12 n12 n13 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT13 n13 n14 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT14 n14 n15 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT15 n15 n16 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT16 n16 n17 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT17 n17 n18 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT18 n18 n19 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT19 n19 n20 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT20 n20 n21 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT21 n21 n22 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT22 n22 n23 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT23 n23 n24 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT24 n24 n25 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT25 n25 n26 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT26 n26 n27 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT27 n27 n28 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT28 n28 n29 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT29 n29 n30 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT30 n30 n31 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT31 n31 n32 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT32 n32 n33 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT33 n33 n34 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT34 n34 n35 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT35 n35 n36 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT36 n36 n37 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT37 n37 n38 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT38 n38 n39 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT39 n39 n40 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT40 n40 n41 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT41 n41 n42 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT42 n42 n43 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT43 n43 n44 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT44 n44 n45 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT45 n45 n46 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT46 n46 n47 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT47 n47 n48 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT48 n48 n49 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT49 n49 n50 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT50 n50 n51 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT51 n51 n52 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT52 n52 n53 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT53 n53 n54 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT54 n54 n55 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT55 n55 n56 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT56 n56 n57 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT57 n57 n58 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT58 n58 n59 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT59 n59 n60 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT60 n60 n61 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT61 n61 n62 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT62 n62 n63 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit
XRT63 n63 foot vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ 8 kOhm unit

* tap buffers on the core rail
* The pins come from logic on vdd. Two inverters on vcore give the select gates levels that carry none of
* vdd's ripple, which the tree would otherwise rectify into vtap.
XMIP0 tapb0 tap0 vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, off with a vdd-level input
XMIN0 tapb0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMJP0 tapi0 tapb0 vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMJN0 tapi0 tapb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMIP1 tapb1 tap1 vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, off with a vdd-level input
XMIN1 tapb1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMJP1 tapi1 tapb1 vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMJN1 tapi1 tapb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMIP2 tapb2 tap2 vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, off with a vdd-level input
XMIN2 tapb2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMJP2 tapi2 tapb2 vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMJN2 tapi2 tapb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMIP3 tapb3 tap3 vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, off with a vdd-level input
XMIN3 tapb3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMJP3 tapi3 tapb3 vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMJN3 tapi3 tapb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMIP4 tapb4 tap4 vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, off with a vdd-level input
XMIN4 tapb4 tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMJP4 tapi4 tapb4 vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMJN4 tapi4 tapb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMIP5 tapb5 tap5 vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static, off with a vdd-level input
XMIN5 tapb5 tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMJP5 tapi5 tapb5 vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static
XMJN5 tapi5 tapb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static

* select tree, one transmission-gate pair per node and level
* The nfets are low-VT, so that a 1.4 V gate still turns them on at mid-rail at ss, -20 C. An off switch's
* gate lies below its mid-rail nodes, which keeps its leakage at the regular devices' level.
XSN0_0a n0 tapb0 m0_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_0a n0 tapi0 m0_0 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_0b n1 tapi0 m0_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_0b n1 tapb0 m0_0 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_1a n2 tapb0 m0_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_1a n2 tapi0 m0_1 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_1b n3 tapi0 m0_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_1b n3 tapb0 m0_1 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_2a n4 tapb0 m0_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_2a n4 tapi0 m0_2 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_2b n5 tapi0 m0_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_2b n5 tapb0 m0_2 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_3a n6 tapb0 m0_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_3a n6 tapi0 m0_3 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_3b n7 tapi0 m0_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_3b n7 tapb0 m0_3 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_4a n8 tapb0 m0_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_4a n8 tapi0 m0_4 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_4b n9 tapi0 m0_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_4b n9 tapb0 m0_4 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_5a n10 tapb0 m0_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_5a n10 tapi0 m0_5 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_5b n11 tapi0 m0_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_5b n11 tapb0 m0_5 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_6a n12 tapb0 m0_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_6a n12 tapi0 m0_6 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_6b n13 tapi0 m0_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_6b n13 tapb0 m0_6 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_7a n14 tapb0 m0_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_7a n14 tapi0 m0_7 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_7b n15 tapi0 m0_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_7b n15 tapb0 m0_7 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_8a n16 tapb0 m0_8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_8a n16 tapi0 m0_8 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_8b n17 tapi0 m0_8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_8b n17 tapb0 m0_8 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_9a n18 tapb0 m0_9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_9a n18 tapi0 m0_9 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_9b n19 tapi0 m0_9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_9b n19 tapb0 m0_9 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_10a n20 tapb0 m0_10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_10a n20 tapi0 m0_10 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_10b n21 tapi0 m0_10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_10b n21 tapb0 m0_10 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_11a n22 tapb0 m0_11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_11a n22 tapi0 m0_11 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_11b n23 tapi0 m0_11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_11b n23 tapb0 m0_11 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_12a n24 tapb0 m0_12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_12a n24 tapi0 m0_12 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_12b n25 tapi0 m0_12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_12b n25 tapb0 m0_12 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_13a n26 tapb0 m0_13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_13a n26 tapi0 m0_13 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_13b n27 tapi0 m0_13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_13b n27 tapb0 m0_13 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_14a n28 tapb0 m0_14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_14a n28 tapi0 m0_14 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_14b n29 tapi0 m0_14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_14b n29 tapb0 m0_14 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_15a n30 tapb0 m0_15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_15a n30 tapi0 m0_15 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_15b n31 tapi0 m0_15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_15b n31 tapb0 m0_15 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_16a n32 tapb0 m0_16 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_16a n32 tapi0 m0_16 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_16b n33 tapi0 m0_16 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_16b n33 tapb0 m0_16 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_17a n34 tapb0 m0_17 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_17a n34 tapi0 m0_17 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_17b n35 tapi0 m0_17 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_17b n35 tapb0 m0_17 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_18a n36 tapb0 m0_18 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_18a n36 tapi0 m0_18 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_18b n37 tapi0 m0_18 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_18b n37 tapb0 m0_18 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_19a n38 tapb0 m0_19 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_19a n38 tapi0 m0_19 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_19b n39 tapi0 m0_19 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_19b n39 tapb0 m0_19 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_20a n40 tapb0 m0_20 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_20a n40 tapi0 m0_20 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_20b n41 tapi0 m0_20 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_20b n41 tapb0 m0_20 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_21a n42 tapb0 m0_21 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_21a n42 tapi0 m0_21 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_21b n43 tapi0 m0_21 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_21b n43 tapb0 m0_21 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_22a n44 tapb0 m0_22 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_22a n44 tapi0 m0_22 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_22b n45 tapi0 m0_22 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_22b n45 tapb0 m0_22 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_23a n46 tapb0 m0_23 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_23a n46 tapi0 m0_23 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_23b n47 tapi0 m0_23 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_23b n47 tapb0 m0_23 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_24a n48 tapb0 m0_24 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_24a n48 tapi0 m0_24 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_24b n49 tapi0 m0_24 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_24b n49 tapb0 m0_24 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_25a n50 tapb0 m0_25 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_25a n50 tapi0 m0_25 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_25b n51 tapi0 m0_25 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_25b n51 tapb0 m0_25 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_26a n52 tapb0 m0_26 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_26a n52 tapi0 m0_26 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_26b n53 tapi0 m0_26 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_26b n53 tapb0 m0_26 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_27a n54 tapb0 m0_27 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_27a n54 tapi0 m0_27 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_27b n55 tapi0 m0_27 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_27b n55 tapb0 m0_27 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_28a n56 tapb0 m0_28 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_28a n56 tapi0 m0_28 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_28b n57 tapi0 m0_28 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_28b n57 tapb0 m0_28 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_29a n58 tapb0 m0_29 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_29a n58 tapi0 m0_29 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_29b n59 tapi0 m0_29 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_29b n59 tapb0 m0_29 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_30a n60 tapb0 m0_30 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_30a n60 tapi0 m0_30 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_30b n61 tapi0 m0_30 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_30b n61 tapb0 m0_30 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_31a n62 tapb0 m0_31 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP0_31a n62 tapi0 m0_31 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN0_31b n63 tapi0 m0_31 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP0_31b n63 tapb0 m0_31 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_0a m0_0 tapb1 m1_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_0a m0_0 tapi1 m1_0 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_0b m0_1 tapi1 m1_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_0b m0_1 tapb1 m1_0 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_1a m0_2 tapb1 m1_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_1a m0_2 tapi1 m1_1 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_1b m0_3 tapi1 m1_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_1b m0_3 tapb1 m1_1 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_2a m0_4 tapb1 m1_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_2a m0_4 tapi1 m1_2 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_2b m0_5 tapi1 m1_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_2b m0_5 tapb1 m1_2 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_3a m0_6 tapb1 m1_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_3a m0_6 tapi1 m1_3 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_3b m0_7 tapi1 m1_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_3b m0_7 tapb1 m1_3 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_4a m0_8 tapb1 m1_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_4a m0_8 tapi1 m1_4 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_4b m0_9 tapi1 m1_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_4b m0_9 tapb1 m1_4 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_5a m0_10 tapb1 m1_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_5a m0_10 tapi1 m1_5 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_5b m0_11 tapi1 m1_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_5b m0_11 tapb1 m1_5 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_6a m0_12 tapb1 m1_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_6a m0_12 tapi1 m1_6 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_6b m0_13 tapi1 m1_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_6b m0_13 tapb1 m1_6 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_7a m0_14 tapb1 m1_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_7a m0_14 tapi1 m1_7 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_7b m0_15 tapi1 m1_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_7b m0_15 tapb1 m1_7 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_8a m0_16 tapb1 m1_8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_8a m0_16 tapi1 m1_8 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_8b m0_17 tapi1 m1_8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_8b m0_17 tapb1 m1_8 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_9a m0_18 tapb1 m1_9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_9a m0_18 tapi1 m1_9 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_9b m0_19 tapi1 m1_9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_9b m0_19 tapb1 m1_9 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_10a m0_20 tapb1 m1_10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_10a m0_20 tapi1 m1_10 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_10b m0_21 tapi1 m1_10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_10b m0_21 tapb1 m1_10 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_11a m0_22 tapb1 m1_11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_11a m0_22 tapi1 m1_11 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_11b m0_23 tapi1 m1_11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_11b m0_23 tapb1 m1_11 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_12a m0_24 tapb1 m1_12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_12a m0_24 tapi1 m1_12 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_12b m0_25 tapi1 m1_12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_12b m0_25 tapb1 m1_12 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_13a m0_26 tapb1 m1_13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_13a m0_26 tapi1 m1_13 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_13b m0_27 tapi1 m1_13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_13b m0_27 tapb1 m1_13 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_14a m0_28 tapb1 m1_14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_14a m0_28 tapi1 m1_14 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_14b m0_29 tapi1 m1_14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_14b m0_29 tapb1 m1_14 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_15a m0_30 tapb1 m1_15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP1_15a m0_30 tapi1 m1_15 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1_15b m0_31 tapi1 m1_15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP1_15b m0_31 tapb1 m1_15 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_0a m1_0 tapb2 m2_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP2_0a m1_0 tapi2 m2_0 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_0b m1_1 tapi2 m2_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP2_0b m1_1 tapb2 m2_0 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_1a m1_2 tapb2 m2_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP2_1a m1_2 tapi2 m2_1 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_1b m1_3 tapi2 m2_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP2_1b m1_3 tapb2 m2_1 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_2a m1_4 tapb2 m2_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP2_2a m1_4 tapi2 m2_2 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_2b m1_5 tapi2 m2_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP2_2b m1_5 tapb2 m2_2 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_3a m1_6 tapb2 m2_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP2_3a m1_6 tapi2 m2_3 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_3b m1_7 tapi2 m2_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP2_3b m1_7 tapb2 m2_3 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_4a m1_8 tapb2 m2_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP2_4a m1_8 tapi2 m2_4 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_4b m1_9 tapi2 m2_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP2_4b m1_9 tapb2 m2_4 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_5a m1_10 tapb2 m2_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP2_5a m1_10 tapi2 m2_5 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_5b m1_11 tapi2 m2_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP2_5b m1_11 tapb2 m2_5 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_6a m1_12 tapb2 m2_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP2_6a m1_12 tapi2 m2_6 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_6b m1_13 tapi2 m2_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP2_6b m1_13 tapb2 m2_6 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_7a m1_14 tapb2 m2_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP2_7a m1_14 tapi2 m2_7 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2_7b m1_15 tapi2 m2_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP2_7b m1_15 tapb2 m2_7 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN3_0a m2_0 tapb3 m3_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP3_0a m2_0 tapi3 m3_0 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN3_0b m2_1 tapi3 m3_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP3_0b m2_1 tapb3 m3_0 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN3_1a m2_2 tapb3 m3_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP3_1a m2_2 tapi3 m3_1 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN3_1b m2_3 tapi3 m3_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP3_1b m2_3 tapb3 m3_1 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN3_2a m2_4 tapb3 m3_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP3_2a m2_4 tapi3 m3_2 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN3_2b m2_5 tapi3 m3_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP3_2b m2_5 tapb3 m3_2 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN3_3a m2_6 tapb3 m3_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP3_3a m2_6 tapi3 m3_3 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN3_3b m2_7 tapi3 m3_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP3_3b m2_7 tapb3 m3_3 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN4_0a m3_0 tapb4 m4_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP4_0a m3_0 tapi4 m4_0 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN4_0b m3_1 tapi4 m4_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP4_0b m3_1 tapb4 m4_0 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN4_1a m3_2 tapb4 m4_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP4_1a m3_2 tapi4 m4_1 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN4_1b m3_3 tapi4 m4_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP4_1b m3_3 tapb4 m4_1 vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN5_0a m4_0 tapb5 vtap vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, low VT to conduct at mid-rail from a 1.4 V gate
XSP5_0a m4_0 tapi5 vtap vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN5_0b m4_1 tapi5 vtap vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSP5_0b m4_1 tapb5 vtap vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* In power-down the tap is held at the gate line, so MB starts above its final current.
XMHN gl pd vtap vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, it leaks across dV at 100 C
XMHP gl pdb vtap vcore sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as XMHN

* wire estimates
Cwire_gl gl vss 10f
Cwire_vtap vtap vss 10f
Cwire_foot foot vss 5f
.ends faite_ladder
