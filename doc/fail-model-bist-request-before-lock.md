# Monitor self-test request written before lock

## What was seen

The self-test (`make bist`, the `model` bench with `MODEL_BIST=1`, run at tt, ss and ff into `build/bist/run`) first started from the fitted band and fine code straight into tracking at 6.4 GHz, with the acquire and LMS gears skipped, and wrote the monitor request with the last write of the register image. At every corner the request was taken at cycle 255 while `lock` was still low, 243 cycles after tracking began, so each corner failed its from-lock check. The monitor itself ran and the loop relocked, with the step within 0.2 % of the transistor ring's and `monitor_fail` low. Because the window of `g` before the request lay in the first cycles of tracking, where `g` still held its preset, the change of `g` printed then (−0.70, −1.57 and −0.36 % at tt, ss and ff) was the LMS leaving its preset and not the monitor's effect.

## Cause

The co-simulation wrapper `tb/cosim/pll_ctrl_cosim.sv` took the image's writes on consecutive `ckr` edges from reset and held no more than 256 of them, so no write could land after cycle 255. The lock detector judges its first pair of 256-cycle quarters at the end of the second, so `lock` can rise no earlier than 512 cycles after tracking begins.

## Fix

The wrapper now takes an optional third number on a line of `pll_regs.mem`, the `ckr` edge before which that write does not land. The self-test holds its request back with it, and `model/bist.py` reads the cycle at which each write lands from the image.

The first run with the held request kept the old start and put the request at edge 3,000 (cycle 3,001). At ss `lock` never rose before it. A bad window in tracking at cycle 1,036 sent the loop back to acquisition at ×8, and at cycle 2,574 it went back at the top gear with the fine code moved from 685 to 432, so the request found `lock` low and `lock` was low in the window of `g` before it. With `gear_cycles` and `mu_cycles` at 0 the start goes straight to the ×1 gear and the LMS's final step, which the spur runs found too weak to hold the fit's error between its measured bands (`doc/fail-model-spur-preset.md`). This is the likely cause, and it was not examined further. The run was stopped during tt, and its records were overwritten by the next run.

The self-test now starts as the spur runs do. The band search, the FLL and the gain counts are skipped, `kdco_preset`, `alpha` and `beta` are preset from the fitted ring, and the acquire and LMS gears run from their reset fields. The request is held back to edge 5,000, and the run is 16,282 cycles long. The attempts are listed in the next table.

| Start | Request cycle | Result | Run |
|---|---|---|---|
| gears skipped, request with the last write | 255 | lock low at the request at tt, ss and ff | `make bist` on RTL commit a28873e |
| gears skipped | 3,001 | ss: lock low at the request after two returns to acquisition, tt and ff not finished | `make bist` on commit 214c3ed, stopped |
| spur runs' preset, gears kept | 5,000 | passed at tt, ss and ff | `make bist` on commit 0cda300, RTL commit 5b216d0 |

## What the runs now show

In the last run (model, `build/bist/run`) `lock` rose at cycles 907, 1,035 and 971 at tt, ss and ff, during the LMS gears, and stayed high up to the request at cycle 5,000. The monitor read 276.57, 268.94 and 251.77 kHz a code, within 0.18 % of the transistor ring's step, with `monitor_fail` low. `lock` was high again 36.172 µs after the request at every corner, of which the monitor takes 8,210 cycles (32.84 µs). The mean of `g` over cycles 3,976 to 4,999 and over the 1,024 cycles from the relock at cycle 14,043 differed by +0.13, +0.20 and +0.02 %. The figures are in `doc/bist.md`. The trace carries no `monitor_fail` column, so the self-test computes the flag from `mon_step` and the window in force by the logic's rule.
