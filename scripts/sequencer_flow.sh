#!/usr/bin/env bash
# ============================================================================
# sequencer_flow.sh            sequencer through ORFS, routed and timed
# ============================================================================

set -euo pipefail

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The flow synthesises on its own in here, away from build/sequencer.v.
root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build}/flow")
results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base

fail() {
  echo "sequencer_flow: $*" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# A parent make would pass its flags and variables on, so they are dropped.

unset MAKEFLAGS MFLAGS MAKELEVEL
rm -rf "$work"
mkdir -p "$work"

(cd "$work" && make --file="$flow_home/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    finish) > "$work/flow.log" 2>&1 \
  || fail "ORFS failed, see $work/flow.log"

# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------
# Counted: every marker in the detailed router's final DRC report, plus the
# nets that the last antenna check after detailed routing still reports.

drc_report=$reports/5_route_drc.rpt
[[ -f $drc_report ]] || fail "no DRC report $drc_report"
drc=$(grep -c "violation type:" "$drc_report" || true)

antenna=$(grep "ANT-0002" "$logs/5_2_route.log" | tail -n 1 \
  | sed -n 's/.*Found \([0-9]*\) net violations.*/\1/p')
[[ -n $antenna ]] || fail "no antenna check in $logs/5_2_route.log"

# ----------------------------------------------------------------------------
# Timing, one corner a session
# ----------------------------------------------------------------------------

setups=()
holds=()
for corner in ss_100C_1v60 ff_n40C_1v95; do
  log=$work/sta_$corner.log
  LIBERTY=$liberty_dir/sky130_fd_sc_hd__$corner.lib \
  ODB=$results/6_final.odb \
  SDC=$root/flow/constraint.sdc \
  SPEF=$results/6_final.spef \
  REPORT=$work/sta_$corner.rpt \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" \
    > "$log" 2>&1 || fail "timing at $corner failed, see $log"

  setup=$(awk '$1 == "worst_setup" { print $2 }' "$log")
  hold=$(awk '$1 == "worst_hold" { print $2 }' "$log")
  [[ -n $setup && -n $hold ]] || fail "no slack at $corner in $log"
  setups+=("$setup")
  holds+=("$hold")
done

least() {
  printf '%s\n' "$@" | sort -g | head -n 1
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $(least "${setups[@]}")"
echo "hold_slack_ns = $(least "${holds[@]}")"
