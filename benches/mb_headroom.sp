FAITE MB drain-source voltage at tap 0 against temperature
.include analog/faite_bias.spice
.include analog/faite_servo.spice
.include analog/faite_ladder_ref.spice
.include analog/faite_ladder.spice
.include analog/faite_pair.spice
.include analog/faite_translinear.spice

* supplies and bench references
* vcore is a bench source at the core rail's lowest, 1.37 V.
vsup vdd 0 {vdd}
vcore vcore 0 1.37
iin 0 iref {iref}
rin iref 0 1g
vvref vref_s 0 {vref}
rvref vref_s vref 10k

* enabled, tap 0 (smallest dV, largest ID2)
vpd pd_s 0 0
rpd pd_s pd 1k
vtap tap_s 0 0
rtap0 tap_s tap0 1k
rtap1 tap_s tap1 1k
rtap2 tap_s tap2 1k
rtap3 tap_s tap3 1k
rtap4 tap_s tap4 1k
rtap5 tap_s tap5 1k

* front end and translinear cell, wired as in the top level
xbias vdd vcore 0 iref pd pdb pdbc vga ib_tl1 ib_tlr ib_servo ib_ladref ib_ring ib_rail faite_bias
xladref vcore 0 pd pdbc vref ib_ladref rtop rtop foot faite_ladder_ref
xservo vcore 0 pd pdbc ib_servo vga gl gl faite_servo
xladder vcore 0 pd pdbc gl foot tap0 tap1 tap2 tap3 tap4 tap5 vtap faite_ladder
rib_rail vcore ib_rail 10meg
xpair 0 vga vtap id2 faite_pair
xtl vcore 0 pd pdbc id2 ib_tl1 ib_tlr iout faite_translinear
rib_ring ib_ring 0 1meg

* the ring's IOUT diode, four lvt units on the 1.2 V ring rail
vrail rail 0 1.2
xload1 iout iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xload2 iout iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xload3 iout iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xload4 iout iout rail rail sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save id2 xpair.src

* sweep -20 to 100 C in 10 C steps at the corner's process and vdd
let points = 13
let temperature = vector(points)
let vds = vector(points)
let kt = vector(points)
let index = 0
while index < points
  let celsius = -20 + 10*index
  option temp=$&celsius
  op
  let temperature[index] = celsius
  let vds[index] = v(id2) - v(xpair.src)
  let kt[index] = 8.617333e-5*(celsius + 273.15)
  let value = vds[index]
  echo "mb_headroom: $&celsius C, vds $&value V"
  destroy
  let index = index + 1
end

* table for the headroom measurement
settype temperature temperature
setscale temperature
wrdata mb_headroom.txt vds kt
.endc
.end
