faite_rail start-up from power-down and from power-up
.include analog/faite_rail.spice

.param iload=2u cext=1p kv=1 kp=1 kn=0

* supply, from vdd (kv = 1) or ramped from zero in 10 us (kv = 0)
vsup vdd 0 pwl(0 {vdd*kv} 10u {vdd})
vvref vref_s 0 {vref}
rvref vref_s vref 10k

* pd held until 50 us (kp = 1) or low throughout (kp = 0), and pdb its complement from an inverter on vdd
vpd pd_s 0 pwl(0 {vdd*kp} 50u {vdd*kp} 50.001u 0)
rpd pd_s pd 1k
vpdb pdb_s 0 pwl(0 0 10u {vdd*kn} 50u {vdd*kn} 50.001u {vdd})
rpdb pdb_s pdb 1k

* bias sink as in faite_bias: ten units carry the bench current, two sink from ib_rail
iin 0 iref {iref}
rin iref 0 1g
xin0 iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin4 iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin5 iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin6 iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin7 iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin8 iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin9 iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinc iref pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib0 ib_rail iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1 ib_rail iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load sink from a bench current, and the extra load capacitance
iload 0 lref {iload}
rload lref 0 1g
xlref lref lref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlout vcore lref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cext vcore 0 {cext}

xdut vdd 0 pd pdb vref ib_rail vcore faite_rail

* Gear integration, as an option card so that every reset keeps it
.option method=gear

.control
set num_threads=1
set wr_singlescale
save vcore vdd
let loads = vector(2)
let loads[0] = 2e-6
let loads[1] = 8e-6
let caps = vector(2)
let caps[0] = 1e-12
let caps[1] = 5e-12
let worstsettle = 0
let lowest = 10
let highest = -10

* release of pd at 50 us, two loads each with 1 pF and 5 pF
* The step is 0.1 us, a few hundredths of the loop's slowest time constant (a zero near 31 kHz).
let il = 0
foreach lname 2u 8u
  let ic = 0
  foreach cname 1p 5p
    let ival = loads[il]
    let cval = caps[ic]
    alterparam iload = $&ival
    alterparam cext = $&cval
    reset
    tran 0.1u 1.15m 0 0.1u
    wrdata rail_startup_pd_{$lname}{$cname}.txt v(vcore)
    meas tran vfinal avg v(vcore) from=1.05m to=1.15m
    meas tran vlow min v(vcore) from=50u to=1.15m
    let headroom = v(vcore) - v(vdd)
    meas tran vhigh max headroom from=50u to=1.15m
    let err = abs(v(vcore) - vfinal) - 0.01*vfinal
    meas tran tlast when err=0 cross=last
    let settle = 1e6*(tlast - 50u)
    let margin = -1000*vhigh
    echo "final_v_pd_{$lname}{$cname} = $&vfinal"
    echo "lowest_v_pd_{$lname}{$cname} = $&vlow"
    echo "settle_us_pd_{$lname}{$cname} = $&settle"
    echo "below_vdd_mv_pd_{$lname}{$cname} = $&margin"
    if settle gt worstsettle
      let worstsettle = settle
    end
    if vlow lt lowest
      let lowest = vlow
    end
    if vhigh gt highest
      let highest = vhigh
    end
    destroy all
    let ic = ic + 1
  end
  let il = il + 1
end

* power-up with pd low, vdd ramped from zero in 10 us, at both loads with 1 pF
alterparam cext = 1e-12
alterparam kv = 0
alterparam kp = 0
alterparam kn = 1
let worstup = 0
let il = 0
foreach lname 2u 8u
  let ival = loads[il]
  alterparam iload = $&ival
  reset
  tran 0.1u 1m 0 0.1u
  wrdata rail_startup_up_{$lname}.txt v(vcore)
  meas tran vfinal avg v(vcore) from=0.9m to=1m
  let err = abs(v(vcore) - vfinal) - 0.01*vfinal
  meas tran tlast when err=0 cross=last
  let settle = 1e6*tlast
  echo "final_v_up_{$lname} = $&vfinal"
  echo "settle_us_up_{$lname} = $&settle"
  if settle gt worstup
    let worstup = settle
  end
  destroy all
  let il = il + 1
end

* worst of the cases
* The peak over vdd is printed as a magnitude, zero when vcore stays at or below vdd.
let over = 1000*highest
if over lt 0
  let over = 0
end
echo "settle_us = $&worstsettle"
echo "lowest_v = $&lowest"
echo "over_vdd_mv = $&over"
echo "powerup_settle_us = $&worstup"
.endc
.end
