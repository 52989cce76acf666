.include ../cir/doubler.sp
.include ../cir/clockgen.sp
.include ../cir/amplifier.sp
.include ../cir/divider.sp
.include ../cir/pgood.sp
.include ../cir/bias.sp
.include ../cir/softstart.sp
.include ../cir/deglitch.sp
.include ../cir/bleed.sp

.subckt abelift vin vss vout vref clk en trim0 trim1 trim2 trim3 pgood ready

* ENABLE FILTER
xdeglitch vin vss en enf deglitch

* POWER STAGE
xpower vin vss vout vh tl tr bl br gl gr pl nl pr nr doubler
xclock vin vss vh clk enf regulate pl nl pr nr sell sellb selr selrb clkg clockgen

* FLYING, OUTPUT AND VH CAPACITORS
* 400 units of 25 x 25 um each make 500 pF; the met3 plate is on the bottom plate
xcf1 tl bl sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=400
xcf2 tr br sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=400
xcout vout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=400
xcvh vh vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16

* CONTROL LOOP
xamp vh vss ssref fb vout tl tr gl gr sell sellb selr selrb nb amplifier
xdiv vout vss fb pgr pgf trim0 trim1 trim2 trim3 bias_en fbb divider
xbleed vin vss vout fbb ssref nb bleed
xss vin vss vref fb bias_en ss_run ss_bypass ssref softstart
xbias vin vss vref bias_en nb bias

* WAKE-UP
xpg vin vss vref pgr pgf nb pg_raw pgood
xseq vin vss clkg enf pg_raw bias_en ss_run ss_bypass regulate pgood ready sequencer

* ESTIMATED WIRE LOADS
* met3 plate of each flying capacitor to substrate, 0.0135 fF/um2 over 0.25 mm2
cwbl bl vss 3.4p
cwbr br vss 3.4p
* long gate lines from the amplifier to the output switches
cwgl gl vss 60f
cwgr gr vss 60f
cwfb fb vss 20f
cwref ssref vss 20f
cwsell sell vss 30f
cwselr selr vss 30f
cwsellb sellb vss 30f
cwselrb selrb vss 30f
cwnb nb vss 50f
cwenf enf vss 30f
.ends abelift
