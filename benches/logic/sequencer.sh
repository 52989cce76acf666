#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
sources=(rtl/sequencer.sv benches/logic/analog_model.sv)

# SELF-CHECKING BENCH
# Verilator with its own timing, so the bench's delays and the model's steps run as written.
if ! verilator --binary --timing --no-sched-zero-delay --build-jobs 2 -CFLAGS -O1 --top-module sequencer_tb \
  -Mdir "$out/verilator" "${sources[@]}" benches/logic/sequencer_tb.sv > "$out/verilator.log" 2>&1; then
  cat "$out/verilator.log"
  echo "error: the Verilator build of the sequencer bench failed"
  exit 1
fi
timeout 120 "$out/verilator/Vsequencer_tb"

# RESET TEST
# Icarus, because it keeps x and z where Verilator has two states.
iverilog -g2012 -o "$out/sequencer_reset.vvp" "${sources[@]}" benches/logic/sequencer_reset.sv
timeout 120 vvp -n "$out/sequencer_reset.vvp"
