* FAITE regulated core rail
.subckt faite_rail vdd vss pd pdb vref ib_rail vcore

* pass device and its mirror diode
* The error amplifier's current sets the diode, so the pass gate is held to vdd by the diode and by the
* pass device's own gate capacitance, and ripple on vdd does not reach its gate-source voltage.
XPASS vcore pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 8 uA with 0.22 V across at ss_cold, gate area small for the pg pole
XMD pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1/45 of the pass current, within the power budget at 8 uA

* output transconductor into the diode
XM5 m5 x s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak inversion at 20 to 170 nA
XM5C pg x m5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ self-cascode, keeps vdd on pg out of XM5's drain current

* error amplifier on vcore, tail from ib_rail
XM1 m1 vref ib_rail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low VT leaves the bias sink 0.1 V at ss_cold, small gate on fb
XM1C d1 vref m1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sixteen times the W/L, self-cascode
XM2 m2 fb ib_rail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM1
XM2C x fb m2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM1C
XM3 m3 d1 vcore vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, keeps the mirror pole near 8 MHz
XM3C d1 d1 m3 vcore sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ self-cascode, holds the offset under 1 mV at ff_hot
XM4 m4 d1 vcore vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XM3
XM4C x d1 m4 vcore sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XM3C

* lag-lead on the amplifier output, 1.6 MOhm and 3.2 pF
XRZ1 x xr1 vss sky130_fd_pr__res_high_po w=0.35 l=114 $ minimum width, least capacitance per ohm
XRZ2 xr1 xr2 vss sky130_fd_pr__res_high_po w=0.35 l=114 $ same unit
XRZ3 xr2 xr3 vss sky130_fd_pr__res_high_po w=0.35 l=114 $ same unit
XRZ4 xr3 xr4 vss sky130_fd_pr__res_high_po w=0.35 l=114 $ same unit
XRZ5 xr4 xr5 vss sky130_fd_pr__res_high_po w=0.35 l=114 $ same unit
XRZ6 xr5 xr6 vss sky130_fd_pr__res_high_po w=0.35 l=114 $ same unit
XRZ7 xr6 xr7 vss sky130_fd_pr__res_high_po w=0.35 l=114 $ same unit
XRZ8 xr7 xr8 vss sky130_fd_pr__res_high_po w=0.35 l=114 $ same unit
XRZ9 xr8 xr9 vss sky130_fd_pr__res_high_po w=0.35 l=114 $ same unit
XRZ10 xr9 xr10 vss sky130_fd_pr__res_high_po w=0.35 l=114 $ same unit
XRZ11 xr10 xr11 vss sky130_fd_pr__res_high_po w=0.35 l=114 $ same unit
XRZ12 xr11 xr12 vss sky130_fd_pr__res_high_po w=0.35 l=114 $ same unit
XRZ13 xr12 xr13 vss sky130_fd_pr__res_high_po w=0.35 l=114 $ same unit
XRZ14 xr13 xr14 vss sky130_fd_pr__res_high_po w=0.35 l=114 $ same unit
XRZ15 xr14 xc vss sky130_fd_pr__res_high_po w=0.35 l=114 $ same unit
XCC xc vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, zero near 31 kHz, small enough for 40 dB at 10 kHz

* feedback divider
* Seven equal low-VT diodes, each in its own well with its body on its source, divide by exactly 3/7 with no
* resistor. A resistive divider at a current the budget allows would need about 28 MOhm of res_high_po.
* The stack carries only pA at ss_cold, so the 3:4 capacitive divider sets fb above a few Hz there and in
* every transient.
XP7 n6 n6 vs vs sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 nA at tt, 40 nA at ff_hot
XP6 n5 n5 n6 n6 sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XP7
XP5 n4 n4 n5 n5 sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XP7
XP4 fb fb n4 n4 sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XP7
XP3 n2 n2 fb fb sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XP7
XP2 n1 n1 n2 n2 sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XP7
XP1 vss vss n1 n1 sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XP7
XCT1 vs fb sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ unit
XCT2 vs fb sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ unit
XCT3 vs fb sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ unit
XCB1 fb vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ unit
XCB2 fb vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ unit
XCB3 fb vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ unit
XCB4 fb vss sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2 $ unit less the gates and wells on fb

* decoupling, MOS under the MIM
XCD vcore vss sky130_fd_pr__cap_mim_m3_1 w=68 l=68 $ 9 pF
XMCD1 vss vcore vss vss sky130_fd_pr__nfet_01v8 w=76 l=20 ad=22.04 as=22.04 pd=152.58 ps=152.58 $ 13 pF
XMCD2 vss vcore vss vss sky130_fd_pr__nfet_01v8 w=76 l=20 ad=22.04 as=22.04 pd=152.58 ps=152.58 $ 13 pF
XMCD3 vss vcore vss vss sky130_fd_pr__nfet_01v8 w=76 l=20 ad=22.04 as=22.04 pd=152.58 ps=152.58 $ 13 pF

* descent assist
* While vcore comes down from vdd after power-down, fb sits far above vref, XM1 carries almost nothing and dq
* falls, so XMDS discharges the rail in a few microseconds. At 2 uA alone the descent took 14 us, long enough
* for the amplifier to wind down and let vcore dip to 1.26 V at ff_hot.
XM2X dq fb ib_rail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ takes about 4% of the tail
XMQ dq d1 vcore vcore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 11 nA in saturation, three times XM2X's
XMDS vss dq vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of uA when on

* start-up
* A rail near zero leaves the amplifier without supply. su then rises and XSU pulls the pass gate down until
* fb passes the low-VT threshold of XSUN.
XSU pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ several uA of gate drive
XSUP su vcore vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, pA with vcore at 1.4 V
XSUN su fb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds su low once fb is up

* power-down
* In power-down vs and fb are held at vss, so the capacitive divider holds no charge and gives fb = 3/7 vcore
* the moment pd falls. x and d1 are held at vcore, so the pass device starts fully on and vcore comes down from
* vdd without a dip.
XS1 pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass device off
XS2 vcore pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ties vcore to vdd
XS3 x pdb vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, on a nA node
XS3B d1 pdb vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, keeps XM4 off with x high
XS4 s5 pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts XM5, whose gate is high
XS5 vs pd vcore vcore sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ connects the divider, under 0.5 mV drop at ff_hot
XS6 vs pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little leakage at 100 C
XS7 fb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, beside a stack of pA at ss_cold
XS9 dq pdb vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps XMDS off
XSUO su pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps XSU off

* wire estimates
Cwire_pg pg vss 10f
Cwire_x x vss 5f
Cwire_d1 d1 vss 5f
Cwire_fb fb vss 5f
.ends faite_rail
