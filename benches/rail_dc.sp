faite_rail regulation, own current and power-down current
.include analog/faite_rail.spice

.param iload=2u pdon=0

* supply and bench reference
vsup vdd 0 {vdd}
vvref vref_s 0 {vref}
rvref vref_s vref 10k

* power-down until 50 us when pdon is set, enabled otherwise
vpd pd_s 0 pwl(0 {vdd*pdon} 50u {vdd*pdon} 50.001u 0)
rpd pd_s pd 1k
vpdb pdb_s 0 pwl(0 {vdd*(1-pdon)} 50u {vdd*(1-pdon)} 50.001u {vdd})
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

* load sink, an nfet mirror from a bench current, measured in vload
iload 0 lref {iload}
rload lref 0 1g
xlref lref lref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlout lsink lref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vload vcore lsink 0
cload vcore 0 1p

xdut vdd 0 pd pdb vref ib_rail vcore faite_rail

.option method=gear

.control
set num_threads=1
save vcore vsup#branch vload#branch
let loads = vector(2)
let loads[0] = 2e-6
let loads[1] = 8e-6
let supplies = vector(2)
let supplies[0] = 1.62
let supplies[1] = 1.98
let worst = 0
let worstreg = 0

* own current at the corner's supply, from a settled transient after power-down
* The sink from vcore is the load; everything else drawn from vdd is the rail's own.
alterparam pdon = 1
let il = 0
foreach lname 2u 8u
  let ival = loads[il]
  alterparam iload = $&ival
  reset
  tran 0.1u 300u 0 0.1u
  meas tran isup avg vsup#branch from=250u to=300u
  meas tran iout avg vload#branch from=250u to=300u
  let own = 1e9*(-isup - iout)
  echo "own_current_{$lname}_na = $&own"
  destroy all
  let il = il + 1
end

* power-down current with the load's bench current off
alterparam iload = 0
reset
tran 0.1u 50u 0 0.1u
meas tran ipd avg vsup#branch from=20u to=49u
let pdna = 1e9*abs(ipd)
echo "pd_current_na = $&pdna"
destroy all
alterparam pdon = 0

* vcore at both loads and both supplies, at the corner's temperature
let il = 0
foreach lname 2u 8u
  let ival = loads[il]
  alterparam iload = $&ival
  let vpair = vector(2)
  let iv = 0
  foreach vname 1v62 1v98
    let vval = supplies[iv]
    alterparam vdd = $&vval
    reset
    op
    let vc = v(vcore)
    let vpair[iv] = vc
    echo "vcore_{$lname}_{$vname} = $&vc"
    let dev = 1000*abs(vc - 1.4)
    if dev gt worst
      let worst = dev
    end
    destroy all
    let iv = iv + 1
  end
  let reg = 1000*abs(vpair[1] - vpair[0])
  echo "line_reg_{$lname}_mv = $&reg"
  if reg gt worstreg
    let worstreg = reg
  end
  let il = il + 1
end
echo "line_reg_mv = $&worstreg"
alterparam vdd = 1.62

* vcore at -20 and 100 C with vdd at 1.62 V
let temps = vector(2)
let temps[0] = -20
let temps[1] = 100
let it = 0
foreach tname m20 100
  let tval = temps[it]
  let il = 0
  foreach lname 2u 8u
    let ival = loads[il]
    alterparam iload = $&ival
    reset
    option temp=$&tval
    op
    let vc = v(vcore)
    echo "vcore_{$lname}_{$tname}c = $&vc"
    let dev = 1000*abs(vc - 1.4)
    if dev gt worst
      let worst = dev
    end
    destroy all
    let il = il + 1
  end
  let it = it + 1
end
echo "vcore_error_mv = $&worst"
.endc
.end
