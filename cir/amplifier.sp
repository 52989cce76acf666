.subckt amplifier vh vss inp inn vout tl tr gl gr sell sellb selr selrb nb

* Each MIM has its top plate on the first node and its met3 bottom plate, with some 0.04 fF/um2 to
* the substrate, on the second, which is the node of lower impedance.

* BIAS
xmbias pb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5 $ unit device, 1 uA at tt
xmpb pb pb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 $ reference diode on vh
xmcas vc pb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 $ 1 uA into the cascode stack
xmcas1 vc vc vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 $ two Vgs, cascode nodes near 1.3 V
xmcas2 vcm vcm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3

* ADAPTIVE BIAS
* The tail takes only 1/400 of the switch current (1/2400 into pb, times 6), because the adaptive bias
* closes a positive loop through the common mode of A1 (tail, mirror error, n1, gate, replica).
xmrepl ra gl tl vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ 1/300 of Ml2, same gate and source
xmrepr ra gr tr vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ 1/300 of Mr2
xmra ra ra vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
xmrb pb ra vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 $ 1/8 of the replica, 0.4 uA at 1 mA
* The floor keeps the replica's paths biased with both output switches off, so the amplifier has no
* zero-current state. It comes from pb, which is off in power-down.
xmfl ra pb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3 $ 0.1 uA at tt, a fifth of the replica at no load

* MINIMUM LOAD
* At no load the output switch would carry only the divider current, so the adaptive bias and the
* second stage idle and a 1 mA load dips the output by over 300 mV. A fixed sink keeps them biased.
xmml vout nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81 $ 20 uA at tt, off in power-down

* FIRST STAGE A1
xmtail tail pb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49 $ 6 uA, keeps the n1 pole above the 1 mA crossover
* A falling output draws its displacement current through the diode xmbd, and xmbt adds four times
* that to the tail, so A1 can lift n1 against the damping device when a load comes after the output
* has been held high. A rising output turns the diode off until the sink restores bst.
xcbst bst vout sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, 2 uA at 2 V/us
xmbd bst bst vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
xmbs bst nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 $ 0.12 uA at tt
xmbt tail bst vh vh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17 $ 0.5 uA at rest
* Four units a side, 160 um2 for offset and long for DC gain, drawn as a common-centroid row.
xmin1a d1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin1b d1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin1c d1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin1d d1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin2a n1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin2b n1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin2c n1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin2d n1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Mirror from equal units only, because a narrow device misses its ratio.
xmld1 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ strong inversion, low gm against the input pair
xmld2 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xmld3 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xmld4 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xmlo1 n1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xmlo2 n1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5
xmlo3 n1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5

* FIRST-STAGE CLAMP
* While the output is held above target n1 would fall to vss, and the load that follows would find it
* a volt below its working level. Two copies of the second-stage device compare n1 with 0.1 uA, so
* the clamp takes tail current into n1 only once the second stage carries under 50 nA, a fifth of its
* no-load current, so mismatch cannot engage it at no load.
xmqc1 qc n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=3 as=3 pd=13 ps=13 $ copies of xmcsl
xmqc2 qc n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=3 as=3 pd=13 ps=13
xmqp qc pb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=2 as=2 pd=9 ps=9 $ 1/10 of pb; full width, since W=1 carried 1.7 times its share
xmqn tail qc n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5 $ gate near vss while the copies carry more

* DAMPING-FACTOR CONTROL
* The fourth output unit has its gate on cdfc and on the conductance of xmzr and xmzq to d1. Above the corner
* it is diode connected and loads n1 with its gm, so A1 is flat there without a Miller capacitor;
* below, n1 keeps the full DC gain. The corner is the closed-loop doublet, so it follows the load:
* about 40 kHz at no load, where the crossover is near 130 kHz, and 250 kHz at 1 mA, so the error
* after a load step settles in about 2 us.
xmdfc n1 gdfc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ mid-band gain of A1 near 6
xcdfc n1 gdfc sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
xmrz rz ra vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3 $ 1/16 of the replica
xmpz rz rz vh vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* xmzr, biased from d1, pulls gdfc up hard when gdfc falls below d1 but passes only its bias current
* the other way, so gdfc left high by a long excursion of n1 would hold n1 down through xmdfc. xmzq is
* its mirror image, biased from gdfc, so the conductance is symmetric in large signal.
xmz1 zg rz vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ 0.1 uA at 1 mA
xmz2 zt rz vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xmz3 zq rz vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
xmzd zg zg d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xmzr gdfc zg d1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xmzqd zq zq gdfc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xmzq d1 zq gdfc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
* xmzs takes the current of xmzd back out of d1. The stack xmst, xmsd gives xmz2 the drain voltage of
* xmz1, so the returned current matches the injected one.
xmst zt zt zs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xmsd zs zs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xmzs d1 zs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
xmzqs gdfc zs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 $ takes the current of xmzqd back out of gdfc

* LEFT SECOND STAGE AL2
xmcsl xal n1 ftl vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=3 as=3 pd=13 ps=13 $ strong inversion at 1 mA, so the crossover rises less than gm of Ml2
xmftl ftl sell vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21 $ select footer
xmcgl gl vc xal vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=6 as=6 pd=25 ps=25 $ cascode, also the current buffer of Aa
xmswl gl sellb gd vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41 $ to the shared load while selected
xmsl1 gl sell vh vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ SL1
* Keep the cascode node biased while deselected, so cal needs no recharge at the next selection.
xmkal xal sellb kal vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmkbl kal nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5

* RIGHT SECOND STAGE AR2
xmcsr xar n1 ftr vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=3 as=3 pd=13 ps=13
xmftr ftr selr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
xmcgr gr vc xar vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=6 as=6 pd=25 ps=25
xmswr gr selrb gd vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
xmsr1 gr selr vh vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 $ SL2
xmkar xar selrb kar vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xmkbr kar nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5

* SHARED SECOND-STAGE LOAD
* One diode load serves whichever side is selected, so both halves regulate on the same device and
* no threshold mismatch steps their levels apart. As a 1:50 mirror with Ml2 it lets the second stage
* slew the incoming gate with over 20 uA at 1 mA.
xmld gd gd vh vh sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13

* ACTIVE FEEDBACK Aa
* cal and car return the output into the cascode node of their own side, which passes it to the gate.
* The path alone has a loop gain of 50 Ca/Cout (0.14 here), which must stay well below 1.
xcal xal vout sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.4 pF
xcar xar vout sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* FEEDFORWARD
* The falling select complement kicks the incoming gate down (0.05 pF against about 0.5 pF of gate).
* It is kept this small because at no load the switch carries only the divider current.
xcffl gl sellb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 0.05 pF
xcffr gr selrb sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* GATE PRESET
* For about 50 ns after each selection a PMOS follower from vf pulls the incoming gate from vh towards
* vpre, the gate level at which a copy of Ml2 carries 2 uA. The clamp fades near vpre, so the gate
* stops where Ml2 carries a few uA, under the divider current, whatever the load, and the level
* tracks the PMOS threshold over corners. The clamp is on for a window only, because held on for the
* whole phase it costs phase margin at no load.
xmprd vpre vpre vh vh sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 m=50 ad=3 as=3 pd=13 ps=13 $ copy of Ml2 from units of the diode load
xmprf vf vf vpre vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=10 ad=2 as=2 pd=9 ps=9 $ follower reference, 20 times the clamp
xmprs vf nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=2 ad=1 as=1 pd=5 ps=5 $ two unit devices, 2 uA at tt
xcprf vf vh sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF against the clamps' gate kick
xmpcl fcl vf gl vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5 $ 0.1 uA at vpre, strong inversion from vh
xmpfl fcl qkl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ window switch
xcql qkl sell sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
* 395 kohm, 40 ns, as fourteen 30 um segments in series
xrql1 qkl rql1 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrql2 rql1 rql2 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrql3 rql2 rql3 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrql4 rql3 rql4 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrql5 rql4 rql5 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrql6 rql5 rql6 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrql7 rql6 rql7 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrql8 rql7 rql8 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrql9 rql8 rql9 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrql10 rql9 rql10 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrql11 rql10 rql11 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrql12 rql11 rql12 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrql13 rql12 rql13 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrql14 rql13 vss vss sky130_fd_pr__res_high_po w=0.35 l=30
xmpcr fcr vf gr vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xmpfr fcr qkr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xcqr qkr selr sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrqr1 qkr rqr1 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrqr2 rqr1 rqr2 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrqr3 rqr2 rqr3 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrqr4 rqr3 rqr4 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrqr5 rqr4 rqr5 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrqr6 rqr5 rqr6 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrqr7 rqr6 rqr7 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrqr8 rqr7 rqr8 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrqr9 rqr8 rqr9 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrqr10 rqr9 rqr10 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrqr11 rqr10 rqr11 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrqr12 rqr11 rqr12 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrqr13 rqr12 rqr13 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrqr14 rqr13 vss vss sky130_fd_pr__res_high_po w=0.35 l=30

* SELECTION PULL-DOWN
* The rising select puts a pulse of a few ns (0.1 pF into 60 kohm) on the gate of xmbsl, which
* lets a copy of the second stage, 1.5 times its width, pull the incoming gate down beside it. The
* copy takes its current from n1, so the charge follows the load and stays small at no load.
xcpl pkl sell sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
xrpl1 pkl rpl vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 56 kohm in two segments
xrpl2 rpl vss vss sky130_fd_pr__res_high_po w=0.35 l=30
xmbsl gl pkl bxl vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xmbcl bxl n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=2 ad=4.5 as=4.5 pd=19 ps=19 $ 30 uA at 1 mA while the pulse lasts
xcpr pkr selr sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrpr1 pkr rpr vss sky130_fd_pr__res_high_po w=0.35 l=30
xrpr2 rpr vss vss sky130_fd_pr__res_high_po w=0.35 l=30
xmbsr gr pkr bxr vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xmbcr bxr n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=2 ad=4.5 as=4.5 pd=19 ps=19

.ends amplifier
