abelift load release from 1 mA and return to 1 mA after trim

.include ../cir/sequencer.sp
.include fixture.inc

* EN AND LOAD
* 1 mA from wake-up, released to 0 in 100 ns at 19 us and back to 1 mA in 100 ns at 29 us, once the output has settled at no load
ven ens 0 pwl(0 0 0.2u 0 0.201u {vsup})
ren ens en 1k
bload vout 0 i=vsel*1m*(1 - min(1, max(0, (time-19u)/100n)) + min(1, max(0, (time-29u)/100n)))*compliance(v(vout))

.include trim.inc

* overshoot_mv and undershoot_mv are taken from waves.txt by the post script
.control
tran 1n 31u 0 2n
meas tran ten when v(en)=0.8 rise=1
meas tran tready when v(ready)=0.8 rise=1
let ready_us = (tready - ten)*1e6
if tready > 18e-6
  echo "Error: ready came later than 1 us before the release"
end
echo "ready_us = $&ready_us"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout)
.endc

.end
