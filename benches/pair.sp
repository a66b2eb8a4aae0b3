FAITE sensing pair: current ratio ID2/I1 and the implied E0
.include analog/faite_pair.spice

* supply, I1 into MA's diode (a bench current with 1 TOhm beside it), read through vi1
vsup vdd 0 {vdd}
ii1 0 i1m {iref}
vi1 i1m vga 0
ri1 vga 0 1t

* vtap held dV below vga, as the ladder's 0.2 eV tap does
vdv dv 0 0.296
evt vtap 0 vga dv 1

xdut 0 vga vtap id2 faite_pair

* the translinear input diode as the load, ID2 read through vid2
vid2 id2l id2 0
xload id2l id2l vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the corner's temperature, for kT
btk tk 0 v=temper

.control
set num_threads=1
op
let i1 = i(vi1)
let id2 = i(vid2)
let ratio = id2 / i1
let kt_ev = 8.617333e-5 * (v(tk) + 273.15)
let e0 = kt_ev * ln(16 * i1 / id2)
echo "ratio = $&ratio"
echo "e0_ev = $&e0"
let id2_na = id2 * 1e9
echo "id2_na = $&id2_na"
let vga_v = v(vga)
let src_v = v(xdut.src)
echo "vga_v = $&vga_v"
echo "src_v = $&src_v"
.endc
.end
