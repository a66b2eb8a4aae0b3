* FAITE ladder reference loop
.subckt faite_ladder_ref vcore vss pd pdb vref ib_ladref fb rtop ifoot

* bias, 100 nA in
XMbias1 ib_ladref ib_ladref vcore vcore sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference, half of the pin current
XMbias2 ib_ladref ib_ladref vcore vcore sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference, other half
XMcopy nb ib_ladref vcore vcore sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of a unit, about 10 nA
XMnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail reference
XMtail ntail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as XMnd
XMvbias vb ib_ladref vcore vcore sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMcopy, into XMvb

* self-cascode input pair, output on the vref side
* The pair is NMOS low VT, because a PMOS pair at 0.6 V leaves its tail no room at ss_cold.
* The pass device inverts, so fb drives the diode side of the load.
XMa xa vref ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, 32 um2 for matching
XMat vg vref xa vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ 64 times the bottom W/L, raises the output resistance
XMb xb fb ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMa
XMbt na fb xb vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ matches XMat

* self-cascode mirror load
XMc xc2 na vcore vcore sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low VT at low density, so na sits near vg
XMct na na xc2 vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 times the bottom W/L, small area keeps the mirror pole high
XMd xd2 na vcore vcore sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMc
XMdt vg na xd2 vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMct

* dominant pole
* The capacitor returns to vcore, so the pass gate follows rail ripple above the loop's crossing.
XCc vg vcore sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.3 pF, crossing near 20 kHz

* pass device and its copy
* A PMOS pass device replaces the nfet follower and its pfet diode. At 1.37 V and ss_cold even a
* weak-inversion diode took 0.66 V and left the follower 0.1 V, while the pass device keeps 0.77 V
* and its copy sits at almost the same drain level.
XPb xp vg vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion holds the stage gain to about 4 for the phase margin
XPt rtop vg xp vcore sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 times the bottom W/L
XPbc xc vg vcore vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XPb
XPtc g vg xc vcore sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XPt

* start-up kick
* The OTA slews the pass gate from vcore at about 3 mV/us, so XMk adds 80 nA until the copy
* current lifts g and XMkn pulls kg low.
XMkp kg ib_ladref vcore vcore sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMcopy, about 10 nA
XMkn kg g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns XMkp once the copy carries a few percent of I_R
XMk vg kg kk vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XMkl kk nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ eight times XMnd, limits the kick

* R0, 150 units to vss
XR1 rtop r1 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR7 r6 r7 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR8 r7 r8 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR9 r8 r9 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR10 r9 r10 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR11 r10 r11 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR12 r11 r12 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR13 r12 r13 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR14 r13 r14 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR15 r14 r15 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR16 r15 r16 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR17 r16 r17 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR18 r17 r18 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR19 r18 r19 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR20 r19 r20 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR21 r20 r21 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR22 r21 r22 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR23 r22 r23 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR24 r23 r24 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR25 r24 r25 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR26 r25 r26 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR27 r26 r27 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR28 r27 r28 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR29 r28 r29 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR30 r29 r30 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR31 r30 r31 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR32 r31 r32 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR33 r32 r33 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR34 r33 r34 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR35 r34 r35 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR36 r35 r36 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR37 r36 r37 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR38 r37 r38 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR39 r38 r39 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR40 r39 r40 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR41 r40 r41 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR42 r41 r42 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR43 r42 r43 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR44 r43 r44 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR45 r44 r45 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR46 r45 r46 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR47 r46 r47 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR48 r47 r48 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR49 r48 r49 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR50 r49 r50 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR51 r50 r51 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR52 r51 r52 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR53 r52 r53 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR54 r53 r54 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR55 r54 r55 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR56 r55 r56 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR57 r56 r57 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR58 r57 r58 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR59 r58 r59 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR60 r59 r60 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR61 r60 r61 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR62 r61 r62 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR63 r62 r63 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR64 r63 r64 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR65 r64 r65 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR66 r65 r66 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR67 r66 r67 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR68 r67 r68 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR69 r68 r69 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR70 r69 r70 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR71 r70 r71 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR72 r71 r72 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR73 r72 r73 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR74 r73 r74 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR75 r74 r75 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR76 r75 r76 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR77 r76 r77 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR78 r77 r78 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR79 r78 r79 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR80 r79 r80 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR81 r80 r81 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR82 r81 r82 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR83 r82 r83 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR84 r83 r84 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR85 r84 r85 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR86 r85 r86 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR87 r86 r87 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR88 r87 r88 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR89 r88 r89 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR90 r89 r90 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR91 r90 r91 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR92 r91 r92 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR93 r92 r93 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR94 r93 r94 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR95 r94 r95 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR96 r95 r96 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR97 r96 r97 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR98 r97 r98 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR99 r98 r99 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR100 r99 r100 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR101 r100 r101 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR102 r101 r102 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR103 r102 r103 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR104 r103 r104 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR105 r104 r105 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR106 r105 r106 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR107 r106 r107 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR108 r107 r108 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR109 r108 r109 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR110 r109 r110 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR111 r110 r111 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR112 r111 r112 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR113 r112 r113 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR114 r113 r114 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR115 r114 r115 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR116 r115 r116 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR117 r116 r117 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR118 r117 r118 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR119 r118 r119 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR120 r119 r120 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR121 r120 r121 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR122 r121 r122 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR123 r122 r123 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR124 r123 r124 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR125 r124 r125 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR126 r125 r126 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR127 r126 r127 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR128 r127 r128 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR129 r128 r129 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR130 r129 r130 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR131 r130 r131 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR132 r131 r132 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR133 r132 r133 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR134 r133 r134 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR135 r134 r135 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR136 r135 r136 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR137 r136 r137 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR138 r137 r138 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR139 r138 r139 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR140 r139 r140 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR141 r140 r141 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR142 r141 r142 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR143 r142 r143 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR144 r143 r144 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR145 r144 r145 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR146 r145 r146 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR147 r146 r147 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR148 r147 r148 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR149 r148 r149 vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit
XR150 r149 vss vss sky130_fd_pr__res_high_po w=0.69 l=15.9 $ project unit

* foot sink, regulated cascode
* A plain mirror loses about 1% at a 0.15 V foot at 100 C in weak inversion, so the output
* cascode is driven to hold XNbs at XNb's drain level.
XNb xn g vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ regular VT under a low-VT top holds xn near 0.1 V
XNt g g xn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets xn from the threshold difference
XNbs xs g vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XNb
XNts ifoot gc xs vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ wide, carries I_R with 30 mV across it

* common-gate amplifier, xs onto xn
* The sensing devices are NMOS, because a pfet's gate-to-well capacitance on xs carries vcore
* ripple straight into ifoot.
XMvb vb vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of XMs, 2 to 13 nA a side
XMs ms vb xs vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, for offset
XMst ds vb ms vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 times the bottom W/L, for gain
XMn mn vb xn vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMs
XMnt gc vb mn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMst
XPms ps ds vcore vcore sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, inverts xs into gc
XPmst ds ds ps vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 times the bottom W/L, for gain
XPmn pn ds vcore vcore sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XPms
XPmnt gc ds pn vcore sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XPmst
XCgc gc vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.4 pF, dominant pole of the foot loop
XCg g vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, shunts ripple from the copy's drain

* power-down clamps
* Diode nodes left to drain through subthreshold current drew about 1 nA for tens of
* microseconds after pd, so na and ds are clamped to vcore as well.
XMpdb ib_ladref pdb vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, long L for low leakage
XMpdt nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ turns the tail off
XMpdg vg pdb vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ turns the pass device and its copy off
XMpda na pdb vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ load diode
XMpdn g pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ releases ifoot
XMpdc gc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ turns the foot cascode off
XMpdv vb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ turns the common-gate pair off
XMpds ds pdb vcore vcore sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ amplifier's mirror diode

* estimated wire loads
Cwire_vg vg vss 5f
Cwire_rtop rtop vss 10f
.ends faite_ladder_ref
