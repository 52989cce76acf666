abelift 40 ns low pulse on en in READY at 1 mA after trim

.include ../cir/sequencer.sp
.include fixture.inc

* EN AND LOAD
* en is high from 0.2 us and low for 40 ns at 21 us, which the en filter must ignore
ven ens 0 pwl(0 0 0.2u 0 0.201u {vsup} 21u {vsup} 21.001u 0 21.04u 0 21.041u {vsup})
ren ens en 1k
bload vout 0 i=vsel*1m*compliance(v(vout))

.include trim.inc

* vout_dev_pct, pgood_falls and ready_falls are taken from waves.txt by the post script
.control
tran 1n 24u 0 2n
meas tran ten when v(en)=0.8 rise=1
meas tran tready when v(ready)=0.8 rise=1
let ready_us = (tready - ten)*1e6
if tready > 20e-6
  echo "Error: ready came later than 1 us before the en pulse"
end
echo "ready_us = $&ready_us"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(en) v(pgood) v(ready) v(vin)
.endc

.end
