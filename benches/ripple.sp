abelift output ripple at 1 mA after trim

.include ../cir/sequencer.sp
.include fixture.inc

* EN AND LOAD
ven ens 0 pwl(0 0 0.2u 0 0.201u {vsup})
ren ens en 1k
bload vout 0 i=vsel*1m*compliance(v(vout))

.include trim.inc

.control
tran 1n 22u 0 2n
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
wrdata waves.txt v(vout)
.endc

.end
