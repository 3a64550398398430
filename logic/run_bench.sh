#!/usr/bin/env bash
# Sequencer testbench on the RTL and on the synthesised netlist; prints failures = N
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic/bench}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=build/logic/cpr_wake_seq.v
mkdir -p "$work"

# The netlist is remade here if the RTL has moved on, so that both views are the same design.
unset MAKEFLAGS MFLAGS MAKELEVEL
make -s "$netlist"

iverilog -g2012 -o "$work/rtl.vvp" logic/cpr_wake_seq.sv logic/tb_cpr_wake_seq.sv

# FUNCTIONAL picks the cells' plain models, and UNIT_DELAY puts 1 ns between a flop's clock
# or reset and its output, so that the bench samples settled outputs without a race.
iverilog -g2012 -DNETLIST -DFUNCTIONAL '-DUNIT_DELAY=#1' -o "$work/netlist.vvp" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist" logic/tb_cpr_wake_seq.sv

vvp -n "$work/rtl.vvp" > "$work/rtl.log"

# The netlist has no parameters left, so it is checked against the window lengths of the RTL.
lengths=$(sed -n 's/^window lengths: //p' "$work/rtl.log")
if [ -z "$lengths" ]; then
  echo "run_bench: the RTL run printed no window lengths" >&2
  exit 1
fi
# shellcheck disable=SC2086
vvp -n "$work/netlist.vvp" $lengths > "$work/netlist.log"

python3 logic/figures.py bench "$work/rtl.log" "$work/netlist.log"
