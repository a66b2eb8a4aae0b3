FAITE logic cosimulation smoke test

* Clock, ring stand-in and pins
Vclk clk_source 0 pulse(0 {vdd} 20u 1n 1n {0.5/32768 - 1n} {1/32768})
Rclk clk_source clk 1k
Vfout fout_source 0 pulse(0 {vdd} 37u 1n 1n 60u 137u)
Rfout fout_source fout 1k
Vrst rst_source 0 pulse(0 {vdd} 100u 1n 1n 1 2)
Rrst rst_source rst_n 1k
Vpd pd_source 0 pulse({vdd} 0 1m 1n 1n 1 2)
Rpd pd_source pd 1k
Vhigh high 0 {vdd}
Vlow low 0 0
Rnsel1 low nsel1 1k
Rnsel0 high nsel0 1k
Rwsel2 low wsel2 1k
Rwsel1 low wsel1 1k
Rwsel0 low wsel0 1k
Rclear low clear 1k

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

* Bridge the outputs back to vdd levels
Adone [d_done] [window_done] to_analog
Aacc [
+ d_acc0 d_acc1 d_acc2 d_acc3 d_acc4 d_acc5 d_acc6 d_acc7 d_acc8 d_acc9 d_acc10 d_acc11 d_acc12
+ d_acc13 d_acc14 d_acc15 d_acc16 d_acc17 d_acc18 d_acc19 d_acc20 d_acc21 d_acc22 d_acc23 d_acc24
+ d_acc25 d_acc26 d_acc27 d_acc28 d_acc29 d_acc30 d_acc31 d_acc32 d_acc33 d_acc34 d_acc35 d_acc36
+ d_acc37 d_acc38 d_acc39 d_acc40 d_acc41 d_acc42 d_acc43 d_acc44 d_acc45 d_acc46 d_acc47 d_acc48
+ d_acc49 d_acc50 d_acc51 d_acc52 d_acc53 d_acc54 d_acc55 d_acc56 d_acc57 d_acc58 d_acc59 d_acc60
+ d_acc61 d_acc62 d_acc63
+ ] [
+ acc0 acc1 acc2 acc3 acc4 acc5 acc6 acc7 acc8 acc9 acc10 acc11 acc12 acc13 acc14 acc15 acc16
+ acc17 acc18 acc19 acc20 acc21 acc22 acc23 acc24 acc25 acc26 acc27 acc28 acc29 acc30 acc31 acc32
+ acc33 acc34 acc35 acc36 acc37 acc38 acc39 acc40 acc41 acc42 acc43 acc44 acc45 acc46 acc47 acc48
+ acc49 acc50 acc51 acc52 acc53 acc54 acc55 acc56 acc57 acc58 acc59 acc60 acc61 acc62 acc63
+ ] to_analog
Acount [
+ d_count0 d_count1 d_count2 d_count3 d_count4 d_count5 d_count6 d_count7 d_count8 d_count9
+ d_count10 d_count11 d_count12 d_count13 d_count14 d_count15
+ ] [
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12
+ count13 count14 count15
+ ] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd}

.control
set num_threads=1
save clk fout window_done
save acc0 acc1 acc2 acc3 acc4 acc5 acc6 acc7 acc8 acc9 acc10 acc11 acc12 acc13 acc14 acc15 acc16 acc17 acc18 acc19 acc20 acc21 acc22 acc23 acc24 acc25 acc26 acc27 acc28 acc29 acc30 acc31 acc32 acc33 acc34 acc35 acc36 acc37 acc38 acc39 acc40 acc41 acc42 acc43 acc44 acc45 acc46 acc47 acc48 acc49 acc50 acc51 acc52 acc53 acc54 acc55 acc56 acc57 acc58 acc59 acc60 acc61 acc62 acc63
save count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13 count14 count15
tran 1u 78m

* Read acc and count after the third window
let last = length(time) - 1
let half = vecmax(v(clk)) / 2
let acc_value = 0
let count_value = 0
let bit = 0
while bit lt 64
  let acc_value = acc_value + 2^bit * (v(acc$&bit)[last] gt half)
  if bit lt 16
    let count_value = count_value + 2^bit * (v(count$&bit)[last] gt half)
  end
  let bit = bit + 1
end
echo "acc = $&acc_value"
echo "count = $&count_value"

* Leave the record for the accumulator check
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata logic_wave.txt v(clk) v(fout) v(window_done)
eprvcd d_acc0 d_acc1 d_acc2 d_acc3 d_acc4 d_acc5 d_acc6 d_acc7 d_acc8 d_acc9 d_acc10 d_acc11 d_acc12 d_acc13 d_acc14 d_acc15 d_acc16 d_acc17 d_acc18 d_acc19 d_acc20 d_acc21 d_acc22 d_acc23 d_acc24 d_acc25 d_acc26 d_acc27 d_acc28 d_acc29 d_acc30 d_acc31 d_acc32 d_acc33 d_acc34 d_acc35 d_acc36 d_acc37 d_acc38 d_acc39 d_acc40 d_acc41 d_acc42 d_acc43 d_acc44 d_acc45 d_acc46 d_acc47 d_acc48 d_acc49 d_acc50 d_acc51 d_acc52 d_acc53 d_acc54 d_acc55 d_acc56 d_acc57 d_acc58 d_acc59 d_acc60 d_acc61 d_acc62 d_acc63 d_nsel0 d_nsel1 d_wsel0 d_wsel1 d_wsel2 d_clear > logic.vcd
.endc
.end
