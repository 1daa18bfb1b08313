#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run_logic.sh  Self-checking logic bench and Icarus reset test
# -----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

fail() {
    echo "run_logic: $1" >&2
    exit 1
}

# Activity dump of the locked loop for the flow's power, in its own build
# with tracing, so that the bench below stays as it is
if [ "${1:-}" = activity ]; then
    folder=${2:?usage: run_logic.sh activity FOLDER [CYCLES]}
    mkdir -p "$folder"
    rm -rf "$folder/obj"
    verilator --cc --exe --build -j 1 --trace --top-module pll_ctrl -Mdir "$folder/obj" -o logic_bench \
        rtl/*.sv tb/logic_bench.cpp > "$folder/build.log" 2>&1 \
        || { tail -n 30 "$folder/build.log" >&2; fail "traced bench build failed"; }
    "$folder/obj/logic_bench" activity "$folder" "${3:-4096}" || fail "activity dump failed"
    exit 0
fi

# Lint
verilator --lint-only -Wall --top-module pll_ctrl rtl/*.sv > "$out/lint.log" 2>&1 \
    || { cat "$out/lint.log" >&2; fail "Verilator lint failed"; }

# Closed-loop bench in Verilator
rm -rf "$out/obj"
verilator --cc --exe --build -j 2 --top-module pll_ctrl -Mdir "$out/obj" -o logic_bench \
    rtl/*.sv tb/logic_bench.cpp > "$out/bench_build.log" 2>&1 \
    || { tail -n 30 "$out/bench_build.log" >&2; fail "bench build failed"; }

# The bench exits 1 on a failed check, so its own summary line decides
# whether it ran to the end.
set +e
"$out/obj/logic_bench" > "$out/bench.log" 2>&1
bench_status=$?
set -e
cat "$out/bench.log"
summary=$(tail -n 1 "$out/bench.log")
if ! [[ $summary =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
    fail "bench ended without its summary (exit $bench_status)"
fi
failed=${BASH_REMATCH[2]}
listed=$(grep -c '^FAIL ' "$out/bench.log" || true)
if [ "$listed" != "$failed" ] || { [ "$failed" = 0 ] && [ "$bench_status" != 0 ]; }; then
    fail "bench summary disagrees with its checks (exit $bench_status)"
fi

# Reset test in Icarus
iverilog -g2012 -o "$out/reset_tb" rtl/*.sv tb/reset_tb.sv > "$out/reset_build.log" 2>&1 \
    || { cat "$out/reset_build.log" >&2; fail "Icarus build failed"; }
vvp -n "$out/reset_tb" > "$out/reset.log" 2>&1 || { cat "$out/reset.log" >&2; fail "Icarus run failed"; }
x_outputs=$(awk '$1 == "logic.x_outputs" && $2 == "=" { print $3 }' "$out/reset.log")
[[ $x_outputs =~ ^[0-9]+$ ]] || fail "reset test printed no count"

# Figures, under the bench's own names for signoff and in full for a reader
echo "failures = $failed"
echo "x_outputs = $x_outputs"
echo "logic.failures = $failed"
echo "logic.x_outputs = $x_outputs"
