#!/usr/bin/env bash
# ==============================================================================
# run.sh  Stock ORFS flow and corner timing of the sequencer
# ==============================================================================

set -uo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/twiline_ctrl/base
logs=$work/logs/ihp-sg13g2/twiline_ctrl/base

fail() {
  echo "Error: $*"
  exit 1
}

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS flow"
for tool in openroad yosys make; do
  command -v $tool > /dev/null || fail "$tool not found"
done

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# Every run starts from an empty work folder so that the RTL is read as it is
# now. A calling make's flags and jobserver are kept away from the ORFS make.

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

(cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
   make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish) > "$work/flow.log" 2>&1 \
  || fail "ORFS flow failed, see build/flow/flow.log"
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "flow left no $file"
done

# ------------------------------------------------------------------------------
# Timing, one corner a session
# ------------------------------------------------------------------------------

lib_slow=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
lib_fast=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

for corner in slow fast; do
  lib_var=lib_$corner
  STA_LIB=${!lib_var} STA_SDC=$root/flow/twiline_ctrl.sdc STA_RESULTS=$results \
    openroad -no_init -no_splash -threads 1 -exit flow/sta.tcl > "$work/sta_$corner.log" 2>&1 \
    || fail "OpenSTA failed at the $corner corner, see build/flow/sta_$corner.log"
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

number='-?[0-9]+(\.[0-9]+)?'
figures=()

# The tree's dummy loads (clkload*) drive no net, so they are the only drivers
# that the SPEF may leave out.
for corner in slow fast; do
  log=$work/sta_$corner.log
  grep -qiE "^(Error|Warning|\[(ERROR|WARNING))" "$log" \
    && fail "OpenSTA reported a problem at the $corner corner, see build/flow/sta_$corner.log"
  setup_warnings=$(sed -n '/^== check_setup/,/^== setup paths/p' "$log" | sed '1d;$d')
  [ -z "$setup_warnings" ] || fail "check_setup is not clean at the $corner corner, see build/flow/sta_$corner.log"
  unannotated=$(sed -n '/^== unannotated drivers/,/^== worst slack/p' "$log" | sed '1d;$d' \
    | grep -vE '^Found 0 partially|^Found [0-9]+ unannotated drivers\.$|^ clkload[0-9]+/[A-Z]+$')
  [ -z "$unannotated" ] || fail "nets without parasitics at the $corner corner, see build/flow/sta_$corner.log"
  for check in setup:max hold:min; do
    slack=$(sed -nE "s/^worst slack ${check#*:} ($number)\$/\1/p" "$log")
    [[ "$slack" =~ ^$number$ ]] || fail "no ${check%:*} slack in build/flow/sta_$corner.log"
    figures+=("${check%:*}_slack_${corner}_ns = $slack")
  done
done

# Detailed-route violations from the flow's metrics, checked against its log
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json" 2> /dev/null)
last_count=$(sed -nE 's/.*DRT-0199\]\s+Number of violations = ([0-9]+)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ "$violations" =~ ^[0-9]+$ ]] || fail "no violation count in the detailed-route metrics"
[ "$violations" = "$last_count" ] || fail "route metrics ($violations) and log ($last_count) disagree"
figures+=("route_violations = $violations")

echo "flow and timing took $(( $(date +%s) - start )) s" >&2
printf '%s\n' "${figures[@]}"
