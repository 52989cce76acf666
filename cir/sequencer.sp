.include sequencer_outputs.sp

.subckt sequencer vin vss clkg en pg_raw bias_en ss_run ss_bypass regulate pgood ready

* INPUT BRIDGES
ain [pg_raw en clkg] [dpg den dclk] seq_in
.model seq_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=0.1n fall_delay=0.1n

* LOGIC
* The vector ports map most significant bit first: in = {pg_raw, en, clk} and
* out = {ready, pgood, regulate, ss_bypass, ss_run, bias_en}.
alogic [dpg den dclk] [dready dpgood dregulate dbypass drun dbias] seq_logic
* Verilator's library, because Icarus's VVP runtime runs once a process and hangs
* at the reset that follows the production trim run.
.model seq_logic d_cosim simulation="$ROOT/build/sequencer.so" delay=0.1n

* OUTPUT BRIDGES
aout [dready dpgood dregulate dbypass drun dbias] [aready apgood aregulate abypass arun abias] seq_out
.model seq_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=0.1n t_fall=0.1n

* OUTPUT BUFFERS
xout vin vss abias arun abypass aregulate apgood aready bias_en ss_run ss_bypass regulate pgood ready
+ sequencer_outputs
.ends sequencer
