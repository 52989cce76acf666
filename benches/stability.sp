abelift stability, one phase held, loop broken at vout and at fb

.param vdd=1.8 vref=1.2
.param phase=1 iload=1m
.param left={2-phase} right={phase-1}
.param top={2*vdd-0.1}
* loop breaks, swapped between the two ac runs by alterparam
.param lv=1e9 cv=1 lf=1n cf=1e-18

.include ../cir/doubler.sp
.include ../cir/amplifier.sp
.include ../cir/divider.sp
.include ../cir/bias.sp

.csparam left={left}

* SUPPLY, REFERENCE AND BIAS
vvin vin 0 {vdd}
vvref vrefs 0 {vref}
rvref vrefs ref 2k
ven ens 0 {vdd}
ren ens en 1k
xbias vin 0 ref en nb bias

* HELD PHASE
* Each top plate sits on a source at its level through 1 H, so the flying capacitor stays in the loop
* above a few kHz while the DC level is held.
vtl tls 0 {left*top+right*vdd}
ltl tls tl 1
vtr trs 0 {right*top+left*vdd}
ltr trs tr 1
vpl pls 0 {right*vdd}
rpl pls pl 1k
vnl nls 0 {right*vdd}
rnl nls nl 1k
vpr prs 0 {left*vdd}
rpr prs pr 1k
vnr nrs 0 {left*vdd}
rnr nrs nr 1k
esell sells 0 vh 0 {left}
rsell sells sell 1k
esellb sellbs 0 vh 0 {right}
rsellb sellbs sellb 1k
eselr selrs 0 vh 0 {right}
rselr selrs selr 1k
eselrb selrbs 0 vh 0 {left}
rselrb selrbs selrb 1k

* POWER STAGE
xpower vin 0 vsw vh tl tr bl br gl gr pl nl pr nr doubler
vsw vsw vout 0
xcf1 tl bl sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=400
xcf2 tr br sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=400
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=400
xcvh vh 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16
iload vout 0 {iload}

* LOOP BREAK AT VOUT
lbv vout sense {lv}
cbv sense injv {cv}
vinjv injv 0 dc 0 ac 1

* DIVIDER AT CODE 8
xdiv sense 0 fbd pgr pgf t0 t1 t2 t3 en fbbd divider
rt0 0 t0 1k
rt1 0 t1 1k
rt2 0 t2 1k
rt3 ens t3 1k

* LOOP BREAK AT FB
lbf fbd fbi {lf}
cbf fbi injf {cf}
vinjf injf 0 dc 0 ac 1

* AMPLIFIER
xamp vh 0 ref fbi sense tl tr gl gr sell sellb selr selrb nb amplifier

* ESTIMATED WIRE LOADS
cwbl bl 0 3.4p
cwbr br 0 3.4p
cwgl gl 0 60f
cwgr gr 0 60f
cwfb fbi 0 20f
cwref ref 0 20f

.control
set num_threads=1

op
let vout_op = v(vout)
let top_op = left*v(tl)+(1-left)*v(tr)
let isw_ma = 1e3*i(vsw)
let loop_error_mv = 1e3*(v(fbd)-v(ref))
print vout_op top_op isw_ma loop_error_mv

* BROKEN AT VOUT
ac dec 40 0.1 1g
let tv = -v(vout)/v(sense)
let tvdb = db(tv)
let tvph = 180/pi*ph(tv)
let gain_db = tvdb[0]
meas ac ugf_hz when tvdb=0 fall=last
meas ac phv find tvph when tvdb=0 fall=last
* wrapped phase, so a lag beyond 180 deg reads positive and gives a negative margin
if phv > 0
  let pm_vout = phv-180
else
  let pm_vout = phv+180
end
let ugf_mhz = ugf_hz/1e6
print gain_db ugf_mhz pm_vout
set wr_singlescale
set wr_vecnames
wrdata loop.txt tvdb tvph
set pmv = "$&pm_vout"

* BROKEN AT FB
alterparam lv=1n
alterparam cv=1e-18
alterparam lf=1e9
alterparam cf=1
reset
ac dec 40 0.1 1g
let tf = -v(fbd)/v(fbi)
let tfdb = db(tf)
let tfph = 180/pi*ph(tf)
meas ac phf find tfph when tfdb=0 fall=last
meas ac ugf_fb_hz when tfdb=0 fall=last
let ugf_fb_mhz = ugf_fb_hz/1e6
if phf > 0
  let pm_fb = phf-180
else
  let pm_fb = phf+180
end
print ugf_fb_mhz pm_fb
let phase_margin = min(pm_fb, $pmv)
print phase_margin
.endc

.end
