servo loop gain by double injection at the servo output, with the gate-line load
.include analog/faite_servo.spice
.include analog/faite_bias.spice
.include analog/faite_ladder_ref.spice
.include analog/faite_ladder.spice
.include analog/faite_pair.spice
.include analog/faite_translinear.spice
.include analog/faite_rail.spice

.param tapbit0=1 tapbit4=1 tapbit5=1 vac=1 iac=0

* supplies and control; the servo's core rail current is read in Vsup
Vdd vdd 0 {vdd}
Vsup vcore vcore_servo 0
* power-down from 0 to 20 us in the transient only
Vpd pd_src 0 pulse(0 {vdd} 0 1n 1n 20u 1)
Rpd pd_src pd 1k
Vpdb pdb_src 0 pulse({vdd} 0 0 1n 1n 20u 1)
Rpdb pdb_src pdb 1k
iin 0 iref {iref}
rin iref 0 1g
vvref vref_s 0 {vref}
rvref vref_s vref 10k

* tap 49 (0.2 eV at tt), or tap 0 with the three set bits cleared
vtap0 tap0_s 0 {tapbit0*vdd}
vtap4 tap4_s 0 {tapbit4*vdd}
vtap5 tap5_s 0 {tapbit5*vdd}
vlow zero 0 0
rtap0 tap0_s tap0 1k
rtap1 zero tap1 1k
rtap2 zero tap2 1k
rtap3 zero tap3 1k
rtap4 tap4_s tap4 1k
rtap5 tap5_s tap5 1k

* the core rail, and the servo's own load: bias, pair, ladder and its reference, translinear input
xrail vdd 0 pd pdb vref ib_rail vcore faite_rail
xbias vdd vcore 0 iref pd pdb_bias pdbc inp ib_tl1 ib_tlr ib servo_ib_ladref ib_ring ib_rail faite_bias
xladref vcore 0 pd pdbc vref servo_ib_ladref rtop rtop foot faite_ladder_ref
Vladder gl ltop 0
xladder vcore 0 pd pdbc ltop foot tap0 tap1 tap2 tap3 tap4 tap5 vtap faite_ladder
xpair 0 inp vtap id2 faite_pair
xtl vcore 0 pd pdbc id2 ib_tl1 ib_tlr iout faite_translinear
vring ring 0 {2*vref}
xload iout iout ring ring sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
rib_ring ib_ring 0 1meg

* servo, with the injection between its output stage (out) and the gate line (gl)
* Every path through the servo's output passes the break: its own inverting input and the ladder,
* pair and MA's diode back to its non-inverting input.
Xservo vcore_servo 0 pd pdbc ib inp gl out faite_servo
Vinj gl out dc 0 ac {vac}
Iinj 0 gl dc 0 ac {iac}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inp out gl vtap foot vcore vsup#branch vladder#branch vinj#branch xservo.tail xservo.nm

* operating point at tap 49
* benches/servo_loop.py starts this from a warm sweep's nodeset, and vcore is checked
op
let vcore_v = v(vcore)
echo "vcore_v = $&vcore_v"
if abs(vcore_v - 1.4) > 0.02
  echo "error: vcore at $&vcore_v V, not the core rail's 1.4 V"
  quit
end
let off = 1000*abs(v(inp) - v(gl))
let vpair = v(xservo.nm) - v(xservo.tail)
let vtail = v(xservo.tail)
echo "inp_v = $&v(inp)"
echo "out_v = $&v(gl)"
echo "foot_v = $&v(foot)"
echo "pair_vds_v = $&vpair"
echo "tail_v = $&vtail"
echo "offset_mv = $&off"

* double injection at tap 49 and at tap 0
foreach code 49 0
  if $code = 0
    alterparam tapbit0 = 0
    alterparam tapbit4 = 0
    alterparam tapbit5 = 0
  end
  alterparam vac = 1
  alterparam iac = 0
  reset
  ac dec 20 1m 100meg
  let tv = -v(out)/v(gl)
  let positive = v(inp)/v(gl)
  set voltage_run = $curplot
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 20 1m 100meg
  let ti = i(vinj)/(1 - i(vinj))
  wrdata loop_servo_tap{$code}.txt ti {$voltage_run}.tv {$voltage_run}.positive
  destroy all
end
alterparam tapbit0 = 1
alterparam tapbit4 = 1
alterparam tapbit5 = 1
alterparam vac = 0
alterparam iac = 0
reset

* power-down, enable at 20 us, settling
* Gear integration, because trapezoidal leaves a false supply current after the pd edge.
option method=gear
tran 50n 220u
let pd_supply = -1
let out_final = -1
let vdd_avg = -1
let ladder_avg = -1
meas tran pd_supply find i(vsup) at=18u
meas tran out_final find v(gl) at=220u
meas tran vdd_avg avg i(vsup) from=180u to=220u
meas tran ladder_avg avg i(vladder) from=180u to=220u
* Count the 100 nA bias input and leave out the ladder current that the servo delivers.
let err = abs(v(gl) - out_final) - 1e-3*out_final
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
