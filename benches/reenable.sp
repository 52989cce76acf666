abelift re-enable after a short power-down at no load, then a restart at 1 mA

.include ../cir/sequencer.sp
.include fixture.inc

* EN
* High from 0.2 us, low at 20 us for 0.3 us, high again, and low at 40 us for 1 us, once the
* first re-enable has reached ready (about 17 us after en returns) and the output has settled.
* Off-times of 50 to 200 ns fall inside the en filter's band, where either outcome is allowed,
* so the rows take 0.3 and 1 us. Each power-down is judged until the next one starts, the second
* until 60 us. Then a 1 mA load comes at 60 us, and en is low for 0.3 us at 64 us, which the
* filter accepts: the load drains the rail until the pump restarts, and the restart is timed.
ven ens 0 pwl(0 0 0.2u 0 0.201u {vsup} 20u {vsup} 20.001u 0 20.3u 0 20.301u {vsup}
+ 40u {vsup} 40.001u 0 41u 0 41.001u {vsup} 64u {vsup} 64.001u 0 64.3u 0 64.301u {vsup})
ren ens en 1k
bload vout vl i=vsel*1m*min(1, max(0, (time-60u)/100n))*compliance(v(vout))
vload vl 0 0

* peak_pct, error_pct and the highest output in BIAS and in SOFTSTART are taken from waves.txt
* by the post script.
* The output error is taken against the output settled before en fell, so the
* code stays at 8 and no trim run is made.
.control
set num_threads=1
alterparam vsel = 1
reset
save v(vout) v(vin) v(ready) v(pgood) v(en) v(xdut.fb) v(xdut.ssref) v(xdut.bias_en) v(xdut.ss_run) v(xdut.bl) i(vload)
tran 1n 84u 0 2n
meas tran tback when v(en)=0.8 rise=2
meas tran tpg when v(pgood)=0.8 rise=2
meas tran tready when v(ready)=0.8 rise=2
meas tran tback2 when v(en)=0.8 rise=3
meas tran tpg2 when v(pgood)=0.8 rise=3
meas tran tready2 when v(ready)=0.8 rise=3
meas tran fbsettled avg v(xdut.fb) from=19u to=20u
meas tran refsettled avg v(xdut.ssref) from=19u to=20u
let pgood_us = (tpg - tback)*1e6
let ready_us = (tready - tback)*1e6
let pgood_us_2 = (tpg2 - tback2)*1e6
let ready_us_2 = (tready2 - tback2)*1e6
let loop_error_mv = 1e3*(fbsettled - refsettled)
if tready > 39e-6
  echo "Error: ready came later than 1 us before en fell again"
end
echo "pgood_us = $&pgood_us"
echo "ready_us = $&ready_us"
echo "pgood_us_2 = $&pgood_us_2"
echo "ready_us_2 = $&ready_us_2"
echo "loop_error_mv = $&loop_error_mv"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(en) v(pgood) v(vin) v(xdut.bias_en) v(xdut.ss_run) v(xdut.bl) i(vload)
.endc

.end
