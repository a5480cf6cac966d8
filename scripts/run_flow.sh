#!/usr/bin/env bash
# theda_ctrl through the stock OpenROAD flow, then timing at both Liberty corners and the route count
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
run="${1:-${SIGNOFF_DIR:-}}"
[ -n "$run" ] || { echo "run_flow: no run folder (argument or SIGNOFF_DIR)" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
  || { echo "run_flow: no OpenROAD flow under FLOW_HOME=${FLOW_HOME:-unset}" >&2; exit 1; }
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null 2>&1 || { echo "run_flow: missing tool $tool" >&2; exit 1; }
done
mkdir -p "$run"
run="$(cd "$run" && pwd)"
work="$run/orfs"

# A stale run would let make skip steps, so every run starts from an empty folder.
rm -rf "$work"
mkdir -p "$work"

start=$SECONDS
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
  > "$run/flow.log" 2>&1 \
  || { tail -n 40 "$run/flow.log" >&2; echo "run_flow: the flow failed, see $run/flow.log" >&2; exit 1; }
echo "flow run time: $(( SECONDS - start )) s"

results="$work/results/ihp-sg13g2/theda_ctrl/base"
logs="$work/logs/ihp-sg13g2/theda_ctrl/base"
platform="$FLOW_HOME/platforms/ihp-sg13g2"

# timing of the routed block
RESULTS_DIR="$results" THEDA_SDC="$root/flow/constraint.sdc" \
SLOW_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
FAST_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
  openroad -no_init -no_splash -exit -threads 1 "$root/flow/slack.tcl" \
  > "$run/slack.rpt" 2>&1 \
  || { tail -n 20 "$run/slack.rpt" >&2; echo "run_flow: timing failed, see $run/slack.rpt" >&2; exit 1; }

python3 "$root/scripts/flow_figures.py" --slack "$run/slack.rpt" --route "$logs/5_2_route.log"
