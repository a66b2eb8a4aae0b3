* FAITE analog top level
.subckt faite_analog vdd vss iref vref pd tap0 tap1 tap2 tap3 tap4 tap5 fout
xrail vdd vss pd pdb vref ib_rail vcore faite_rail
xbias vdd vcore vss iref pd pdb pdbc vga ib_tl1 ib_tlr ib_servo ib_ladref ib_ring ib_rail faite_bias
xladref vcore vss pd pdbc vref ib_ladref rtop rtop foot faite_ladder_ref
xservo vcore vss pd pdbc ib_servo vga gl gl faite_servo
xladder vcore vss pd pdbc gl foot tap0 tap1 tap2 tap3 tap4 tap5 vtap faite_ladder
xpair vss vga vtap id2 faite_pair
xtl vcore vss pd pdbc id2 ib_tl1 ib_tlr iout faite_translinear
xring vdd vcore vss pd pdbc vref iout ib_ring fout faite_ring

* wire estimates between blocks
Cwire_vga vga vss 10f
Cwire_gl gl vss 20f
Cwire_vtap vtap vss 20f
Cwire_foot foot vss 20f
Cwire_id2 id2 vss 10f
Cwire_iout iout vss 10f
Cwire_pdb pdb vss 5f
Cwire_pdbc pdbc vss 20f
Cwire_vcore vcore vss 50f
Cwire_ib_rail ib_rail vss 5f
.ends faite_analog
