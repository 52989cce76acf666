.subckt softstart vin vss vref fb bias_en run bypass ssref

* STATE DECODE
* idle is high in OFF and BIAS, follow in BIAS alone. In OFF the capacitor holds the level it had in
* READY, because fb floats up to vout there and settles again only once the divider is enabled.
xmn1p fa run vin vin sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum, static logic
xmn2p idle bypass fa vin sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1n idle run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmn2n idle bypass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmiip idleb idle vin vin sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiin idleb idle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xma1p followb idle vin vin sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma2p followb bias_en vin vin sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma1n followb idle na vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xma2n na bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmfip follow followb vin vin sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfin follow followb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* WELL AT THE HIGHER OF VREF AND SSREF
* ssref can stand above vref while it holds or follows fb, so the switches towards vref sit in this
* well and are turned off with their gates at it. A well on vin instead would leave their
* sources 0.5 V below the body and the ramp switch too weak at ss_cold.
xmw1 well ssref vref well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3    $ minimum, carries only well charge
xmw2 well vref ssref well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* The pair only pulls the well up, so it is tied back to vref while ramping or bypassed. Otherwise a
* well left high from power-down would slow the ramp switch by body effect.
xgwp gw idleb well well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3    $ minimum, drives one gate
xgwn gw idleb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmwr vref gw well well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5    $ small, resets the well in under a microsecond

* FOLLOW WELL AT THE HIGHER OF FB AND SSREF
* fb stands near vout in OFF while ssref holds, so the follow PMOS sits in its own well and is
* turned off with its gate at that well.
xmv1 fwell ssref fb fwell sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3    $ minimum, carries only well charge
xmv2 fwell fb ssref fwell sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xgfp gf follow fwell fwell sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3    $ minimum, drives one gate
xgfn gf follow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* The pair only pulls the well up, so it is tied to ssref while following. A well left near vout from
* OFF would otherwise raise the follow PMOS's threshold and leave a dead band above the NMOS's range.
xmvr ssref gf fwell fwell sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5    $ small, resets the well within BIAS

* FOLLOW SWITCH
xmfp ssref gf fb fwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21    $ passes fb above about 0.9 V
xmfn ssref follow fb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21    $ passes fb below about 0.8 V

* RAMP RESISTOR AND CAPACITOR
xgrp gr run well well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3    $ minimum, drives one gate from the well
xgrn gr run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmr top gr vref well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21    $ under 10 k at ss_cold with no body effect, 3% of the resistor
xr1 top r1 vss sky130_fd_pr__res_high_po w=1 l=232    $ 4 x 75.7 k with 5 pF and the switch, 1.6 us at tt
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=232
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=232
xr4 r3 ssref vss sky130_fd_pr__res_high_po w=1 l=232
xc ssref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ 5 pF, large against the amplifier input

* BYPASS SWITCH
xgbp gb bypass well well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xgbn gb bypass vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xmb ssref gb vref well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21    $ same as the ramp switch, under 10 k

.ends softstart
