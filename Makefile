CONFIG := signoff/abelift.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all unit signoff wake offset-sign test clean

all: build/sequencer.so build/sequencer.vvp

# Verilator library for d_cosim in the ngspice benches; vlnggen takes a .v name
build/sequencer.so: rtl/sequencer.sv
	rm -rf build/vlnggen
	mkdir -p build/vlnggen
	cp $< build/vlnggen/sequencer.v
	cd build/vlnggen && ngspice vlnggen sequencer.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/vlnggen/sequencer.so
	mv build/vlnggen/sequencer.so $@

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

# re-enable at 1.95 V with the amplifier offset at each sign, outside CI (about 10 CPU minutes)
offset-sign: all
	python3 -m abelift.offset_sign

test: all unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
