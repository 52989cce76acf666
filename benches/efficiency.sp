abelift efficiency at 1 mA after trim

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
meas tran iin avg i(vvin) from=21u to=22u
meas tran vmean avg v(vout) from=21u to=22u
meas tran vsupply avg v(vin) from=21u to=22u
let eta_pct = 100*vmean*1e-3/(vsupply*(-iin))
let ready_us = (tready - ten)*1e6
if tready > 19e-6
  echo "Error: ready came later than 2 us before the window"
end
echo "ready_us = $&ready_us"
echo "eta_pct = $&eta_pct"
.endc

.end
