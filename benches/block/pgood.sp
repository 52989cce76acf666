power-good comparator thresholds on a slow output ramp, with and without ripple
.include ../../cir/divider.sp
.include ../../cir/bias.sp
.include ../../cir/pgood.sp

.param vdd=1.8 vref=1.2 target=3.0
.csparam vdd={vdd}
.csparam target={target}

* SOURCES
vin vin 0 {vdd}
vpg vinpg 0 {vdd}
vpgr vinpgr 0 {vdd}
vrs vrefs 0 {vref}
rref vrefs vref 2k
ven ens 0 pwl(0 0 1u 0 1.001u {vdd})
ren ens en 1k
vt3 t3s 0 {vdd}
rt3 t3s t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* OUTPUT RAMP AND STEPS
* The ramp crosses each threshold at 1 mV/us, slow against the comparator's 0.3 us. The steps then
* go 0.5% of the target across each threshold (98.0 to 99.0% rising, 97.5 to 96.5% falling).
vramp vr 0 pwl(0 2.9 10u 2.9 15u 2.945 35u 2.965 40u 2.965 45u 2.92 65u 2.9
+ 65.01u 2.94 75u 2.94 75.01u 2.97 85u 2.97 85.01u 2.925 95u 2.925 95.01u 2.895 100u 2.895)

* RIPPLE
* 60 mV peak to peak of 5 MHz triangle with zero mean, so v(vr) is the mean of v(vout)
vrip vout vr pulse(-0.03 0.03 0 99.9n 99.9n 0.1n 200n)

* DEVICES
* xpg sees the ramp alone and xpgr the ramp with ripple. Each has its own divider and supply.
xbias vin 0 vref en nb bias
xdiv vr 0 fb pgr pgf t0 t1 t2 t3 en fbb divider
xpg vinpg 0 vref pgr pgf nb pg_raw pgood
cfb fb 0 0.1p    $ amplifier input, estimated
xdivr vout 0 fbr pgrr pgfr t0 t1 t2 t3 en fbbr divider
xpgr vinpgr 0 vref pgrr pgfr nb pg_ripple pgood
cfbr fbr 0 0.1p

.control
set num_threads=1
save v(vout) v(vr) v(pg_raw) v(pg_ripple) i(vpg)
tran 2n 100u 0 5n
let half = vdd/2

* THRESHOLDS
meas tran vrise find v(vr) when v(pg_raw)=$&half rise=1
meas tran vfall find v(vr) when v(pg_raw)=$&half fall=1
meas tran vrise_ripple find v(vr) when v(pg_ripple)=$&half rise=1
meas tran vfall_ripple find v(vr) when v(pg_ripple)=$&half fall=1
meas tran ipg avg i(vpg) from=35u to=40u
let rise_pct = vrise/target*100
let fall_pct = vfall/target*100
let rise_ripple_pct = vrise_ripple/target*100
let fall_ripple_pct = vfall_ripple/target*100
let ipg_ua = -ipg*1e6
echo "rise_pct = $&rise_pct"
echo "fall_pct = $&fall_pct"
echo "rise_ripple_pct = $&rise_ripple_pct"
echo "fall_ripple_pct = $&fall_ripple_pct"
echo "ipg_ua = $&ipg_ua"

* STEP RESPONSE
meas tran trise when v(pg_ripple)=$&half rise=2
meas tran tfall when v(pg_ripple)=$&half fall=2
let rise_delay_us = (trise - 75u)*1e6
let fall_delay_us = (tfall - 95u)*1e6
echo "rise_delay_us = $&rise_delay_us"
echo "fall_delay_us = $&fall_delay_us"

* EDGE COUNT
* Exactly four edges of pg_ripple (one at each ramp crossing and each step) show that the
* ripple makes no chatter.
let high = v(pg_ripple) gt half
let count = length(high)
let steps = abs(high[1,count-1] - high[0,count-2])
let pg_edges = mean(steps)*(count-1)
echo "pg_edges = $&pg_edges"
.endc
.end
