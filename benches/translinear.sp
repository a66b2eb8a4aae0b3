FAITE translinear product law
.include analog/faite_translinear.spice

* supplies and block inputs, each a bench current with 1 TOhm beside it
* vcore is a bench source at the core rail's nominal 1.4 V.
vsup vdd 0 {vdd}
vcore vcore 0 1.4
vpd pd 0 0
vpdb pdb 0 {vdd}
iid2 id2 0 5n
rid2 id2 0 1t
iid1 0 ib_tl1 12.5n
rid1 ib_tl1 0 1t
iiref 0 ib_tlr 12.5n
riref ib_tlr 0 1t

xdut vcore 0 pd pdb id2 ib_tl1 ib_tlr iout faite_translinear

* the ring's input diode as the load
xload iout iout vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save @m.xload.msky130_fd_pr__pfet_01v8[id]
let cases = 5
let ratio = vector(cases)
let expect = vector(cases)
compose scale_id2 values 1 4 1 1 0.25
compose scale_id1 values 1 1 1.25 1 1
compose scale_iref values 1 1 1 1.25 1
let k = 0
while k < cases
  let value = 5n * scale_id2[k]
  alter iid2 $&value
  let value = 12.5n * scale_id1[k]
  alter iid1 $&value
  let value = 12.5n * scale_iref[k]
  alter iiref $&value
  op
  let iout = abs(@m.xload.msky130_fd_pr__pfet_01v8[id])
  let ratio[k] = iout / (5n*scale_id2[k] * scale_iref[k] / scale_id1[k])
  let k = k + 1
end
print ratio
let base = ratio[0]
let dev = abs(ratio / base - 1) * 100
let worst = vecmax(dev)
let scale_err = abs(base - 1) * 100
echo "product_law_error_pct = $&worst"
echo "gain_error_pct = $&scale_err"
.endc
.end
