SHELL := bash
.SHELLFLAGS := -o pipefail -c

CONFIG := signoff/abelift.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all unit signoff wake offset-sign sequencer-bench sequencer-flow test crossings mismatch duty trim-compare model-fault plots plots-model clean

all: build/sequencer.so build/sequencer.vvp build/sequencer_cells.sp build/layout/amplifier.gds

# Verilator library for d_cosim in the ngspice benches; vlnggen takes a .v name
build/sequencer.so: rtl/sequencer.sv
	rm -rf build/vlnggen
	mkdir -p build/vlnggen
	cp $< build/vlnggen/sequencer.v
	cd build/vlnggen && ngspice vlnggen sequencer.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/vlnggen/sequencer.so
	mv build/vlnggen/sequencer.so $@

# GATE-LEVEL SEQUENCER
# Synthesised on the hd cells and written as a SPICE subcircuit, for the power-down bench
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SYNTH := read_slang rtl/sequencer.sv; synth -top sequencer -flatten; \
  dfflibmap -liberty $(HD_LIBERTY) -dont_use *lpflow*; \
  abc -liberty $(HD_LIBERTY) -dont_use *lpflow* -dont_use *probe*; opt_clean -purge; \
  write_json build/sequencer.json

build/sequencer.json: rtl/sequencer.sv
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/sequencer_synth.log -p '$(SYNTH)'

build/sequencer_cells.sp: build/sequencer.json abelift/gatelevel.py
	python3 -m abelift.gatelevel --json $< --top sequencer --name sequencer_cells \
	  --cells $(HD)/spice/sky130_fd_sc_hd.spice \
	  --bits in=pg_raw,en,clkg --bits out=aready,apgood,aregulate,abypass,arun,abias --out $@

# amplifier layout, which signoff checks and extracts
build/layout/amplifier.gds: layout/amplifier.py
	python3 layout/amplifier.py --out $@

# layout picture for the docs
doc/amplifier_layout.png: build/layout/amplifier.gds doc/plot_layout.py
	python3 doc/plot_layout.py --gds $< --out $@

# Icarus build, for the logic's own benches
build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

unit:
	python3 -m pytest -q tests

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# typical wake-up alone, while designing
wake: all
	signoff sim $(CONFIG) startup --corner tt

# sequencer's own bench and reset test, and its OpenROAD flow, as the sign-off's command benches run them
sequencer-bench:
	bash benches/logic/sequencer.sh

sequencer-flow:
	bash flow/run.sh

# re-enable at 1.95 V with the amplifier offset at each sign, outside CI (about 15 CPU minutes)
offset-sign: all
	python3 -m abelift.offset_sign

# RUNS OUTSIDE CI
# Each block's shortest bench at the crossings of the ranges, and a longer mismatch run. Every
# figure is printed and kept in build/, misses too.
CROSSINGS := ss_cold_low,ff_hot_1v7_high,ss_cold_1v95
CROSSING_BENCHES := doubler stability divider pgood sequencer_smoke ripple
JOBS ?= 2

crossings: all
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim runs/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	    --out build/crossings/$$bench \
	    | tee build/crossings/$$bench.log; \
	done

mismatch: all
	mkdir -p build/mismatch
	signoff sim runs/mismatch.toml regulation --corner tt --samples 30 --at vdd=1.8 -j $(JOBS) \
	  --out build/mismatch/regulation | tee build/mismatch/regulation.log
	signoff sim runs/mismatch.toml startup --corner tt --samples 30 -j $(JOBS) \
	  --out build/mismatch/startup | tee build/mismatch/startup.log

# whole-circuit ripple and trimmed output at the ends of the clock's duty range, at every corner
# and at the low-passive crossing
DUTY_CORNERS := tt,ss_cold,ff_hot,ss_cold_low
DUTY_BENCHES := ripple regulation
duty: all
	mkdir -p build/duty
	status=0; \
	for bench in $(DUTY_BENCHES); do \
	  signoff sim runs/crossings.toml $$bench --corner $(DUTY_CORNERS) --at duty=0.4,0.6 --samples 0 \
	    -j $(JOBS) --out build/duty/$$bench | tee build/duty/$$bench.log || status=1; \
	done; \
	exit $$status

# production trim from the held start against a full wake-up: runs/full_wakeup_trim.patch applied to
# a copy in build/, and the quiescent bench at tt, ss_cold, ff_hot and on 6 samples at tt in each
TRIM_RUNS := build/trim-compare
trim-compare: all
	rm -rf $(TRIM_RUNS) && mkdir -p $(TRIM_RUNS)/copy
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(TRIM_RUNS)/copy
	patch -p1 -d $(TRIM_RUNS)/copy < runs/full_wakeup_trim.patch
	$(MAKE) -C $(TRIM_RUNS)/copy all
	for variant in held full; do \
	  root=$$([ $$variant = held ] && echo . || echo $(TRIM_RUNS)/copy); \
	  ( cd $$root && \
	    signoff sim signoff/abelift.toml quiescent --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) \
	      --out $(CURDIR)/$(TRIM_RUNS)/$$variant/corners && \
	    signoff sim signoff/abelift.toml quiescent --corner tt --samples 6 -j $(JOBS) \
	      --out $(CURDIR)/$(TRIM_RUNS)/$$variant/samples ) | tee $(TRIM_RUNS)/$$variant.log || exit 1; \
	done
	@echo "run: trim_code, untrimmed_pct and iin_ua, held start then full wake-up"
	@for log in $(TRIM_RUNS)/held/*/spec/quiescent/*/run.log; do \
	  other=$${log/\/held\//\/full\/}; \
	  test -f $$other || { echo "Error: no full wake-up run for $$log"; exit 1; }; \
	  for key in trim_code untrimmed_pct iin_ua; do \
	    held=$$(grep -h "^$$key = " $$log); full=$$(grep -h "^$$key = " $$other); \
	    test -n "$$held" -a -n "$$full" || { echo "Error: no $$key in $$log or $$other"; exit 1; }; \
	    printf '%s: %s | %s\n' "$$(echo $$log | cut -d/ -f4,7)" "$$held" "$${full#*= }"; \
	  done; \
	done

# model bench at tt on the project and on a copy with the trim-segment fault applied, and the
# model's trim step and output error of each
MODEL_RUNS := build/model-fault
MODEL_FIGURES := trim_code_model trim_step_min_pct trim_step_max_pct error_pct_0ua error_pct_1000ua ripple_error_pct
model-fault: all
	rm -rf $(MODEL_RUNS) && mkdir -p $(MODEL_RUNS)/copy
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(MODEL_RUNS)/copy
	patch -p1 -d $(MODEL_RUNS)/copy < tests/faults/trim_segment_units.patch
	$(MAKE) -C $(MODEL_RUNS)/copy all
	signoff sim signoff/abelift.toml model --corner tt --samples 0 --out $(CURDIR)/$(MODEL_RUNS)/clean \
	  | tee $(MODEL_RUNS)/clean.log
	cd $(MODEL_RUNS)/copy && signoff sim signoff/abelift.toml model --corner tt --samples 0 \
	  --out $(CURDIR)/$(MODEL_RUNS)/fault | tee $(CURDIR)/$(MODEL_RUNS)/fault.log
	@for variant in clean fault; do \
	  log=$(MODEL_RUNS)/$$variant/spec/model/tt/command.log; \
	  for key in $(MODEL_FIGURES); do \
	    line=$$(grep -h "^$$key = " $$log) || { echo "Error: no $$key in $$log"; exit 1; }; \
	    echo "$$variant: $$line"; \
	  done; \
	done

# DATASHEET PLOTS
# Runs at tt read by doc/plots.py, which draws the PNGs into doc/. plots-model then adds the
# model's error and ripple against load from a run of the model bench.
PLOTS := build/plots
PLOT_BENCHES := startup ripple load_step regulation stability

plots: all
	python3 -m pip install --quiet --root-user-action=ignore matplotlib
	mkdir -p $(PLOTS)
	signoff sim $(CONFIG) $(PLOT_BENCHES) --corner tt --at vdd=1.8 --samples 0 -j $(JOBS) \
	  --out $(PLOTS)/runs | tee $(PLOTS)/runs.log
	python3 doc/plots.py --runs $(PLOTS)/runs

plots-model: all
	python3 -m pip install --quiet --root-user-action=ignore matplotlib
	mkdir -p $(PLOTS)
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(PLOTS)/model | tee $(PLOTS)/model.log
	python3 doc/plots.py --runs $(PLOTS)/runs --model $(PLOTS)/model

# the input pair's couplings, read from the extraction that the sign-off leaves, and the line and
# load regulation from the sign-off's output runs
test: all unit signoff
	python3 tests/test_input_couplings.py
	python3 -m abelift.regulation --values build/signoff/abelift/spec/values.csv
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
