abelift output after trim at no load and at 1 mA

.include ../cir/sequencer.sp
.include fixture.inc

* EN AND LOAD
* no load until 22 us, then 1 mA with a 100 ns edge
ven ens 0 pwl(0 0 0.2u 0 0.201u {vsup})
ren ens en 1k
bload vout 0 i=vsel*1m*min(1, max(0, (time-22u)/100n))*compliance(v(vout))

.include trim.inc

.control
tran 1n 26u 0 2n
meas tran ten when v(en)=0.8 rise=1
meas tran tready when v(ready)=0.8 rise=1
meas tran vout_noload avg v(vout) from=21u to=22u
meas tran vout_fullload avg v(vout) from=25u to=26u
meas tran ripplenoload pp v(vout) from=21u to=22u
meas tran ripplefull pp v(vout) from=25u to=26u
let ready_us = (tready - ten)*1e6
let vout_pp_noload_mv = ripplenoload*1e3
let vout_pp_fullload_mv = ripplefull*1e3
if tready > 19e-6
  echo "Error: ready came later than 2 us before the no-load window"
end
echo "ready_us = $&ready_us"
echo "vout_pp_noload_mv = $&vout_pp_noload_mv"
echo "vout_pp_fullload_mv = $&vout_pp_fullload_mv"
.endc

.end
