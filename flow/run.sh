#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
export ABELIFT_ROOT=$root
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-$(nproc)}

for tool in openroad yosys make; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not on this machine"; exit 1; }
done
test -n "${FLOW_HOME:-}" -a -f "${FLOW_HOME:-}/Makefile" || { echo "error: FLOW_HOME names no OpenROAD flow"; exit 1; }

# STOCK FLOW
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
if ! "${orfs[@]}" > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "error: the OpenROAD flow failed, see $work/flow.log"
  exit 1
fi

# SLACK AT EACH CORNER
results=$work/results/sky130hd/sequencer_block/base
for corner in slow fast; do
  ABELIFT_CORNER=$corner ABELIFT_RESULTS=$results \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/report_$corner.log" 2>&1 \
    || { cat "$work/report_$corner.log"; echo "error: the $corner timing run failed"; exit 1; }
done

python3 -m abelift.flow "$work"
