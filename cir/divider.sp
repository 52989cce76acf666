.subckt divider vout vss fb pgr pgf trim0 trim1 trim2 trim3 en fbb

* UPPER LEG
xrt1 vout t1 vss sky130_fd_pr__res_high_po w=1 l=89.3    $ 6 x 29.4 k, 176 k from vout to pgf
xrt2 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=89.3
xrt3 t2 t3 vss sky130_fd_pr__res_high_po w=1 l=89.3
xrt4 t3 t4 vss sky130_fd_pr__res_high_po w=1 l=89.3
xrt5 t4 t5 vss sky130_fd_pr__res_high_po w=1 l=89.3
xrt6 t5 pgf vss sky130_fd_pr__res_high_po w=1 l=89.3

* POWER-GOOD TAPS
xrpf pgf pgr vss sky130_fd_pr__res_high_po w=1 l=4.63    $ 1.88 k, pgf = fb / 0.970
xrpr pgr fb vss sky130_fd_pr__res_high_po w=1 l=4.46     $ 1.83 k, pgr = fb / 0.985

* LOWER LEG
* The top 1.2 k of the leg, 1% of the 120 k below fb, gives the bleed's tap fbb, which crosses the
* reference when the output is 1% high.
xrb0 fb fbb vss sky130_fd_pr__res_high_po w=1 l=2.49    $ 1.2 k, 1% of the lower leg at code 8
xrb1 fbb b1 vss sky130_fd_pr__res_high_po w=1 l=81.42    $ with xrb0 one of 4 x 27.9 k, 120 k below fb at code 8 with the trim and switches
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=1 l=85.08
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=1 l=85.08
xrb4 b3 s3 vss sky130_fd_pr__res_high_po w=1 l=85.08

* FEED-FORWARD
* The lower capacitor matches the upper one in time constant, so fb keeps the DC ratio at high
* frequency instead of rising towards vout.
* It returns to the switched bottom of the string, not to vss. With en low the whole string floats
* up to vout and both capacitors discharge, so when the bottom switch closes the pair puts fb at its
* ratio of vout at once and the string has nothing left to settle.
xcft vout fb sky130_fd_pr__cap_mim_m3_1 w=32 l=32    $ 2 pF, well above the fb load
xcfb fb bot sky130_fd_pr__cap_mim_m3_1 w=37.5 l=37.5    $ 1.5 x the upper one, less the amplifier and comparator loads

* TRIM SEGMENTS
* Each segment is a whole number of unit resistors and each switch scales its Ron with its segment,
* so a step stays binary whatever Ron is.
xru30 s3 s3a vss sky130_fd_pr__res_high_po w=1 l=2.1    $ unit of about 1.05 k; the step is 0.45% at code 0 and 0.58% at code 15, because the lower leg sets the ratio as 1/Rbot
xru31 s3a s3b vss sky130_fd_pr__res_high_po w=1 l=2.1
xru32 s3b s3c vss sky130_fd_pr__res_high_po w=1 l=2.1
xru33 s3c s3d vss sky130_fd_pr__res_high_po w=1 l=2.1
xru34 s3d s3e vss sky130_fd_pr__res_high_po w=1 l=2.1
xru35 s3e s3f vss sky130_fd_pr__res_high_po w=1 l=2.1
xru36 s3f s3g vss sky130_fd_pr__res_high_po w=1 l=2.1
xru37 s3g s2 vss sky130_fd_pr__res_high_po w=1 l=2.1
xru20 s2 s2a vss sky130_fd_pr__res_high_po w=1 l=2.1
xru21 s2a s2b vss sky130_fd_pr__res_high_po w=1 l=2.1
xru22 s2b s2c vss sky130_fd_pr__res_high_po w=1 l=2.1
xru23 s2c s1 vss sky130_fd_pr__res_high_po w=1 l=2.1
xru10 s1 s1a vss sky130_fd_pr__res_high_po w=1 l=2.1
xru11 s1a s0 vss sky130_fd_pr__res_high_po w=1 l=2.1
xru00 s0 bot vss sky130_fd_pr__res_high_po w=1 l=2.1

* TRIM SWITCHES
* 5 V devices because the string floats up to vout with en low
xmt3 s3 trim3 s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25    $ 320 ohm, 8 units
xmt2 s2 trim2 s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=12 as=12 pd=49 ps=49  $ 160 ohm, 4 units
xmt1 s1 trim1 s0 vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 ad=24 as=24 pd=97 ps=97  $ 80 ohm, 2 units
xmt0 s0 trim0 bot vss sky130_fd_pr__nfet_g5v0d10v5 w=96 l=0.5 ad=48 as=48 pd=193 ps=193 $ 40 ohm, 1 unit

* ENABLE
xmen bot en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41   $ 190 ohm, 0.16% of the lower leg

.ends divider
