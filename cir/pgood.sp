.subckt pgood vin vss vref pgr pgf nb pg_raw

* TAP SELECT
* The output picks the tap: pgr while pg_raw is low, pgf once it is high. Either switch is on in
* power-down, when both taps float up to vout, which only ties two unloaded nodes together.
* The taps are not filtered, because a filter there loads the divider between 100 kHz and 1 MHz.
* The hysteresis step then reaches the input at once and exceeds the ripple's peak at the tap.
xmsr tap pg_raw pgr tap sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9    $ 5 V, sees vout in power-down; drives only a gate
xmsf tap pgb pgf tap sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* INPUT PAIR
* The tap drives the diode side. The output side's drain swings by volts at large overdrive, and
* its gate-drain charge would otherwise be fed back into the tap through the switch.
xmt tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=2 ad=1 as=1 pd=5 ps=5    $ two units, 2 uA
xmin y tap tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41    $ 40 um2 for the 1 mV offset budget; 5 V, the gate sees vout in power-down
xmref x vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41

* MIRROR LOAD
xml1 y y vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ standard Vt, so the pair keeps 0.2 V of drain at ss_cold and 1.7 V; long for offset
xml2 x y vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FIRST-STAGE FILTER
* 1.2 Mohm from x to y sets a gain of about 40, so near the threshold x stays within a few hundred
* mV of its switching level instead of swinging to a rail, and with 0.5 pF the stage averages the
* 5 MHz ripple over about 0.8 us.
xrx1 x rx1 vss sky130_fd_pr__res_high_po w=0.35 l=200    $ 6 x 200 k
xrx2 rx1 rx2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrx3 rx2 rx3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrx4 rx3 rx4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrx5 rx4 rx5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrx6 rx5 y vss sky130_fd_pr__res_high_po w=0.35 l=200
xcx x vin sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8    $ 0.5 pF

* SECOND STAGE
xm2 o2 x vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ matches the load at 1 uA, so x switches at the level of y
xm2l o2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5    $ one unit

* OUTPUT BUFFER
* o2 is low when the tap is above vref. A Schmitt trigger takes o2, because o2 can linger near the
* switching level of a plain inverter, whose chatter then toggles the select switches.
xms1p sp o2 vin vin sky130_fd_pr__pfet_01v8_hvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long, to limit crowbar current while o2 moves slowly
xms2p o2b o2 sp vin sky130_fd_pr__pfet_01v8_hvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3p vss o2b sp vin sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1n sn o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xms2n o2b o2 sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xms3n vin o2b sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmi2p pgb o2b vin vin sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2n pgb o2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmi3p pg_raw pgb vin vin sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3n pg_raw pgb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* POWER-DOWN DETECT
* nb is not a logic level, so a unit device against a weak PMOS turns it into down (high while nb is at vss).
* down falls slowly on its capacitor to keep pg_raw low until the first stage has settled, because the
* mirror comes up after the tap side and would otherwise give a pulse on pg_raw at wake-up.
xmdp down nb vin vin sky130_fd_pr__pfet_01v8_hvt w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58    $ about 0.1 uA at ff_hot, a tenth of the unit; l=20 fails the ss model check
xmdn down nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5    $ one unit
xcd down vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32    $ 2 pF, down falls about 3 us after nb comes up
xmbp downb down vin vin sky130_fd_pr__pfet_01v8_hvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn downb down vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmoo o2 downb vin vin sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ holds o2 high and pg_raw low

.ends pgood
