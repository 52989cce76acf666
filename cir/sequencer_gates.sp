.include ../build/sequencer_cells.sp
.include sequencer_outputs.sp

.subckt sequencer vin vss clkg en pg_raw bias_en ss_run ss_bypass regulate pgood ready

* LOGIC
* The sequencer synthesised on the hd cells by make, every cell on vin and vss.
xcells vin vss pg_raw en clkg aready apgood aregulate abypass arun abias sequencer_cells

* OUTPUT BUFFERS
xout vin vss abias arun abypass aregulate apgood aready bias_en ss_run ss_bypass regulate pgood ready
+ sequencer_outputs
.ends sequencer
