faite_rail loop gain by double injection at the pass device's output
.include analog/faite_rail.spice

.param iload=2u cext=1p vac=1 iac=0

* supply, bench reference, enabled
vsup vdd 0 {vdd}
vvref vref_s 0 {vref}
rvref vref_s vref 10k
vpd pd_s 0 0
rpd pd_s pd 1k
vpdb pdb_s 0 {vdd}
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

* injection across the strap from the pass device (vp) to the rail
* Every path of the loop, through the divider, the amplifier's supply and the start-up and descent circuits,
* starts on vcore and returns through the pass device, so it passes this break. The source in parallel with
* the strap shorts it, which leaves the voltages of both runs as they would be with the strap cut.
vinj vcore xdut.vp dc 0 ac {vac}
iinj 0 vcore dc 0 ac {iac}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let loads = vector(2)
let loads[0] = 2e-6
let loads[1] = 8e-6
let caps = vector(2)
let caps[0] = 1e-12
let caps[1] = 5e-12

* two loads, each with 1 pF and 5 pF
let il = 0
foreach lname 2u 8u
  let ic = 0
  foreach cname 1p 5p
    let ival = loads[il]
    let cval = caps[ic]
    alterparam iload = $&ival
    alterparam cext = $&cval
    alterparam vac = 1
    alterparam iac = 0
    reset
    op
    let vc = v(vcore)
    echo "vcore_{$lname}{$cname} = $&vc"
    ac dec 20 1m 100meg
    let tv = -v(xdut.vp)/v(vcore)
    set voltage_run = $curplot
    alterparam vac = 0
    alterparam iac = 1
    reset
    ac dec 20 1m 100meg
    let ti = i(vinj)/(1 - i(vinj))
    wrdata loop_rail_{$lname}{$cname}.txt ti {$voltage_run}.tv
    destroy all
    let ic = ic + 1
  end
  let il = il + 1
end
.endc
.end
