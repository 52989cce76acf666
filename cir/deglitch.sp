.subckt deglitch vin vss en enf

* INPUT INVERTER
* Its on-resistance is a few percent of the filter resistor, so the passives set the delay.
xinp a en vin vin sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn a en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FILTER
* A poly resistor into a MIM capacitor, because they spread less over the corners than gate delays.
* 2 x 53 kohm into 1 pF is about 110 ns at tt, so a low pulse acts after 74 ns at ff_hot and
* 133 ns at ss_cold, inside the 50 to 200 ns window.
xr1 a r1 vss sky130_fd_pr__res_high_po w=1 l=160
xr2 r1 x vss sky130_fd_pr__res_high_po w=1 l=160
xc x vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* SCHMITT TRIGGER
* Thresholds near 60% and 33% of vin. Once x has crossed one, the output does not move back until
* x has crossed the other, so enf never makes a runt however close to the limit the pulse is.
xs1p sp x vin vin sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p s x sp vin sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p sp s vss vin sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs1n sn x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n s x sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n sn s vin vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* OUTPUT BUFFER
xb1p sb s vin vin sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n sb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xb2p enf sb vin vin sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ drives the clock gate and the sequencer
xb2n enf sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends deglitch
