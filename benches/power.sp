FAITE supply power, enabled
.include analog/faite_analog.spice

* supply and bench references
vsup vdd 0 {vdd}
iin 0 iref {iref}
rin iref 0 1g
vvref vref_s 0 {vref}
rvref vref_s vref 10k

* enable, tap 0 (smallest dV, largest IOUT)
vpd pd_s 0 pulse({vdd} 0 100u 1n 1n 1 2)
rpd pd_s pd 1k
vtap tap_s 0 0
rtap0 tap_s tap0 1k
rtap1 tap_s tap1 1k
rtap2 tap_s tap2 1k
rtap3 tap_s tap3 1k
rtap4 tap_s tap4 1k
rtap5 tap_s tap5 1k

xdut vdd 0 iref vref pd tap0 tap1 tap2 tap3 tap4 tap5 fout faite_analog

* clock-buffer input on its own supply, since the logic is excluded
vlogic vlog 0 {vdd}
xloadn fout_b fout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadp fout_b fout vlog vlog sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cwire fout 0 20f

.csparam supply={vdd}

* Gear integration, because trapezoidal steps ring on the Schmitt trigger's nodes at a coarse step
.option method=gear
* KLU takes about 29% less CPU time than Sparse 1.3 on the whole macro, with ring periods within 4e-5
* (an arrhenius run at tt, 0 C). It breaks .noise, which this deck does not run.
.option klu

.control
set num_threads=1
save i(vsup) v(fout)
tran 0.1u 1.5m 0 0.1u
meas tran isup avg i(vsup) from=1m to=1.5m
meas tran fring trig v(fout) val=0.9 td=1m rise=1 targ v(fout) val=0.9 td=1m rise=21
let active_uw = -isup * supply * 1e6
let fout_khz = 20 / fring / 1000
echo "active_uw = $&active_uw"
echo "fout_khz = $&fout_khz"
.endc
.end
