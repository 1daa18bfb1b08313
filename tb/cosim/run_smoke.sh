#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run_smoke.sh  Run and judge the d_cosim smoke deck
# -----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)
library=build/cosim/pll_ctrl_cosim.so
run=build/cosim/smoke

if [ ! -f "$library" ]; then
    echo "run_smoke: $library is missing, run tb/build_cosim.sh first" >&2
    exit 1
fi

# Run folder
rm -rf "$run"
mkdir -p "$run"
cp tests/cases/cosim_smoke.mem "$run/pll_preset.mem"
printf 'set num_threads=1\n' > "$run/.spiceinit"
cd "$run"
ngspice -b "$root/tb/cosim/smoke.sp" > smoke.log 2>&1 || {
    tail -n 20 smoke.log >&2
    echo "run_smoke: ngspice failed" >&2
    exit 1
}
grep '^smoke\.' smoke.log

# Judgement
# A missing figure reads as empty and fails every test below.
figure() { awk -v key="smoke.$1" '$1 == key && $2 == "=" { print $3 }' smoke.log; }
end_ns=$(figure end_ns)
cycles=$(figure cycles)
p_errors=$(figure p_errors)
d_errors=$(figure d_errors)
fb_errors=$(figure fb_errors)
fb_high=$(figure fb_after_bb_high)
fb_low=$(figure fb_after_bb_low)
trace_lines=$(wc -l < pll_trace.csv 2>/dev/null || echo 0)

status=0
check() {
    if awk "BEGIN { exit !($2) }" 2>/dev/null; then
        echo "PASS $1"
    else
        echo "FAIL $1"
        status=1
    fi
}
check "run reached 200 ns"              "\"$end_ns\" != \"\" && $end_ns + 0 >= 199.9"
check "45 cycles checked"               "\"$cycles\" == \"45\""
check "p follows the 25.6 pattern"      "\"$p_errors\" == \"0\""
check "d = round(g (1 - a))"            "\"$d_errors\" == \"0\""
check "fb follows the PI filter"        "\"$fb_errors\" == \"0\""
check "fb falls while bb is high"       "\"$fb_high\" != \"\" && $fb_high + 0 < 512"
check "fb rises once bb is low"         "\"$fb_low\" != \"\" && $fb_low + 0 > $fb_high + 0"
check "trace written"                   "$trace_lines > 45"
exit "$status"
