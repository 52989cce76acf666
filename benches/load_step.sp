abelift 0.1 to 1 mA load step with a 100 ns edge after trim

.include ../cir/sequencer.sp
.include fixture.inc

* EN AND LOAD
ven ens 0 pwl(0 0 0.2u 0 0.201u {vsup})
ren ens en 1k
bload vout 0 i=vsel*(0.1m + 0.9m*min(1, max(0, (time-22u)/100n)))*compliance(v(vout))

.include trim.inc

* undershoot_mv and recovery_us are taken from waves.txt by the post script

.control
tran 1n 29u 0 2n
meas tran ten when v(en)=0.8 rise=1
meas tran tready when v(ready)=0.8 rise=1
let ready_us = (tready - ten)*1e6
if tready > 19e-6
  echo "Error: ready came later than 2 us before the step"
end
echo "ready_us = $&ready_us"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout)
.endc

.end
