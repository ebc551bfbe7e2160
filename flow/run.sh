#!/usr/bin/env bash
# ============================================================================
# run.sh : sequencer through the stock flow, then timed and counted
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(mkdir -p "${1:?usage: flow/run.sh RUN_FOLDER}" && cd "$1" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2
logs=$run/logs/ihp-sg13g2/nvsram_sequencer/base
results=$run/results/ihp-sg13g2/nvsram_sequencer/base

# stock flow up to the final report, two threads, in the run folder
cd "$run"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$run" \
  DESIGN_CONFIG="$root/flow/config.mk" SEQ_ROOT="$root" NUM_CORES=2 \
  "$logs/6_report.log" > "$run/flow.log" 2>&1 \
  || { tail -40 "$run/flow.log"; echo "flow failed" >&2; exit 1; }

# timing at each corner with the 5% derate of the SDC
timing() {
  SEQ_CORNER=$1 SEQ_LIB=$2 SEQ_ODB=$results/6_final.odb SEQ_SDC=$root/flow/constraint.sdc \
    SEQ_SPEF=$results/6_final.spef \
    openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" 2>&1 | tee "$run/timing_$1.log"
}
timing slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
timing fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"

# worst slack and the routing count; a figure that is missing stops the run
figure() {
  grep -h "^$1 = " "$run"/timing_*.log | awk '{print $3}'
}
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json")
slacks=$(figure 'setup_slack_slow_ns'; figure 'hold_slack_slow_ns'; figure 'setup_slack_fast_ns'; figure 'hold_slack_fast_ns')
[ "$(echo "$slacks" | wc -w)" -eq 4 ] || { echo "slack missing from the timing runs" >&2; exit 1; }
echo "$slacks" | sort -g | head -1 | sed 's/^/worst_slack_ns = /'
echo "route_drc_errors = $drc"
echo "violations = $(( drc + $(figure unrouted_nets) + $(figure antenna_violations) ))"
