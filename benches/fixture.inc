* SUPPLY, REFERENCE AND TRIM PINS
* vsel is 0 for the production trim run (1.8 V, 1 mA, 27 C) and 1 for the bench's own run at the corner
.param vdd=1.8 vref=1.2
.param code=8 vsel=0
.param duty=0.5
.param vsup={vsel*vdd+(1-vsel)*1.8}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

vvin vin 0 {vsup}
vvref vrefs 0 {vref}
rvref vrefs vref 2k
* The trim run keeps the tester's 50% clock, and the bench's own run takes duty.
vclk clks 0 pulse(0 {vsup} 0 1n 1n {(vsel*duty+(1-vsel)*0.5)*200n-1n} 200n)
rclk clks clk 1k
vtrim0 t0s 0 {bit0*vsup}
vtrim1 t1s 0 {bit1*vsup}
vtrim2 t2s 0 {bit2*vsup}
vtrim3 t3s 0 {bit3*vsup}
rtrim0 t0s trim0 1k
rtrim1 t1s trim1 1k
rtrim2 t2s trim2 1k
rtrim3 t3s trim3 1k

* DEVICE UNDER TEST
* Each deck includes its sequencer ahead of this file, either the co-simulated RTL
* (cir/sequencer.sp) or the synthesised hd cells (cir/sequencer_gates.sp).
.include ../cir/abelift.sp
xdut vin 0 vout vref clk en trim0 trim1 trim2 trim3 pgood ready abelift

* CLOCK RUNNING BEFORE THE BENCH
* The system's clock runs long before en, so the clock generator's duty filter starts at its level
* under the bench's clock, half the clock's mean. A deck that sets clock_settled = 0 starts it from
* 0 V instead, as for a clock that starts with en.
.param clock_settled=1
.param clock_mean={vsup*(vsel*duty+(1-vsel)*0.5)/2}
.ic v(xdut.xclock.x)={clock_settled*clock_mean} v(xdut.xclock.m1)={clock_settled*clock_mean}
+ v(xdut.xclock.m)={clock_settled*clock_mean}

* LOADS OF THE LOGIC OUTPUTS AND THE TRIM RUN
* Current loads behave as an electronic load: the set current above 2.5 V, falling
* to zero with the output below that, so that a load present from power-up does not
* drive the output negative before the pump runs.
.func compliance(v) {min(1, max(0, v/2.5))}
cpgood pgood 0 1p
cready ready 0 1p

* TRIM RUN START
* In the trim run alone (vsel = 0) vout is held at 3.0 V and the soft-start node at vref, each
* through 1 kohm. fb would otherwise still be on its way down from vout when SOFTSTART begins,
* because the divider is open in power-down. At tload, just after regulate, the vout hold gives
* way to the 1 mA load. The reference hold stays, as the bypass switch does in READY.
.param tload=3.2u
.csparam tload={tload}
.func handover(t) {min(1, max(0, (t - tload)/100n))}
bhold vout 0 i=(1-vsel)*(1 - handover(time))*(v(vout) - 3.0)/1k
bholdref xdut.ssref 0 i=(1-vsel)*(v(xdut.ssref) - vref)/1k
btrim vout 0 i=(1-vsel)*1m*handover(time)*compliance(v(vout))
