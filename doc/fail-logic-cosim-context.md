# pll_ctrl: co-simulation hung on a bad preset file

## What was seen

With the stock `ngspice vlnggen` build, the smoke deck `tb/cosim/smoke.sp` run without `pll_preset.mem` in its folder never finished. ngspice slept on a futex with no output, so the `$fatal` of `pll_ctrl_cosim` was never printed. A separate one-line Verilog probe that calls `$fatal` in an `initial` block showed the same hang, and the same probe built with the fix below stopped at once with exit code 1.

## Cause

The shim that vlnggen compiles into every library (`verilator_shim.cpp` in ngspice's scripts folder) creates the `VerilatedContext` in a `std::unique_ptr` local to `Cosim_setup`. The context is freed when that function returns, while the model keeps a pointer to it. Any system task that goes through the context (`$fatal`, `$fopen`, `$fwrite`) then uses freed memory. The trace file happened to work in short runs, which hid the fault.

## Fix

`tb/build_cosim.sh` copies the installed shim into `build/cosim/shim`, changes that one declaration to a plain `new` that is never freed, and puts the copy first on ngspice's `sourcepath` for the vlnggen run. The script stops if the stock line is not found or if the compile line does not name the patched copy. With the rebuilt library a missing or short preset file ends ngspice with exit code 1 and the `$fatal` message, and the smoke deck passes as before.

Note that ngspice also exits with code 0 when `d_cosim` cannot load its library at all. It prints `d_cosim failed to load simulation binary` and runs on without the logic, so a bench that uses `d_cosim` must check its own figures or its log for that line.
