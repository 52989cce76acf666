abelift 0.1 to 1 mA load step with a 100 ns edge after trim, then a release to no load and the return

.include ../cir/sequencer.sp
.include fixture.inc

* EN AND LOAD
* 0.1 mA from wake-up and 1 mA from 22 us; at 29 us, 7 us after the step (recovery is held to
* 5 us), the load is released to 0 in 100 ns, and it returns to 1 mA in 100 ns at 39 us, once
* the output has settled at no load. Each edge is 100 ns.
ven ens 0 pwl(0 0 0.2u 0 0.201u {vsup})
ren ens en 1k
.func ramp(t, start) {min(1, max(0, (t-start)/100n))}
bload vout 0 i=vsel*(0.1m + 0.9m*ramp(time, 22u) - 1m*ramp(time, 29u) + 1m*ramp(time, 39u))*compliance(v(vout))

.include trim.inc

* undershoot_mv and recovery_us (step window 22 to 29 us), release_overshoot_mv,
* return_undershoot_mv, and the lowest output and the falls of pgood at no load between the
* release and the return are taken from waves.txt by the post script

.control
tran 1n 41u 0 2n
meas tran ten when v(en)=0.8 rise=1
meas tran tready when v(ready)=0.8 rise=1
let ready_us = (tready - ten)*1e6
if tready > 19e-6
  echo "Error: ready came later than 2 us before the step"
end
echo "ready_us = $&ready_us"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(pgood) v(vin)
.endc

.end
