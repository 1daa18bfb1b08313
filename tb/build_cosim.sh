#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# build_cosim.sh  Build the d_cosim library of pll_ctrl
# -----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
out=build/cosim
library=$out/pll_ctrl_cosim.so

# Fresh build folder
# vlnggen refuses to run beside headers left by an earlier build.
rm -rf "$out"
mkdir -p "$out"
cd "$out"

# Patched shim
# The stock shim frees the VerilatedContext at the end of Cosim_setup, so
# $fopen, $fwrite and $fatal then use freed memory ($fatal hangs ngspice).
# A copy that keeps the context alive is put first on the source path.
shim=/usr/local/share/ngspice/scripts/src
stock='const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};'
if ! grep -qF "$stock" "$shim/verilator_shim.cpp"; then
    echo "build_cosim: $shim/verilator_shim.cpp is not the expected version" >&2
    exit 1
fi
cp -r "$shim" shim
sed -i -e "s/$stock/VerilatedContext *contextp = new VerilatedContext;/" \
       -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' shim/verilator_shim.cpp
if grep -qF 'contextp.get()' shim/verilator_shim.cpp; then
    echo "build_cosim: shim patch did not apply" >&2
    exit 1
fi
printf 'set sourcepath = ( %s/shim $sourcepath )\n' "$(pwd)" > .spiceinit

# vlnggen names its library after the source that ends in .v, so the top is
# linked in under that name. Verilator reads every file as SystemVerilog.
ln -s "$root/tb/cosim/pll_ctrl_cosim.sv" pll_ctrl_cosim.v
ngspice vlnggen -- --top-module pll_ctrl_cosim --timescale 1ps/1ps -j 2 \
    "$root"/rtl/*.sv pll_ctrl_cosim.v > vlnggen.log 2>&1 || true

if ! grep -q -- "-I$(pwd)/shim " vlnggen.log; then
    echo "build_cosim: vlnggen did not take the patched shim" >&2
    exit 1
fi
if [ ! -f pll_ctrl_cosim.so ]; then
    tail -n 40 vlnggen.log >&2
    echo "build_cosim: vlnggen produced no library (see $out/vlnggen.log)" >&2
    exit 1
fi
echo "build_cosim: $library"
