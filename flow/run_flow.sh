#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh - place, route and time the conversion control
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow/run}
platform=$FLOW_HOME/platforms/ihp-sg13g2
netlist=$root/build/logic/sar_logic.v

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

[ -s "$netlist" ] || fail "$netlist is missing (make logic)"
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results sta
mkdir -p sta

# ------------------------------------------------------------------------------
# Stock flow through detailed routing
# ------------------------------------------------------------------------------

flow_vars=(DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
if ! make -f "$FLOW_HOME/Makefile" "${flow_vars[@]}" route > flow.log 2>&1; then
  tail -40 flow.log >&2
  fail "the flow stopped (log in $work/flow.log)"
fi

results=$work/results/ihp-sg13g2/sar_logic/base
logs=$work/logs/ihp-sg13g2/sar_logic/base
[ -s "$results/5_route.odb" ] || fail "no routed database"

# ------------------------------------------------------------------------------
# Parasitics and timing, one corner a session
# ------------------------------------------------------------------------------

export ROUTED_ODB=$results/5_route.odb
export ROUTED_SPEF=$work/sta/sar_logic.spef
export RCX_RULES=$platform/rcx_patterns.rules
export ORTOLAN_SDC=$root/flow/sar_logic.sdc
export STA_REPORTS=$work/sta

openroad -no_init -no_splash -exit "$root/flow/extract.tcl" > sta/extract.log 2>&1 \
  || { tail -20 sta/extract.log >&2; fail "extraction failed"; }
[ -s "$ROUTED_SPEF" ] || fail "extraction wrote no SPEF"

declare -A liberty=(
  [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)

for corner in slow fast; do
  STA_CORNER=$corner STA_LIBERTY=${liberty[$corner]} \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "sta/sta_$corner.log" 2>&1 \
    || { tail -20 "sta/sta_$corner.log" >&2; fail "timing at the $corner corner failed"; }
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

figures=$(grep -h -E '^(setup|hold)_slack_(slow|fast)_ns = ' sta/sta_slow.log sta/sta_fast.log || true)
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
  grep -q "^$name = " <<< "$figures" || fail "$name was not reported"
done

violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
PY
) || fail "no violation count in the detailed-route metrics"
[[ $violations =~ ^[0-9]+$ ]] || fail "violation count '$violations' is not a number"

echo "$figures"
echo "route_violations = $violations"
