servo loop gain, offset and supply with the gate-line load
.include analog/faite_servo.spice
.include analog/faite_bias.spice
.include analog/faite_ladder_ref.spice
.include analog/faite_ladder.spice
.include analog/faite_pair.spice
.include analog/faite_translinear.spice

* supplies and control
Vdd vdd 0 {vdd}
Vsup vdd vdd_servo 0
* power-down from 0 to 20 us in the transient only
Vpd pd_src 0 pulse(0 {vdd} 0 1n 1n 20u 1)
Rpd pd_src pd 1k
Vpdb pdb_src 0 pulse({vdd} 0 0 1n 1n 20u 1)
Rpdb pdb_src pdb 1k
iin 0 iref {iref}
rin iref 0 1g
vvref vref_s 0 {vref}
rvref vref_s vref 10k

* tap 50, near the 0.2 eV setting
vhigh one 0 {vdd}
vlow zero 0 0
rtap0 zero tap0 1k
rtap1 one tap1 1k
rtap2 zero tap2 1k
rtap3 zero tap3 1k
rtap4 one tap4 1k
rtap5 one tap5 1k

* the servo's own load: bias, pair, ladder and its reference, translinear input
xbias vdd 0 iref pd pdb_bias inp ib_tl1 ib_tlr ib servo_ib_ladref ib_ring faite_bias
xladref vdd 0 pd pdb vref servo_ib_ladref rtop rtop foot faite_ladder_ref
Vladder out ltop 0
xladder vdd 0 pd pdb ltop foot tap0 tap1 tap2 tap3 tap4 tap5 vtap faite_ladder
xpair 0 inp vtap id2 faite_pair
xtl vdd 0 pd pdb id2 ib_tl1 ib_tlr iout faite_translinear
xload iout iout vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rib_ring ib_ring 0 1meg

* servo with the loop opened at inn
Xservo vdd_servo 0 pd pdb ib inp inn out faite_servo
Lbreak out inn 1G
Cbreak inn inj 1
Vinj inj 0 dc 0 ac 1
Rclose out inn 1e15

.control
set num_threads=1
save inp out inn vtap foot vsup#branch vladder#branch xservo.tail xservo.nm

* operating point
op
let off = 1000*abs(v(inp) - v(out))
let vpair = v(xservo.nm) - v(xservo.tail)
let vtail = v(xservo.tail)
echo "inp_v = $&v(inp)"
echo "out_v = $&v(out)"
echo "foot_v = $&v(foot)"
echo "pair_vds_v = $&vpair"
echo "tail_v = $&vtail"
echo "offset_mv = $&off"

* loop gain, opened at inn
ac dec 20 10 100meg
let tloop = -v(out)/v(inn)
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

* close the loop for the transient
alter rclose 1
alter cbreak 1e-15

* power-down, enable at 20 us, settling
* Gear integration, because trapezoidal leaves a false supply current after the pd edge.
option method=gear
tran 50n 220u
let pd_supply = -1
let out_final = -1
let vdd_avg = -1
let ladder_avg = -1
meas tran pd_supply find i(vsup) at=18u
meas tran out_final find v(out) at=220u
meas tran vdd_avg avg i(vsup) from=180u to=220u
meas tran ladder_avg avg i(vladder) from=180u to=220u
* Count the 100 nA bias input and leave out the ladder current that out delivers.
let err = abs(v(out) - out_final) - 1e-3*out_final
let t_settle = -1
meas tran t_settle when err=0 cross=last
if t_settle > 20u & vdd_avg > 0 & ladder_avg > 0
  let pdna = 1e9*abs(pd_supply)
  let settle = 1e6*(t_settle - 20u)
  let supply = 1e6*(vdd_avg - ladder_avg + 100n)
  echo "pd_supply_na = $&pdna"
  echo "settle_us = $&settle"
  echo "supply_ua = $&supply"
else
  echo "error: transient did not settle"
end
.endc
.end
