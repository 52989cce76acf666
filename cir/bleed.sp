.subckt bleed vin vss vout fbb ref nb

* OUTPUT BLEED
* With the output held above target the amplifier turns both output switches off, and at no load
* only the divider and the minimum load discharge Cout, about 0.05 V/us, while the amplifier winds
* up. The bleed sinks a fixed current from vout while the tap fbb, 1% below fb, stands above the
* reference, so an overshoot returns to 1% high at about 0.2 V/us and the loop stays near its
* working point. At target fbb is 12 mV below the reference and the bleed is off. Every current
* is scaled from nb, so all of it is off in power-down. The comparator runs on 0.75 uA, because
* the no-load input current has little room.

* INPUT PAIR
* fbb drives the diode side, as in the power-good comparator, so x rises when fbb is above ref.
xmt tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5    $ half a unit, 0.5 uA, so each side carries the second stage's 0.25 uA
xmin y fbb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41    $ 40 um2, a few mV of offset against the 12 mV to the tap; 5 V, the gate sees vout in power-down
xmref x ref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41

* MIRROR LOAD
xml1 y y vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ standard Vt for drain headroom at ss_cold and 1.7 V
xml2 x y vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FIRST-STAGE FILTER
* 1.2 Mohm from x to y limits the gain, so x stays within a few hundred mV of its switching level
* instead of running to a rail, and with 0.2 pF the stage averages the 5 MHz ripple.
xrx1 x rx1 vss sky130_fd_pr__res_high_po w=0.35 l=200    $ 6 x 200 k
xrx2 rx1 rx2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrx3 rx2 rx3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrx4 rx3 rx4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrx5 rx4 rx5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrx6 rx5 y vss sky130_fd_pr__res_high_po w=0.35 l=200
xcx x vin sky130_fd_pr__cap_mim_m3_1 w=10 l=10    $ 0.2 pF

* SECOND STAGE
xm2 o2 x vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ matches the load at 0.25 uA, so x switches at the level of y
xm2l o2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5    $ a quarter unit, 0.25 uA

* DRIVER
* o2 is low when fbb is above ref, so three inverters give on. The first is long, to limit crowbar
* current while o2 moves slowly.
xmi1p o2b o2 vin vin sky130_fd_pr__pfet_01v8_hvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1n o2b o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmi2p o2c o2b vin vin sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2n o2c o2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmi3p on o2c vin vin sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ drives the bleed switch's gate
xmi3n on o2c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BLEED
* 100 units of nb, 100 uA at tt, which takes 0.2 V/us from Cout; the switch sits on vout.
xmbs vout on bs vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41    $ 5 V, a few kohm with vin on its gate
xmbm bs nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 ad=100 as=100 pd=401 ps=401    $ 100 units

.ends bleed
