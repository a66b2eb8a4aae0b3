faite_ring frequency and output edges against IOUT and temperature

.param inom=3.5n

* supplies, reference and power-down
* vcore is a bench source at the core rail's nominal 1.4 V.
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
set wr_singlescale
set wr_vecnames
save v(fout) v(vdd) v(xring.n3) v(xring.rail)
let temps = vector(3)
let temps[0] = -20
let temps[1] = 27
let temps[2] = 100
let currents = vector(8)
let currents[0] = 0.12
let currents[1] = 0.83
let currents[2] = 3.5
let currents[3] = 16
let currents[4] = 82
let currents[5] = 167
let currents[6] = 357
let currents[7] = 1000

* IOUT range at each temperature, from tap 63 to about twice tap 0
* IOUT at 100 C stays above 2 nA even at tap 63, where leakage would run the ring at 0.12 nA.
let floor = vector(3)
let floor[0] = 0.12
let floor[1] = 0.12
let floor[2] = 0.83
let ceiling = vector(3)
let ceiling[0] = 167
let ceiling[1] = 357
let ceiling[2] = 1000

* sweep temperature and IOUT at a hundredth of a period
* 0.12 nA is IOUT at tap 63 and -20 C at ss_cold, and 1 uA at tap 0 and 100 C at ff_hot. Sixteen
* nominal periods leave six whole ones at the slowest corner and sample.
let it = 0
foreach tname m20 27 100
  let tval = temps[it]
  let ratehz = 0
  let ic = 0
  foreach iname 0p12 0p83 3p5 16 82 167 357 1000
    if currents[ic] ge floor[it] & currents[ic] le ceiling[it]
      let ival = currents[ic]*1e-9
      alterparam inom = $&ival
      reset
      option temp=$&tval
      let period = 1/(180e9*ival)
      let tstop = 16*period
      let tmax = period/100
      tran $&tmax $&tstop 0 $&tmax
      wrdata ring_edges_{$tname}_{$iname}.txt v(fout) v(xring.n3) v(xring.rail)
      meas tran vsup max v(vdd)
      set supply = "$&vsup"
      let vmid = 0.5*vsup
      meas tran tfirst when v(fout)=vmid rise=3
      meas tran tlast when v(fout)=vmid rise=6
      if length(tlast) > 0
        let freq = 3/(tlast - tfirst)
        echo "f_hz_{$tname}_{$iname} = $&freq"
        if ic = 2
          let ratehz = freq/3.5
        end
      else
        echo "no ring at {$tname} C and {$iname} nA"
      end
      destroy all
    end
    let ic = ic + 1
  end
  if ratehz > 0
    echo "ring_constant_{$tname} = $&ratehz"
  end
  let it = it + 1
end

* fout edge at 27 C and 357 nA
* The first rising edge comes five stage delays after enable, and the power-down edge forces the falling one.
alterparam inom = 357e-9
reset
option temp=27
alter @vpd[pulse] = [ $supply 0 0.5u 1n 1n 30u 60u ]
alter @vpdb[pulse] = [ 0 $supply 0.5u 1n 1n 30u 60u ]
tran 0.1n 32u 0 1n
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
