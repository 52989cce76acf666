wake-up sequencer smoke run through d_cosim
.include ../../cir/sequencer.sp

.param vdd=1.8
.csparam vdd={vdd}

* SOURCES
* en rises at 1.05 us, between clock edges. pg_raw rises in SOFTSTART, drops for 0.5 us in READY and
* comes back, so both the combinational fall and the requalification are seen.
vin vin 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0.1u 1n 1n 99n 200n)
rclk clks clkg 1k
ven ens 0 pwl(0 0 1.05u 0 1.051u {vdd})
ren ens en 1k
vpg pgs 0 pwl(0 0 10u 0 10.001u {vdd} 20.0u {vdd} 20.001u 0 20.5u 0 20.501u {vdd})
rpg pgs pg_raw 1k

* DEVICES
xseq vin 0 clkg en pg_raw bias_en ss_run ss_bypass regulate pgood ready sequencer
cl1 bias_en 0 0.1p    $ next stages' gates and wire, estimated
cl2 ss_run 0 0.1p
cl3 ss_bypass 0 0.1p
cl4 regulate 0 0.1p
cl5 pgood 0 0.1p
cl6 ready 0 0.1p

.control
set num_threads=1
save v(en) v(pg_raw) v(bias_en) v(ss_run) v(ss_bypass) v(regulate) v(pgood) v(ready)
tran 0.5n 24u 0 1n
let half = vdd/2
meas tran t_en when v(en)=$&half rise=1
meas tran t_bias when v(bias_en)=$&half rise=1
meas tran t_run when v(ss_run)=$&half rise=1
meas tran t_bypass when v(ss_bypass)=$&half rise=1
meas tran t_pgood when v(pgood)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_pgfall when v(pg_raw)=$&half fall=1
meas tran t_pgoodfall when v(pgood)=$&half fall=1
meas tran t_pgoodback when v(pgood)=$&half rise=2
let bias_en_us = (t_bias - t_en)*1e6
let ss_run_us = (t_run - t_en)*1e6
let ss_bypass_us = (t_bypass - t_en)*1e6
let pgood_us = (t_pgood - t_en)*1e6
let ready_us = (t_ready - t_en)*1e6
let pgood_fall_ns = (t_pgoodfall - t_pgfall)*1e9
let pgood_back_us = (t_pgoodback - t_pgfall)*1e6
echo "bias_en_us = $&bias_en_us"
echo "ss_run_us = $&ss_run_us"
echo "ss_bypass_us = $&ss_bypass_us"
echo "pgood_us = $&pgood_us"
echo "ready_us = $&ready_us"
echo "pgood_fall_ns = $&pgood_fall_ns"
echo "pgood_back_us = $&pgood_back_us"
.endc
.end
