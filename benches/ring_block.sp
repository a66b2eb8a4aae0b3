faite_ring frequency per nA of IOUT at 3.5 nA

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

* Charge tolerance below the charge of a Schmitt node
* At the default 10 fC a step of a hundredth of a ring period can jump the Schmitt's few-fF output
* into its middle state and back, which fout shows as a double edge.
.option chgtol=1e-16

.control
set num_threads=1
save v(fout) v(vdd)

* run sixteen nominal periods at a hundredth of a period
let period = 1/(180e9*3.5e-9)
let tstop = 16*period
let tmax = period/100
tran $&tmax $&tstop 0 $&tmax

* time three periods from the 3rd rising edge of fout
meas tran vsup max v(vdd)
let vmid = 0.5*vsup
meas tran tfirst when v(fout)=vmid rise=3
meas tran tlast when v(fout)=vmid rise=6
let freq = 3/(tlast - tfirst)
let rate = freq/3.5
echo "ring_constant_hz_per_na = $&rate"
.endc
.end
