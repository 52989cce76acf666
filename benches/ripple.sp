abelift output ripple at 1 mA after trim, then a 40 ns low pulse on en in READY

.include ../cir/sequencer.sp
.include fixture.inc

* EN AND LOAD
* en is high from 0.2 us. After the ripple window it is low for 40 ns at 22 us, which the en filter
* must ignore.
ven ens 0 pwl(0 0 0.2u 0 0.201u {vsup} 22u {vsup} 22.001u 0 22.04u 0 22.041u {vsup})
ren ens en 1k
bload vout 0 i=vsel*1m*compliance(v(vout))

.include trim.inc

* vout_dev_pct, pgood_falls and ready_falls are taken from waves.txt by the post script
.control
tran 1n 25u 0 2n
meas tran ten when v(en)=0.8 rise=1
meas tran tready when v(ready)=0.8 rise=1
meas tran ripple pp v(vout) from=21u to=22u
meas tran vmean avg v(vout) from=21u to=22u
let ready_us = (tready - ten)*1e6
let vout_pp_mv = ripple*1e3
if tready > 19e-6
  echo "Error: ready came later than 2 us before the ripple window"
end
echo "ready_us = $&ready_us"
echo "vout_pp_mv = $&vout_pp_mv"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(en) v(pgood) v(ready) v(vin)
.endc

.end
