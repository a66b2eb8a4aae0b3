faite_ring frequency against supply
.include analog/faite_ring.spice

.param inom=3.5n

* supplies, reference and power-down
* vcore is a bench source at the core rail's nominal 1.4 V, so the ratio shows only what vdd reaches directly.
Vdd vdd 0 {vdd}
Vcore vcore 0 1.4
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Vpd pds 0 pulse({vdd} 0 20u 1n 1n 1 2)
Rpd pds pd 1k
Vpdb pdbs 0 pulse(0 {vdd} 20u 1n 1n 1 2)
Rpdb pdbs pdb 1k

* IOUT sink with its 1 GOhm
* The source takes off the resistor's current, so that exactly inom leaves iout at every voltage.
Bout iout 0 I = {inom} - v(iout)/1e9
Rout iout 0 1e9

* ib_ring
Iib vdd ib_ring dc 50n
Rib vdd ib_ring 1e9

Xring vdd vcore 0 pd pdb vref iout ib_ring fout faite_ring

* clock buffer input and wire
Xload fout 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1
Cwire fout 0 20f

* Gear integration, as an option card so that every reset keeps it
.option method=gear
* KLU takes about 29% less CPU time than Sparse 1.3 on the whole macro, with ring periods within 4e-5
* (an arrhenius run at tt, 0 C). It breaks .noise, which this deck does not run.
.option klu

* Charge tolerance below the charge of a Schmitt node
* At the default 10 fC a step of a hundredth of a ring period can jump the Schmitt's few-fF output
* into its middle state and back, which fout shows as a double edge.
.option chgtol=1e-16

.control
set num_threads=1
save v(fout) v(vdd)
let currents = vector(2)
let currents[0] = 3.5
let currents[1] = 167
let supplies = vector(2)
let supplies[0] = 1.62
let supplies[1] = 1.98

* two supplies at each IOUT, at the corner's temperature
* The step is a three-hundredth of the nominal period, so that the edges scatter by 0.3% of a period or less.
let ic = 0
foreach iname 3p5 167
  let ival = currents[ic]*1e-9
  let fsup = vector(2)
  let found = 0
  let is = 0
  foreach vname 1p62 1p98
    let vval = supplies[is]
    alterparam inom = $&ival
    alterparam vdd = $&vval
    reset
    let period = 1/(180e9*ival)
    let tstop = 12*period
    let tmax = period/300
    tran $&tmax $&tstop 0 $&tmax
    meas tran vsup max v(vdd)
    let vmid = 0.5*vsup
    meas tran tfirst when v(fout)=vmid rise=3
    meas tran tlast when v(fout)=vmid rise=6
    if length(tlast) > 0
      let freq = 3/(tlast - tfirst)
      echo "supply_v_{$vname}_{$iname} = $&vsup"
      echo "f_hz_{$vname}_{$iname} = $&freq"
      let fsup[is] = freq
      let found = found + 1
    else
      echo "no ring at {$vname} V and {$iname} nA"
    end
    let is = is + 1
  end
  if found = 2
    let ratio = fsup[1]/fsup[0]
    echo "supply_ratio_{$iname} = $&ratio"
  end
  let ic = ic + 1
end
.endc
.end
