faite_rail rejection of ripple on vdd
.include analog/faite_rail.spice

.param iload=2u cext=1p

* supply with the ripple's AC source, bench reference, enabled
* pdb comes from an inverter on vdd, so it carries the ripple too.
vsup vdd 0 dc {vdd} ac 1
vvref vref_s 0 {vref}
rvref vref_s vref 10k
vpd pd_s 0 0
rpd pd_s pd 1k
vpdb pdb_s 0 dc {vdd} ac 1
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
let worst = -1000
let worstlow = -1000
let worsthz = 0

* vcore against vdd from 1 kHz to 10 MHz at two loads, each with 1 pF and 5 pF
let il = 0
foreach lname 2u 8u
  let ic = 0
  foreach cname 1p 5p
    let ival = loads[il]
    let cval = caps[ic]
    alterparam iload = $&ival
    alterparam cext = $&cval
    reset
    ac dec 20 1k 10meg
    let transfer_db = vdb(vcore)
    wrdata rail_rejection_{$lname}{$cname}.txt transfer_db
    let hz = real(frequency)
    let peak = -1000
    let peakhz = 0
    let lowpeak = -1000
    let k = 0
    while k < length(hz)
      if transfer_db[k] gt peak
        let peak = transfer_db[k]
        let peakhz = hz[k]
      end
      if hz[k] le 10.001e3 & transfer_db[k] gt lowpeak
        let lowpeak = transfer_db[k]
      end
      let k = k + 1
    end
    echo "transfer_{$lname}{$cname}_db = $&peak"
    echo "transfer_{$lname}{$cname}_hz = $&peakhz"
    echo "transfer_{$lname}{$cname}_below_10k_db = $&lowpeak"
    if peak gt worst
      let worst = peak
      let worsthz = peakhz
    end
    if lowpeak gt worstlow
      let worstlow = lowpeak
    end
    destroy all
    let ic = ic + 1
  end
  let il = il + 1
end

* worst transfer, and the ripple that 50 mV on vdd leaves on vcore
let ripple = 50*10^(worst/20)
let ripplelow = 50*10^(worstlow/20)
echo "transfer_worst_db = $&worst"
echo "transfer_worst_hz = $&worsthz"
echo "transfer_below_10k_db = $&worstlow"
echo "ripple_mv = $&ripple"
echo "ripple_below_10k_mv = $&ripplelow"
.endc
.end
