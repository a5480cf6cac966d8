#!/usr/bin/env bash
# theda_ctrl through the stock OpenROAD flow, then timing at both Liberty corners and the route count
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
run="${1:-${SIGNOFF_DIR:-}}"
[ -n "$run" ] || { echo "run_flow: no run folder (argument or SIGNOFF_DIR)" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
  || { echo "run_flow: no OpenROAD flow under FLOW_HOME=${FLOW_HOME:-unset}" >&2; exit 1; }
rules="${PDK_ROOT:-}/ihp-sg13g2/libs.tech/librelane/openrcx"
for corner in max min; do
  [ -f "$rules/ihp-sg13g2.$corner.magic.rules" ] \
    || { echo "run_flow: no OpenRCX rules ihp-sg13g2.$corner.magic.rules under $rules" >&2; exit 1; }
done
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

# The platform has one set of OpenRCX rules, at nominal RC. The kit's minimum and maximum rules
# give each Liberty corner its own parasitics: worst-case RC with the slow cells, best-case RC
# with the fast ones.
for pair in slow:max fast:min; do
  corner="${pair%%:*}"
  RESULTS_DIR="$results" RCX_RULES="$rules/ihp-sg13g2.${pair##*:}.magic.rules" SPEF_FILE="$run/$corner.spef" \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/extract.tcl" \
    > "$run/extract_$corner.log" 2>&1 && [ -s "$run/$corner.spef" ] \
    || { tail -n 20 "$run/extract_$corner.log" >&2; echo "run_flow: extraction for the $corner corner failed, see $run/extract_$corner.log" >&2; exit 1; }
done
echo "parasitics: slow corner from ihp-sg13g2.max.magic.rules, fast corner from ihp-sg13g2.min.magic.rules"

# timing of the routed block
RESULTS_DIR="$results" THEDA_SDC="$root/flow/constraint.sdc" \
SLOW_SPEF="$run/slow.spef" FAST_SPEF="$run/fast.spef" \
SLOW_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
FAST_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
  openroad -no_init -no_splash -exit -threads 1 "$root/flow/slack.tcl" \
  > "$run/slack.rpt" 2>&1 \
  || { tail -n 20 "$run/slack.rpt" >&2; echo "run_flow: timing failed, see $run/slack.rpt" >&2; exit 1; }

python3 "$root/scripts/flow_figures.py" --slack "$run/slack.rpt" --route "$logs/5_2_route.log"
