* FAITE current-starved ring
.subckt faite_ring vdd vcore vss pd pdb vref iout ib_ring fout

* IOUT input diode and copy to the nfet side
* The mirrors are lvt with L = 4, so the diode stays above 4kT/q at ff_hot and leaves iout headroom at ss_cold.
XPD1 iout iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ diode unit 1 of 4
XPD2 iout iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ diode unit 2 of 4
XPD3 iout iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ diode unit 3 of 4
XPD4 iout iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ diode unit 4 of 4
XPDC ng iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one unit, IOUT/4
XND ng ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of a stage sink, so sinks get IOUT/2

* five starved stages
XPS1A sp1 iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two units, IOUT/2
XPS1B sp1 iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two units, IOUT/2
XPI1 n1 n5 sp1 rail sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide enough for 180 nA at ss_cold
XNI1 n1 n5 sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, low leakage at 100 C
XNS1A sn1 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, IOUT/2
XNS1B sn1 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, IOUT/2
XCL1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ 420 fF sets f per ampere

XPS2A sp2 iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two units, IOUT/2
XPS2B sp2 iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two units, IOUT/2
XPI2 n2 n1 sp2 rail sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide enough for 180 nA at ss_cold
XNI2 n2 n1 sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, low leakage at 100 C
XNS2A sn2 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, IOUT/2
XNS2B sn2 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, IOUT/2
XCL2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ 420 fF sets f per ampere

XPS3A sp3 iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two units, IOUT/2
XPS3B sp3 iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two units, IOUT/2
XPI3 n3 n2 sp3 rail sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide enough for 180 nA at ss_cold
XNI3 n3 n2 sn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, low leakage at 100 C
XNS3A sn3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, IOUT/2
XNS3B sn3 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, IOUT/2
XCL3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ 420 fF sets f per ampere

XPS4A sp4 iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two units, IOUT/2
XPS4B sp4 iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two units, IOUT/2
XPI4 n4 n3 sp4 rail sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide enough for 180 nA at ss_cold
XNI4 n4 n3 sn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, low leakage at 100 C
XNS4A sn4 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, IOUT/2
XNS4B sn4 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, IOUT/2
XCL4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ 420 fF sets f per ampere

XPS5A sp5 iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two units, IOUT/2
XPS5B sp5 iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ two units, IOUT/2
XPI5 n5 n4 sp5 rail sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide enough for 180 nA at ss_cold
XNI5 n5 n4 sn5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, low leakage at 100 C
XNS5A sn5 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, IOUT/2
XNS5B sn5 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, IOUT/2
XCL5 n5 vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ 420 fF sets f per ampere

* power-down clamps
* Odd nodes are held low and even nodes high, so that only the first stage is out of step when pd falls
* and the ring never starts from its balance point.
XOFFI iout pdb rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XOFFN ng pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XH1 n1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little leakage on the ring at 100 C
XH2 n2 pdb rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as XH1
XH3 n3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as XH1
XH4 n4 pdb rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as XH1
XH5 n5 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as XH1

* ib_ring input
XNB ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ two units, 25 nA each
XOFFB ib_ring pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch

* ring rail at twice vref
* The OTA tail follows IOUT, so its gm keeps a fixed ratio to the pass device's gm over the whole range
* of IOUT and the Miller loop keeps its margin. The small fixed tail and the 25 nA bleed hold the loop
* at the lowest IOUT.
XPASS rail og vcore vcore sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.8 uA with 0.17 V across from vcore at ss_cold
XOTA1 og vref ts vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for tail headroom at 0.6 V
XOTA2 od mid ts vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XOTA1
XOTL1 og od vcore vcore sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror load
XOTL2 od od vcore vcore sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XOTL1
XTAIL1 ts ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, IOUT/4
XTAIL0 ts ib_ring vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, a few nA floor
XBLEED pr ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 25 nA minimum load
XPR pr pr rail rail sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the bleed's diode, biases the Schmitt's 25 nA
XDIVT mid mid rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, body at source in its own well
XDIVB divb divb mid mid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XDIVT
XDIVS divb pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XCC rail og sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF Miller, half the rail cap
XCR rail vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF keeps the second pole above unity gain
* In power-down the rail is tied to vcore, which is vdd then, with every load off, so the held ring nodes are
* defined. The pass device is held off, which keeps the OTA pair from being run backwards into a clamp.
XOFFP og pdb vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XOFFR rail pdb vcore vcore sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the rail caps at vcore

* Schmitt trigger on the rail, input on n5
* It reads a 420 fF ring node directly, so its own edge cannot push the input back across a threshold.
* Its supply, feedback devices included, is limited to 25 nA, because a free Schmitt drew up to 1 uA
* while n5 crossed and moved the rail by 0.13 V at 3 nA. A limit that followed IOUT left its output
* too slow at 0.12 nA, and the level shifter then chattered on the slow edge.
XSH sh pr rail rail sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 25 nA
XSN1 smn n5 sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked pair
XSN2 sch n5 smn vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XSN1
XSNF sh sch smn vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback, raises the rising threshold
XSP1 smp n5 sh rail sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider than XSN1 to offset the weaker pfet
XSP2 sch n5 smp rail sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSP1
XSPF sf sch smp rail sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback, lowers the falling threshold
XSF sf ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 25 nA

* complement on the rail, limited to 25 nA
XCH ch pr rail rail sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
XCP schb sch ch rail sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, small gate on sch
XCN schb sch cf vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XCP
XCF cf ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit

* Hold sch high and schb low in power-down, when the starving mirrors are off, so fout is low.
XOFFS sch pdb rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little leakage at 100 C
XOFFC schb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XOFFS

* level shift to vdd
XLN1 lsa sch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong against the pfet at 1.2 V gate drive
XLN2 lsb schb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XLN1
XLP1 lsa lsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak cross-coupled load
XLP2 lsb lsa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XLP1

* output buffer
XBP fb lsa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sharpens the level shifter's edge
XBN fb lsa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XBP
XOP fout fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ sub-ns edges into clkbuf and 20 fF
XON fout fb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.92 ps=1.92 $ as XOP
.ends
