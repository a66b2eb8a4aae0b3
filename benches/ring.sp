faite_ring frequency against IOUT and temperature
.include analog/faite_ring.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param inom=3.5n

* supply, reference and power-down
Vdd vdd 0 {vdd}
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

Xring vdd 0 pd pdb vref iout ib_ring fout faite_ring

* clock buffer input and wire
Xload fout 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1
Cwire fout 0 20f

* Gear integration, because trapezoidal steps ring on the Schmitt's kick capacitor. It is an option
* card so that every reset keeps it.
.option method=gear

.control
set num_threads=1
save v(fout) v(vdd)
let temps = vector(3)
let temps[0] = -20
let temps[1] = 27
let temps[2] = 100
let currents = vector(6)
let currents[0] = 0.83
let currents[1] = 3.5
let currents[2] = 16
let currents[3] = 82
let currents[4] = 167
let currents[5] = 357

* sweep temperature and IOUT
* The step is a thousandth of the nominal period. Coarser steps let the solver jump across the fast
* Schmitt edge inside a slow ring edge and show false double edges.
let it = 0
foreach tname m20 27 100
  let tval = temps[it]
  let ratehz = 0
  let ic = 0
  foreach iname 0p83 3p5 16 82 167 357
    let ival = currents[ic]*1e-9
    alterparam inom = $&ival
    reset
    option temp=$&tval
    let period = 1/(180e9*ival)
    let tstop = 11*period
    let tmax = period/1000
    tran $&tmax $&tstop 0 $&tmax
    meas tran vsup max v(vdd)
    set supply = "$&vsup"
    let vmid = 0.5*vsup
    meas tran tfirst when v(fout)=vmid rise=3
    meas tran tlast when v(fout)=vmid rise=6
    if length(tlast) > 0
      let freq = 3/(tlast - tfirst)
      echo "f_hz_{$tname}_{$iname} = $&freq"
      if ic = 1
        let ratehz = freq/3.5
      end
    else
      echo "no ring at {$tname} C and {$iname} nA"
    end
    destroy all
    let ic = ic + 1
  end
  if ratehz > 0
    echo "ring_constant_{$tname} = $&ratehz"
  end
  let it = it + 1
end

* fout edge at 27 C and 357 nA
* A short enable pulse gives one rising and one falling edge within 5 us, so the step can stay at 50 ps.
alterparam inom = 357e-9
reset
option temp=27
alter @vpd[pulse] = [ $supply 0 0.5u 1n 1n 4.5u 10u ]
alter @vpdb[pulse] = [ 0 $supply 0.5u 1n 1n 4.5u 10u ]
tran 0.05n 5.2u 0 0.05n
let vlow = 0.1*$supply
let vhigh = 0.9*$supply
meas tran trise10 when v(fout)=vlow rise=1
meas tran trise90 when v(fout)=vhigh rise=1
meas tran tfall90 when v(fout)=vhigh fall=1
meas tran tfall10 when v(fout)=vlow fall=1
if length(tfall10) > 0
  let edge = 1e9*max((trise90 - trise10), (tfall10 - tfall90))
  echo "fout_edge_ns = $&edge"
else
  echo "no fout edge to measure"
end
.endc
.end
