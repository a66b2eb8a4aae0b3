ladder reference loop gain, R0 current and foot copy
.include analog/faite_ladder_ref.spice

.param vac=1 iac=0

* core rail, and logic levels from vdd
Vcore vcore 0 1.4
Vsup vcore vcore_ref 0
Vdd vdd 0 {vdd}
* power-down from 0 to 20 us in the transient only
Vpd pd_src 0 pulse(0 {vdd} 0 1n 1n 20u 1)
Rpd pd_src pd 1k
Vpdb pdb_src 0 pulse({vdd} 0 0 1n 1n 20u 1)
Rpdb pdb_src pdb 1k

* reference and bias
Vref vref_src 0 {vref}
Rref vref_src vref 10k
* bias sink, off with pd as faite_bias turns it off
Ibias ib 0 pulse(100n 0 0 1n 1n 20u 1)
Rbias ib 0 1T

* loop broken at fb by double injection
* R0 drives the OTA input from about 1.3 MOhm, so a voltage injection alone reads several degrees high.
Xref vcore_ref 0 pd pdb vref ib fb rtop ifoot faite_ladder_ref
Vinj fb rtop dc 0 ac {vac}
Iinj 0 fb dc 0 ac {iac}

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
save rtop fb foot vsup#branch vfoot#branch vinj#branch xref.vg xref.ntail @m.xref.xpt.msky130_fd_pr__pfet_01v8_lvt[id]

* operating point
op
let ir = abs(@m.xref.xpt.msky130_fd_pr__pfet_01v8_lvt[id])
let ifo = i(vfoot)
let ir_na = 1e9*ir
let ifoot_na = 1e9*ifo
let copy_err = 100*abs(ifo - ir)/ir
let tail_v = v(xref.ntail)
let pass_vsd = 1.4 - v(rtop)
echo "rtop_v = $&v(rtop)"
echo "foot_v = $&v(foot)"
echo "vg_v = $&v(xref.vg)"
echo "tail_v = $&tail_v"
echo "pass_vsd_v = $&pass_vsd"
echo "i_r_na = $&ir_na"
echo "ifoot_na = $&ifoot_na"
echo "copy_error_pct = $&copy_err"

* loop gain, voltage then current injection
ac dec 20 10 100meg
let tv = -v(rtop)/v(fb)
set voltage_run = $curplot
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 10 100meg
let ti = i(vinj)/(1 - i(vinj))
let tv = {$voltage_run}.tv
let tloop = (tv*ti - 1)/(tv + ti + 2)
let mag = db(tloop)
let ph = 180/pi*cph(tloop)
let unity_gain_hz = -1
let phase_ugf = 999
meas ac dc_gain_db find mag at=10
meas ac unity_gain_hz when mag=0 fall=1
meas ac phase_ugf find ph when mag=0 fall=1
echo "dc_gain_db = $&dc_gain_db"
if unity_gain_hz > 0 & phase_ugf < 900
  let pm = 180 + phase_ugf
  echo "unity_gain_hz = $&unity_gain_hz"
  echo "phase_margin_deg = $&pm"
else
  echo "error: no unity-gain crossing"
end
alterparam vac = 0
alterparam iac = 0
reset

* copy error over the foot range, 0.15 to 0.7 V
dc vservo 0.4 1.15 0.005
let ir_sweep = abs(@m.xref.xpt.msky130_fd_pr__pfet_01v8_lvt[id])
let err = 100*abs(i(vfoot) - ir_sweep)/ir_sweep
let copy_error_foot_015_pct = -1
let copy_error_foot_070_pct = -1
meas dc copy_error_foot_015_pct find err when v(foot)=0.15
meas dc copy_error_foot_070_pct find err when v(foot)=0.7
if copy_error_foot_015_pct >= 0 & copy_error_foot_070_pct >= 0
  echo "copy_error_foot_015_pct = $&copy_error_foot_015_pct"
  echo "copy_error_foot_070_pct = $&copy_error_foot_070_pct"
else
  echo "error: foot sweep missed 0.15 or 0.7 V"
end

* power-down, enable at 20 us, settling of I_R to 1%
* Gear integration, because trapezoidal leaves a false supply current after the pd edge.
option method=gear
save rtop vsup#branch vfoot#branch @m.xref.xpt.msky130_fd_pr__pfet_01v8_lvt[id]
tran 100n 1.02m
let ir_t = abs(@m.xref.xpt.msky130_fd_pr__pfet_01v8_lvt[id])
let pd_supply = -1
let pd_foot = -1
let ir_final = -1
let supply_avg = -1
let foot_avg = -1
meas tran pd_supply find i(vsup) at=18u
meas tran pd_foot find i(vfoot) at=18u
meas tran ir_final avg ir_t from=0.92m to=1.02m
meas tran supply_avg avg i(vsup) from=0.92m to=1.02m
meas tran foot_avg avg i(vfoot) from=0.92m to=1.02m
let err_t = abs(ir_t - ir_final) - 0.01*ir_final
let t_settle = -1
meas tran t_settle when err_t=0 cross=last
if t_settle > 20u & supply_avg > 0
  let pdna = 1e9*abs(pd_supply)
  let pdfoot = 1e9*abs(pd_foot)
  let settle = 1e6*(t_settle - 20u)
  let supply = 1e6*supply_avg
  let overhead = 1e9*(supply_avg - ir_final - foot_avg)
  echo "pd_supply_na = $&pdna"
  echo "pd_ifoot_na = $&pdfoot"
  echo "settle_us = $&settle"
  echo "supply_ua = $&supply"
  echo "overhead_na = $&overhead"
else
  echo "error: transient did not settle"
end
.endc
.end
