#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh  Stock ORFS flow of pll_ctrl to a routed block, and its report
# -----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
export TMPDIR=/tmp

[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "run.sh: no ORFS flow under FLOW_HOME" >&2; exit 1; }

# ORFS writes logs, results and stray files beside it, so it runs inside work.
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root"
      WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}")

cd "$work"
rm -rf logs objects reports results report.txt power.txt paths.txt
"${orfs[@]}" route

"${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_report \
    FLOW_REPORT="$work/report.txt" FLOW_POWER="$work/power.txt" FLOW_PATHS="$work/paths.txt" \
    FLOW_ACTIVITY=0.5
