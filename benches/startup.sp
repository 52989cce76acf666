abelift wake-up into 3 kohm after the production trim

.include ../cir/sequencer.sp
.include fixture.inc

* EN AND LOAD
ven ens 0 pwl(0 0 0.2u 0 0.201u {vsup})
ren ens en 1k
rload vout 0 {vsel > 0.5 ? 3k : 1g}

.include trim.inc

* The clock starts 0.2 us before en, so the duty filter starts from 0 V and the first clocks come
* late: the longest wake-up.
.param clock_settled=0

* pgood_us, vout_error_pct and pg_raw_rises are taken from waves.txt by the post script
.control
tran 1n 24u 0 2n
meas tran ten when v(en)=0.8 rise=1
meas tran tready when v(ready)=0.8 rise=1
meas tran vout_final avg v(vout) from=23u to=24u
meas tran fbfinal avg v(xdut.fb) from=23u to=24u
meas tran reffinal avg v(xdut.ssref) from=23u to=24u
let ready_us = (tready - ten)*1e6
let loop_error_pct = 100*(fbfinal - reffinal)/reffinal
echo "ready_us = $&ready_us"
echo "loop_error_pct = $&loop_error_pct"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(en) v(pgood) v(ready) v(xdut.pg_raw) v(vin)
.endc

.end
