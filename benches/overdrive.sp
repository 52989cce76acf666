abelift overdrive at no load, then a 1 mA load, after trim

.include ../cir/sequencer.sp
.include fixture.inc

* EN, OVERDRIVE AND LOAD
* The bench source pushes up to 0.5 mA into vout from 19 to 24 us and stops at 3.3 V, which holds
* both output switches off. It is stronger than the output bleed, so the output is held at 3.3 V,
* and the deck prints the level held. The load comes 1 us after the source stops.
ven ens 0 pwl(0 0 0.2u 0 0.201u {vsup})
ren ens en 1k
.func window(t, start, stop) {min(1, max(0, (t-start)/100n)) - min(1, max(0, (t-stop)/100n))}
bover 0 vout i=vsel*0.5m*window(time, 19u, 24u)*min(1, max(0, (3.3-v(vout))/10m))
bload vout 0 i=vsel*1m*min(1, max(0, (time-25u)/100n))*compliance(v(vout))

.include trim.inc

* vout_min and recovery_us are taken from waves.txt by the post script
.control
tran 1n 31u 0 2n
meas tran ten when v(en)=0.8 rise=1
meas tran tready when v(ready)=0.8 rise=1
meas tran vheld avg v(vout) from=23u to=24u
let ready_us = (tready - ten)*1e6
if tready > 18e-6
  echo "Error: ready came later than 1 us before the overdrive"
end
echo "ready_us = $&ready_us"
echo "held_v = $&vheld"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout)
.endc

.end
