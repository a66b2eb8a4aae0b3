ladder reference offset, foot copy and rail rejection at the core rail's limits
.include analog/faite_ladder_ref.spice

* core rail, with the AC term for the rejection runs
Vcore vcore_src 0 dc 1.4 ac 1
Vsup vcore_src vcore 0

* logic levels from vdd, enabled
Vdd vdd 0 {vdd}
Vpd pd_src 0 0
Rpd pd_src pd 1k
Vpdb pdb_src 0 {vdd}
Rpdb pdb_src pdb 1k

* reference and bias
Vref vref_src 0 {vref}
Rref vref_src vref 10k
Ibias ib 0 100n
Rbias ib 0 1T

* loop closed at the top level's tie
Xref vcore 0 pd pdb vref ib rtop rtop ifoot faite_ladder_ref

* ladder stand-in, 89 units fed from the servo level
Vservo feed_src 0 0.75
Vfeed feed_src feed 0
Xs1 feed s1 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs2 s1 s2 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs3 s2 s3 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs4 s3 s4 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs5 s4 s5 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs6 s5 s6 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs7 s6 s7 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs8 s7 s8 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs9 s8 s9 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs10 s9 s10 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs11 s10 s11 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs12 s11 s12 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs13 s12 s13 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs14 s13 s14 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs15 s14 s15 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs16 s15 s16 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs17 s16 s17 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs18 s17 s18 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs19 s18 s19 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs20 s19 s20 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs21 s20 s21 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs22 s21 s22 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs23 s22 s23 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs24 s23 s24 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs25 s24 s25 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs26 s25 s26 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs27 s26 s27 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs28 s27 s28 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs29 s28 s29 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs30 s29 s30 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs31 s30 s31 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs32 s31 s32 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs33 s32 s33 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs34 s33 s34 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs35 s34 s35 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs36 s35 s36 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs37 s36 s37 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs38 s37 s38 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs39 s38 s39 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs40 s39 s40 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs41 s40 s41 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs42 s41 s42 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs43 s42 s43 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs44 s43 s44 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs45 s44 s45 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs46 s45 s46 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs47 s46 s47 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs48 s47 s48 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs49 s48 s49 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs50 s49 s50 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs51 s50 s51 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs52 s51 s52 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs53 s52 s53 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs54 s53 s54 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs55 s54 s55 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs56 s55 s56 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs57 s56 s57 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs58 s57 s58 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs59 s58 s59 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs60 s59 s60 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs61 s60 s61 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs62 s61 s62 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs63 s62 s63 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs64 s63 s64 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs65 s64 s65 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs66 s65 s66 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs67 s66 s67 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs68 s67 s68 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs69 s68 s69 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs70 s69 s70 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs71 s70 s71 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs72 s71 s72 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs73 s72 s73 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs74 s73 s74 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs75 s74 s75 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs76 s75 s76 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs77 s76 s77 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs78 s77 s78 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs79 s78 s79 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs80 s79 s80 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs81 s80 s81 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs82 s81 s82 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs83 s82 s83 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs84 s83 s84 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs85 s84 s85 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs86 s85 s86 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs87 s86 s87 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs88 s87 s88 0 sky130_fd_pr__res_high_po w=0.69 l=15.9
Xs89 s88 foot 0 sky130_fd_pr__res_high_po w=0.69 l=15.9

* foot current probe
Vfoot foot ifoot 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rtop vref foot vfoot#branch xref.vg @m.xref.xpt.msky130_fd_pr__pfet_01v8_lvt[id]
set temperatures = ( )
set rails = ( )
set rtops = ( )
set vrefs = ( )
let offset_worst = 0
let copy_worst = 0
let rtop_ripple_worst = 0
let ifoot_ripple_worst = 0

foreach temperature -20 100
  option temp=$temperature
  foreach rail 1.37 1.43
    alter vcore dc=$rail
    alter vservo dc=0.75

    * offset at the servo's foot level
    op
    let offset = 1000*abs(v(rtop) - v(vref))
    set ifoot_dc = "$&i(vfoot)"
    set temperatures = ( $temperatures "($temperature)" )
    set rails = ( $rails $rail )
    set rtops = ( $rtops "$&v(rtop)" )
    set vrefs = ( $vrefs "$&v(vref)" )
    echo "case $temperature C, vcore $rail V: offset_mv $&offset, vg_v $&v(xref.vg)"
    if offset > offset_worst
      let offset_worst = offset
    end

    * foot copy over 0.15 to 0.7 V, ends included
    dc vservo 0.4 1.15 0.005
    let ir = abs(@m.xref.xpt.msky130_fd_pr__pfet_01v8_lvt[id])
    let err = 100*abs(i(vfoot) - ir)/ir
    let inside = (v(foot) ge 0.15) * (v(foot) le 0.7)
    let copy = vecmax(err*inside)
    let copy_error_foot_015_pct = 999
    let copy_error_foot_070_pct = 999
    meas dc copy_error_foot_015_pct find err when v(foot)=0.15
    meas dc copy_error_foot_070_pct find err when v(foot)=0.7
    if copy_error_foot_015_pct > copy
      let copy = copy_error_foot_015_pct
    end
    if copy_error_foot_070_pct > copy
      let copy = copy_error_foot_070_pct
    end
    echo "case $temperature C, vcore $rail V: copy_error_pct $&copy"
    if copy > copy_worst
      let copy_worst = copy
    end

    * rejection of the core rail, 1 kHz to 10 MHz
    alter vservo dc=0.75
    ac dec 10 1k 10meg
    let rtop_gain = mag(v(rtop))
    let ifoot_relative = mag(i(vfoot))/abs($ifoot_dc)
    let rtop_ripple = vecmax(rtop_gain)
    let ifoot_ripple = vecmax(ifoot_relative)
    wrdata ladder_ref_rejection_{$temperature}_{$rail}.txt rtop_gain ifoot_relative
    echo "case $temperature C, vcore $rail V: rtop_per_vcore $&rtop_ripple, ifoot_relative_per_vcore $&ifoot_ripple"
    if rtop_ripple > rtop_ripple_worst
      let rtop_ripple_worst = rtop_ripple
    end
    if ifoot_ripple > ifoot_ripple_worst
      let ifoot_ripple_worst = ifoot_ripple
    end
    destroy all
  end
end

* table of the cases
setplot new
compose temperature values $temperatures
compose vcore values $rails
compose rtop values $rtops
compose vref values $vrefs
setscale temperature
wrdata ladder_ref_offset.txt vcore rtop vref

echo "copy_error_pct = $&copy_worst"
echo "rtop_per_vcore = $&rtop_ripple_worst"
echo "ifoot_relative_per_vcore = $&ifoot_ripple_worst"
.endc
.end
