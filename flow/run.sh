#!/bin/bash
# Sequencer through the stock OpenROAD flow, then its final timing, route and power figures
set -o pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
threads=${FLOW_THREADS:-1}
results=$work/results/ihp-sg13g2/squill_sequencer/base
reports=$work/reports/ihp-sg13g2/squill_sequencer/base

fail() { echo "flow: $1" >&2; exit 1; }

# The stock flow must run serially, so a parallel make that started this script must not pass its jobs on
unset MAKEFLAGS MFLAGS MAKELEVEL

# Fresh start, so that no result of an earlier run is taken
rm -rf "$work"/{logs,objects,reports,results} "$work"/*.txt "$work"/*.vcd "$work"/*.vvp
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" SQUILL_ROOT="$root" \
  NUM_CORES="$threads" finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }

# Final timing at both corners
cd "$work" || fail "no run folder"
RESULTS_DIR=$results openroad -exit -no_splash -no_init -threads "$threads" "$root/flow/final_timing.tcl" \
  > final_timing.txt 2>&1 || fail "final timing failed, see $work/final_timing.txt"

# Activity of the routed netlist in the channel, then its power at typ
# Icarus skips the cell models' edge-sensitive ifnone delay paths with a "sorry", which is harmless in a
# zero-delay run.
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
iverilog -g2012 -o activity.vvp -s activity "$root/flow/activity.sv" "$results/6_final.v" \
  "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" > activity_build.txt 2>&1 \
  || fail "the gate-level activity bench did not build, see $work/activity_build.txt"
vvp -n activity.vvp > activity.txt 2>&1 || fail "the gate-level activity bench failed, see $work/activity.txt"
RESULTS_DIR=$results openroad -exit -no_splash -no_init -threads "$threads" "$root/flow/power.tcl" \
  > power.txt 2>&1 || fail "power analysis failed, see $work/power.txt"

python3 "$root/scripts/flow_figures.py" --timing final_timing.txt --route "$reports/5_route_drc.rpt" \
  --route-log "$work/logs/ihp-sg13g2/squill_sequencer/base/5_2_route.log" --power power.txt --activity activity.txt
