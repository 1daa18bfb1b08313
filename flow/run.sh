#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh  Stock ORFS flow of pll_ctrl in steps, and its reports
# -----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
step=${2:-all}
export TMPDIR=/tmp

[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "run.sh: no ORFS flow under FLOW_HOME" >&2; exit 1; }

# ORFS writes logs, results and stray files beside it, so it runs inside work.
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root"
      WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}")

cd "$work"

cts() {
    rm -rf logs objects reports results report.txt power_*.txt paths.txt stage_cts.txt stage_cts_paths.txt
    "${orfs[@]}" cts
    "${orfs[@]}" run RUN_SCRIPT="$root/flow/stage.tcl" RUN_LOG_NAME_STEM=4_stage \
        FLOW_STAGE_DB=4_cts.odb FLOW_STAGE_REPORT="$work/stage_cts.txt" \
        FLOW_STAGE_PATHS="$work/stage_cts_paths.txt"
}

route() {
    "${orfs[@]}" route
}

# FLOW_SAIF lists a label and a SAIF file for each activity dump. Without it
# the report takes the stated activity FLOW_ACTIVITY.
report() {
    "${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_report \
        FLOW_REPORT="$work/report.txt" FLOW_POWER="$work/power" FLOW_PATHS="$work/paths.txt" \
        FLOW_SAIF="${FLOW_SAIF:-}" FLOW_ACTIVITY="${FLOW_ACTIVITY:-0.5}"
}

case $step in
    cts|route|report) "$step" ;;
    all)              cts; route; report ;;
    *)                echo "run.sh: unknown step $step" >&2; exit 1 ;;
esac
