FAITE supply current in power-down
.include analog/faite_analog.spice

* supply and bench references
vsup vdd 0 {vdd}
iin 0 iref {iref}
rin iref 0 1g
vvref vref_s 0 {vref}
rvref vref_s vref 10k

* power-down held, tap 42
vpd pd_s 0 {vdd}
rpd pd_s pd 1k
vhigh one_s 0 {vdd}
vlow zero_s 0 0
rtap0 zero_s tap0 1k
rtap1 one_s tap1 1k
rtap2 zero_s tap2 1k
rtap3 one_s tap3 1k
rtap4 zero_s tap4 1k
rtap5 one_s tap5 1k

xdut vdd 0 iref vref pd tap0 tap1 tap2 tap3 tap4 tap5 fout faite_analog

* clock-buffer input on its own supply
vlogic vlog 0 {vdd}
xloadn fout_b fout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadp fout_b fout vlog vlog sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cwire fout 0 20f

.control
set num_threads=1
save i(vsup) v(fout)
tran 1u 2m 0 10u
meas tran isup avg i(vsup) from=1m to=2m
meas tran fout_max max v(fout) from=1m to=2m
let supply_na = abs(isup) * 1e9
echo "supply_na = $&supply_na"
echo "fout_high_v = $&fout_max"
.endc
.end
