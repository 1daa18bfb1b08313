#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# check_misses.sh  Logic bench failures against its listed misses
# -----------------------------------------------------------------------------
set -euo pipefail
log=${1:?usage: check_misses.sh BENCH_LOG [MISSES]}
misses=${2:-tb/logic_misses.txt}

[ -f "$log" ] || { echo "check_misses: $log is missing" >&2; exit 1; }
[ -f "$misses" ] || { echo "check_misses: $misses is missing" >&2; exit 1; }
grep -Eq '^[0-9]+ passed, [0-9]+ failed$' "$log" \
    || { echo "check_misses: $log has no summary line" >&2; exit 1; }

listed=$(grep -v -e '^#' -e '^[[:space:]]*$' "$misses" || true)
failed=$(sed -n 's/^FAIL \([^:]*\):.*/\1/p' "$log")
status=0

# Unlisted failures
while IFS= read -r name; do
    [ -n "$name" ] || continue
    if grep -Fxq -- "$name" <<< "$listed"; then
        echo "listed miss: $name"
    else
        echo "check_misses: unlisted failure: $name" >&2
        status=1
    fi
done <<< "$failed"

# Listed misses that no longer fail
while IFS= read -r name; do
    [ -n "$name" ] || continue
    if grep -Fq -- "PASS $name:" "$log"; then
        echo "check_misses: listed miss now passes, remove it from $misses: $name" >&2
        status=1
    elif ! grep -Fxq -- "$name" <<< "$failed"; then
        echo "check_misses: listed miss not run: $name" >&2
        status=1
    fi
done <<< "$listed"

exit "$status"
