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

# Run folders, each with its own copy of the library
rm -rf "$run"
mkdir -p "$run"
prepare() {
    mkdir -p "$run/$1"
    cp "$library" "$run/$1/pll_ctrl_cosim.so"
    printf 'set num_threads=1\n' > "$run/$1/.spiceinit"
}

prepare good
cp tests/cases/cosim_smoke.mem "$run/good/pll_regs.mem"
(cd "$run/good" && ngspice -b "$root/tb/cosim/smoke.sp" > smoke.log 2>&1) || {
    tail -n 20 "$run/good/smoke.log" >&2
    echo "run_smoke: ngspice failed" >&2
    exit 1
}
grep '^smoke\.' "$run/good/smoke.log"

# The enable write held back to ckr edge 20
prepare timed
sed '$ s/$/ 14/' tests/cases/cosim_smoke.mem > "$run/timed/pll_regs.mem"
(cd "$run/timed" && ngspice -b "$root/tb/cosim/smoke.sp" > smoke.log 2>&1) || {
    tail -n 20 "$run/timed/smoke.log" >&2
    echo "run_smoke: ngspice failed on the timed write" >&2
    exit 1
}

# Bad register files, each of which must stop the run
prepare missing
prepare garbled
printf '06 5800\n07 0O02\n00 0003\n' > "$run/garbled/pll_regs.mem"
prepare unknown
printf '06 5800\n3f 0001\n00 0003\n' > "$run/unknown/pll_regs.mem"
prepare long_edge
printf '06 5800\n07 0002 12345678\n00 0003\n' > "$run/long_edge/pll_regs.mem"
stopped() {
    local status=0
    (cd "$run/$1" && timeout 60 ngspice -b "$root/tb/cosim/smoke.sp" > smoke.log 2>&1) || status=$?
    [ "$status" != 0 ] && [ "$status" != 124 ] && grep -q "pll_ctrl_cosim: $2" "$run/$1/smoke.log"
}

# Judgement
# A missing figure reads as empty and fails every test below.
figure() { awk -v key="smoke.$1" '$1 == key && $2 == "=" { print $3 }' "$run/good/smoke.log"; }
end_ns=$(figure end_ns)
cycles=$(figure cycles)
p_errors=$(figure p_errors)
d_errors=$(figure d_errors)
fb_errors=$(figure fb_errors)
fb_high=$(figure fb_after_bb_high)
fb_low=$(figure fb_after_bb_low)
trace_lines=$(wc -l < "$run/good/pll_trace.csv" 2>/dev/null || echo 0)
header=$(head -n 1 "$run/good/pll_trace.csv" 2>/dev/null || true)
# First cycle whose state differs from the first line's
first_change() { awk -F, 'NR == 2 { first = $2 } NR > 2 && $2 != first { print $1; exit }' "$run/$1/pll_trace.csv" 2>/dev/null; }
good_start=$(first_change good)
timed_start=$(first_change timed)

status=0
check() {
    if awk "BEGIN { exit !($2) }" 2>/dev/null; then
        echo "PASS $1"
    else
        echo "FAIL $1"
        status=1
    fi
}
verdict() {
    if "${@:2}"; then
        echo "PASS $1"
    else
        echo "FAIL $1"
        status=1
    fi
}
check "run reached 240 ns"              "\"$end_ns\" != \"\" && $end_ns + 0 >= 239.9"
check "45 cycles checked"               "\"$cycles\" == \"45\""
check "p follows the 25.6 pattern"      "\"$p_errors\" == \"0\""
check "d = round(g (1 - a))"            "\"$d_errors\" == \"0\""
check "fb follows the PI filter"        "\"$fb_errors\" == \"0\""
check "fb falls while bb is high"       "\"$fb_high\" != \"\" && $fb_high + 0 < 512"
check "fb rises once bb is low"         "\"$fb_low\" != \"\" && $fb_low + 0 > $fb_high + 0"
check "trace written"                   "$trace_lines > 55"
check "trace header"                    "\"$header\" == \"cycle,state,a,carry,p,d,cb,fb,fbi,g,bb,lock,cal_fail,alpha,beta,mu,mon_step,gear,rho\""
check "untimed enable acts before edge 20"   "\"$good_start\" != \"\" && $good_start + 0 < 20"
check "timed enable acts from edge 20"     "\"$timed_start\" != \"\" && $timed_start + 0 >= 20 && $timed_start + 0 <= 22"
verdict "missing pll_regs.mem stops the run"  stopped missing "pll_regs.mem not found"
verdict "garbled line stops the run"          stopped garbled "pll_regs.mem line 2 is garbled"
verdict "unknown address stops the run"       stopped unknown "pll_regs.mem writes unknown address 3f"
verdict "edge of eight digits stops the run"  stopped long_edge "pll_regs.mem line 2 is garbled"
exit "$status"
