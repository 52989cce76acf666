doubler and clock generator testbench

.include ../cir/doubler.sp
.include ../cir/clockgen.sp

.param vdd=1.8
.param iload=1.1m
.param duty=0.5

* SUPPLY AND INPUTS
vvin vin 0 {vdd}
vclk clks 0 pulse(0 {vdd} 100n 1n 1n {duty*200n-1n} 200n)
rclk clks clk 1k
ven ens 0 {vdd}
ren ens en 1k
vregulate regulates 0 {vdd}
rregulate regulates regulate 1k

* POWER STAGE
xclockgen vin 0 vh clk en regulate pl nl pr nr sell sellb selr selrb clkg clockgen
xdoubler vin 0 vout vh tl tr bl br gl gr pl nl pr nr doubler

* CAPACITORS OF THE TOP
xcf1 tl bl sky130_fd_pr__cap_mim_m3_1 w=500 l=500
xcf2 tr br sky130_fd_pr__cap_mim_m3_1 w=500 l=500
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500
xcvh vh 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* met3 plate to substrate, not in the MIM model
cbl bl 0 3p
cbr br 0 3p

* LOADS OF THE NEXT STAGES
* second-stage switches of the amplifier and the sequencer input
csell sell 0 20f
csellb sellb 0 20f
cselr selr 0 20f
cselrb selrb 0 20f
cclkg clkg 0 10f
iload vout 0 {iload}

* OUTPUT SWITCH GATES
* Each output switch is held fully on in its own phase, through an inverter pair on vh
* in place of the amplifier.
xgla gla sellb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xglb gla sellb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xglc gl gla 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
xgld gl gla vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
xgra gra selrb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xgrb gra selrb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xgrc gr gra 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
xgrd gr gra vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* START NEAR THE SETTLED STATE
* the clock starts low, so the right plate discharges and the left one charges
.ic v(vout)={2*vdd-0.3} v(vh)={2*vdd-0.1} v(tr)={2*vdd-0.1} v(br)={vdd} v(tl)={vdd} v(bl)=0

.control
set num_threads=1
save v(xclockgen.ck) v(vin) v(vh) v(tl) v(tr) v(bl) v(br) v(gl) v(gr) v(pl) v(nl) v(pr) v(nr) vvin#branch
* The clock generator's phases lag clk by about 50 ns, so the run ends 50 ns after the last phase
* edge.
tran 0.1n 4.1u 0 0.2n

let vhalf = v(vin)[0]/2
let glx = v(gl) - v(vh)/2
let grx = v(gr) - v(vh)/2

* DEFICIT AT THE END OF EACH CHARGE PHASE
meas tran tendl when v(nl)=vhalf fall=last
meas tran tendr when v(nr)=vhalf fall=last
meas tran tle find v(tl) at=tendl
meas tran ble find v(bl) at=tendl
meas tran tre find v(tr) at=tendr
meas tran bre find v(br) at=tendr
let deficitl = 1e3*(vhalf*2 - tle + ble)
let deficitr = 1e3*(vhalf*2 - tre + bre)
let deficit_mv = max(deficitl, deficitr)

* HEADROOM AT THE END OF EACH DISCHARGE PHASE
meas tran tdisl when v(pl)=vhalf rise=last
meas tran tdisr when v(pr)=vhalf rise=last
* the last 60 ns of each discharge phase, clear of the top plate's rise at its start
let leftfrom = tdisl - 60n
let rightfrom = tdisr - 60n
meas tran tlmin min v(tl) from=$&leftfrom to=tdisl
meas tran trmin min v(tr) from=$&rightfrom to=tdisr
let headroom_mv = 1e3*(min(tlmin, trmin) - 3.0)

* OUTPUT SWITCH GAP
meas tran tloff when glx=0 rise=last
meas tran tron when grx=0 fall=last
meas tran troff when grx=0 rise=last
meas tran tlon when glx=0 fall=last
let gap_ns = 1e9*max(tron - tloff, tlon - troff)

* BOTTOM PLATE DEAD TIME
meas tran tplr when v(pl)=vhalf rise=last
meas tran tnlr when v(nl)=vhalf rise=last
meas tran tnlf when v(nl)=vhalf fall=last
meas tran tplf when v(pl)=vhalf fall=last
meas tran tprr when v(pr)=vhalf rise=last
meas tran tnrr when v(nr)=vhalf rise=last
meas tran tnrf when v(nr)=vhalf fall=last
meas tran tprf when v(pr)=vhalf fall=last
let dead_ns = 1e9*min(min(tnlr - tplr, tplf - tnlf), min(tnrr - tprr, tprf - tnrf))

* LENGTH OF THE CORRECTED CLOCK'S HIGH PHASE
meas tran tckr when v(xclockgen.ck)=vhalf rise=last
meas tran tckf when v(xclockgen.ck)=vhalf fall=last
let phase_ns = 1e9*(tckf - tckr)
if phase_ns < 0
  let phase_ns = phase_ns + 200
end

print deficit_mv headroom_mv gap_ns dead_ns phase_ns

* QUIESCENT INPUT CURRENT
alterparam iload=0
reset
tran 0.1n 4.05u 0 0.2n
meas tran iin avg vvin#branch from=3.2u to=4.0u
let iin_ua = -1e6*iin
print iin_ua
.endc

.end
