FAITE whole circuit through n = 1, 4 and 2, a power-down and a clear
.include analog/faite_analog.spice

* supply and bench references
vsup vdd 0 {vdd}
iin 0 iref {iref}
rin iref 0 1g
vvref vref_s 0 {vref}
rvref vref_s vref 10k

* clock and reset
Vclk clk_s 0 pulse(0 {vdd} 20u 100n 100n {0.5/32768 - 100n} {1/32768})
Rclk clk_s clk 1k
Vrst rst_s 0 pulse(0 {vdd} 100u 1n 1n 1 2)
Rrst rst_s rst_n 1k

* Windows of 2048 clk cycles. The first opens 2^11 cycles after the enable at 1 ms, near 63.53 ms,
* and the later boundaries fall near 126.03, 188.53, 251.03 and 313.53 ms.
* Power down from 255 ms and enable again at 312.53 ms, 1 ms before the boundary that a
* free-running window timer would have had.
Vpd pd_s 0 pwl(0 {vdd} 1m {vdd} 1.001m 0 255m 0 255.001m {vdd} 312.53m {vdd} 312.531m 0)
Rpd pd_s pd 1k

* n = 1, then n = 4 from 150 ms (the second window is discarded), then n = 2 from 260 ms
Vnsel1 nsel1_s 0 pwl(0 0 150m 0 150.001m {vdd} 260m {vdd} 260.001m 0)
Rnsel1 nsel1_s nsel1 1k
Vnsel0 nsel0_s 0 pwl(0 0 260m 0 260.001m {vdd})
Rnsel0 nsel0_s nsel0 1k

* clear for 100 us at 270 ms
Vclear clear_s 0 pwl(0 0 270m 0 270.001m {vdd} 270.1m {vdd} 270.101m 0)
Rclear clear_s clear 1k

Vone one 0 {vdd}
Vzero zero 0 0
Rwsel2 one wsel2 1k
Rwsel1 zero wsel1 1k
Rwsel0 zero wsel0 1k

* tap 51, about 512 Hz at 27 C, 32 edges a window
rtap0 one tap0 1k
rtap1 one tap1 1k
rtap2 zero tap2 1k
rtap3 zero tap3 1k
rtap4 one tap4 1k
rtap5 one tap5 1k

xdut vdd 0 iref vref pd tap0 tap1 tap2 tap3 tap4 tap5 fout faite_analog

* clock-buffer input and wire on fout
xloadn fout_b fout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xloadp fout_b fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cwire fout 0 20f

* Bridge the pins into the logic
Ainputs [clk rst_n fout pd nsel1 nsel0 wsel2 wsel1 wsel0 clear]
+ [d_clk d_rst_n d_fout d_pd d_nsel1 d_nsel0 d_wsel2 d_wsel1 d_wsel0 d_clear] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}

* Logic under test
Alogic [d_clk d_rst_n d_fout d_pd d_nsel1 d_nsel0 d_wsel2 d_wsel1 d_wsel0 d_clear]
+ [
+ d_acc63 d_acc62 d_acc61 d_acc60 d_acc59 d_acc58 d_acc57 d_acc56 d_acc55 d_acc54 d_acc53 d_acc52
+ d_acc51 d_acc50 d_acc49 d_acc48 d_acc47 d_acc46 d_acc45 d_acc44 d_acc43 d_acc42 d_acc41 d_acc40
+ d_acc39 d_acc38 d_acc37 d_acc36 d_acc35 d_acc34 d_acc33 d_acc32 d_acc31 d_acc30 d_acc29 d_acc28
+ d_acc27 d_acc26 d_acc25 d_acc24 d_acc23 d_acc22 d_acc21 d_acc20 d_acc19 d_acc18 d_acc17 d_acc16
+ d_acc15 d_acc14 d_acc13 d_acc12 d_acc11 d_acc10 d_acc9 d_acc8 d_acc7 d_acc6 d_acc5 d_acc4 d_acc3
+ d_acc2 d_acc1 d_acc0
+ d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+ d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_done d_overflow] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/faite_logic.vvp"]

* Bridge window_done back for the record
Adone [d_done] [window_done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd}

.csparam supply={vdd}

* Gear integration, because trapezoidal steps ring on the Schmitt stage's kick capacitor
* and show false double edges on fout.
.option method=gear

.control
set num_threads=1
save clk fout window_done pd
tran 0.4u 566m 0 1.56u

* time from the second enable to the window that the first window_done after it closes
let half = supply / 2
meas tran tdone when v(window_done)=$&half rise=1 td=312.6m
let window_open = tdone - (68 + 2048) / 32768
let enable_to_window_ms = (window_open - 312.53m) * 1000
echo "enable_to_window_ms = $&enable_to_window_ms"

* Leave the record for the accumulator check
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata logic_wave.txt v(clk) v(fout) v(window_done)
eprvcd d_acc0 d_acc1 d_acc2 d_acc3 d_acc4 d_acc5 d_acc6 d_acc7 d_acc8 d_acc9 d_acc10 d_acc11 d_acc12 d_acc13 d_acc14 d_acc15 d_acc16 d_acc17 d_acc18 d_acc19 d_acc20 d_acc21 d_acc22 d_acc23 d_acc24 d_acc25 d_acc26 d_acc27 d_acc28 d_acc29 d_acc30 d_acc31 d_acc32 d_acc33 d_acc34 d_acc35 d_acc36 d_acc37 d_acc38 d_acc39 d_acc40 d_acc41 d_acc42 d_acc43 d_acc44 d_acc45 d_acc46 d_acc47 d_acc48 d_acc49 d_acc50 d_acc51 d_acc52 d_acc53 d_acc54 d_acc55 d_acc56 d_acc57 d_acc58 d_acc59 d_acc60 d_acc61 d_acc62 d_acc63 d_nsel0 d_nsel1 d_wsel0 d_wsel1 d_wsel2 d_clear > logic.vcd
.endc
.end
