FAITE start-up of IOUT after enable
.include analog/faite_analog.spice

* supply and bench references
vsup vdd 0 {vdd}
iin 0 iref {iref}
rin iref 0 1g
vvref vref_s 0 {vref}
rvref vref_s vref 10k

* enable at 1 ms, tap 49 (0.2 eV after the trim at tt)
vpd pd_s 0 pulse({vdd} 0 1m 1n 1n 1 2)
rpd pd_s pd 1k
vhigh one_s 0 {vdd}
vlow zero_s 0 0
rtap0 one_s tap0 1k
rtap1 zero_s tap1 1k
rtap2 zero_s tap2 1k
rtap3 zero_s tap3 1k
rtap4 one_s tap4 1k
rtap5 one_s tap5 1k

xdut vdd 0 iref vref pd tap0 tap1 tap2 tap3 tap4 tap5 fout faite_analog

* clock-buffer input and wire
xloadn fout_b fout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadp fout_b fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cwire fout 0 20f

* Gear integration, because trapezoidal steps ring on the Schmitt trigger's nodes at a coarse step
.option method=gear

.control
set num_threads=1
save @m.xdut.xtl.xm4c.msky130_fd_pr__nfet_01v8_lvt[id] v(fout)
tran 2u 100m 0 20u
let iout = @m.xdut.xtl.xm4c.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran ifinal avg iout from=85m to=100m
let err = abs(iout - ifinal) / ifinal
meas tran tlast when err=0.02 cross=last
let settle_ms = (tlast - 1m) * 1000
let iout_na = ifinal * 1e9
echo "settle_ms = $&settle_ms"
echo "iout_na = $&iout_na"
.endc
.end
