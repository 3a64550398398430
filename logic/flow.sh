#!/usr/bin/env bash
# The kit's stock OpenROAD flow on the sequencer, once; prints worst slack and routed violations
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$(realpath -m "${SIGNOFF_DIR:-build/logic/flow}")
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
orfs=$work/orfs
results=$orfs/results/sky130hd/cpr_wake_seq/base
logs=$orfs/logs/sky130hd/cpr_wake_seq/base
reports=$orfs/reports/sky130hd/cpr_wake_seq/base

# The flow's make must not join a make that called this script.
unset MAKEFLAGS MFLAGS MAKELEVEL

rm -rf "$orfs"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/logic/flow.mk" WORK_HOME="$orfs" \
  LOGIC_DIR="$root/logic" KIT_LIB="$kit_lib" NUM_CORES=1 finish > "$work/orfs.log" 2>&1; then
  tail -n 40 "$work/orfs.log" >&2
  echo "flow: the stock flow failed, see $work/orfs.log" >&2
  exit 1
fi

FLOW_RESULTS=$results SLOW_LIB=$kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib \
  FAST_LIB=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  openroad -no_init -no_splash -exit logic/flow_report.tcl > "$work/timing.txt" 2>&1 || {
  cat "$work/timing.txt" >&2
  echo "flow: the timing report failed" >&2
  exit 1
}

python3 logic/figures.py flow "$work/timing.txt" "$reports/5_route_drc.rpt" \
  "$logs/5_2_route.json" "$logs/5_2_route.log"

echo "flow: ${SECONDS} s of wall time; CPU time of this script and its children (user, system):"
times
