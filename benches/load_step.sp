abelift 0.1 to 1 mA load step with a 100 ns edge after trim, then releases to no load and returns

.include ../cir/sequencer.sp
.include fixture.inc

* EN AND LOAD
* 0.1 mA from wake-up and 1 mA from 22 us; at 29 us, 7 us after the step (recovery is held to
* 5 us), the load is released to 0 in 100 ns, and it returns to 1 mA in 100 ns at 39 us, once
* the output has settled at no load. Each edge is 100 ns. From a settled 1 mA, three more releases
* have their load back after 1, 2 and 4 us, while the output is still high: 42 and 43 us, 46 and
* 48 us, 51 and 55 us, each 3 us after the return before it. vload reads the load current.
ven ens 0 pwl(0 0 0.2u 0 0.201u {vsup})
ren ens en 1k
.func ramp(t, start) {min(1, max(0, (t-start)/100n))}
bload vout vl i=vsel*(0.1m + 0.9m*ramp(time, 22u) - 1m*ramp(time, 29u) + 1m*ramp(time, 39u)
+ - 1m*ramp(time, 42u) + 1m*ramp(time, 43u) - 1m*ramp(time, 46u) + 1m*ramp(time, 48u)
+ - 1m*ramp(time, 51u) + 1m*ramp(time, 55u))*compliance(v(vout))
vload vl 0 0

.include trim.inc

* undershoot_mv, recovery_us and the falls of pgood in the step window (22 to 29 us), the release's
* overshoot, the return's undershoot, the lowest output and the falls of pgood at no load between
* them, and the figures of each short-gap cycle are taken from waves.txt by the post script

.control
save v(vout) v(vin) v(ready) v(pgood) v(en) i(vload)
tran 1n 58u 0 2n
meas tran ten when v(en)=0.8 rise=1
meas tran tready when v(ready)=0.8 rise=1
let ready_us = (tready - ten)*1e6
if tready > 19e-6
  echo "Error: ready came later than 2 us before the step"
end
echo "ready_us = $&ready_us"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(pgood) v(vin) i(vload)
.endc

.end
