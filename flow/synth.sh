#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# synth.sh  Yosys instance count of pll_ctrl on asap7
# -----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/synth}" && cd "${1:-$root/build/synth}" && pwd)
export TMPDIR=/tmp

lib_dir=${FLOW_HOME:?no ORFS flow under FLOW_HOME}/platforms/asap7/lib/NLDM
[ -d "$lib_dir" ] || { echo "synth.sh: no asap7 libraries in $lib_dir" >&2; exit 1; }

# Slow corner, RVT, as the flow's WC_NLDM_LIB_FILES
# ABC reads plain Liberty only, so the kit's compressed views are unpacked.
mkdir -p "$work/lib"
libs=()
for group in AO_RVT_SS_nldm_211120 INVBUF_RVT_SS_nldm_220122 OA_RVT_SS_nldm_211120 \
             SIMPLE_RVT_SS_nldm_211120 SEQ_RVT_SS_nldm_220123; do
    source_lib=$(ls "$lib_dir"/asap7sc7p5t_${group}.lib* | head -n 1)
    target="$work/lib/asap7sc7p5t_${group}.lib"
    case $source_lib in
        *.gz) gzip -dc "$source_lib" > "$target" ;;
        *)    cp "$source_lib" "$target" ;;
    esac
    libs+=("$target")
done

cd "$work"
SYNTH_ROOT="$root" SYNTH_LIBS="${libs[*]}" yosys -q -l synth.log -c "$root/flow/synth.tcl"

# One line a module, then the whole block, mapped and generic
# A stat file without its hierarchy totals fails the target.
awk '
    FNR == 1 { mapped = FILENAME ~ /stat\.txt$/; whole = 0 }
    /^=== design hierarchy ===/ { whole = 1; next }
    /^=== / { name = $2; sub(/\$.*/, "", name); sub(/^\\/, "", name); next }
    $NF == "cells" && !whole && !mapped { generic[name] = $1 }
    $NF == "cells" && !whole && mapped { order[++count] = name; cells[name] = $1; area[name] = $2 }
    $NF == "cells" && whole && !mapped { generic["pll_ctrl total"] = $1 }
    $NF == "cells" && whole && mapped { cells["pll_ctrl total"] = $1 }
    /Chip area for top module/ { area["pll_ctrl total"] = $NF }
    END {
        if (!("pll_ctrl total" in cells) || !("pll_ctrl total" in generic)) {
            print "synth.sh: no hierarchy totals in the stat files" > "/dev/stderr"
            exit 1
        }
        order[++count] = "pll_ctrl total"
        printf "%-16s %9s %9s %9s\n", "module", "cells", "area_um2", "generic"
        for (i = 1; i <= count; i++) {
            name = order[i]
            printf "%-16s %9d %9.1f %9d\n", name, cells[name], area[name], generic[name]
        }
    }
' "$work/stat_generic.txt" "$work/stat.txt"
