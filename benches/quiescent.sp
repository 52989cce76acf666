abelift input current at no load after trim

.include ../cir/sequencer.sp
.include fixture.inc

* EN, NO LOAD
ven ens 0 pwl(0 0 0.2u 0 0.201u {vsup})
ren ens en 1k

.include trim.inc

.control
tran 1n 22u 0 2n
meas tran ten when v(en)=0.8 rise=1
meas tran tready when v(ready)=0.8 rise=1
meas tran iin avg i(vvin) from=21u to=22u
meas tran vmean avg v(vout) from=21u to=22u
let iin_ua = -iin*1e6
let ready_us = (tready - ten)*1e6
if tready > 19e-6
  echo "Error: ready came later than 2 us before the window"
end
echo "ready_us = $&ready_us"
echo "iin_ua = $&iin_ua"
.endc

.end
