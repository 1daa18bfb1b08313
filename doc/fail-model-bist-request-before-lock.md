# Monitor self-test request written before lock

The self-test (`make bist`, the `model` bench with `MODEL_BIST=1`, run at tt, ss and ff into `build/bist/run`) starts from the fitted band and fine code straight into tracking at 6.4 GHz and writes the monitor request with the last write of the register image. At every corner the request was taken at cycle 255 while `lock` was still low, 243 cycles after tracking began, so each corner failed its from-lock check. The monitor itself ran and the loop relocked at every corner, with the step within 0.2 % of the transistor ring's and `monitor_fail` low (`doc/bist.md`).

The co-simulation wrapper `tb/cosim/pll_ctrl_cosim.sv` takes the image's writes on consecutive `ckr` edges from reset and holds no more than 256 of them, so no write can land after cycle 255. The lock detector judges its first pair of 256-cycle quarters at the end of the second, so `lock` can rise no earlier than 512 cycles after tracking begins. No choice of start or gap within the image can put the request after lock. A cold start does not reach tracking within 256 cycles either.

Because the request comes so early, the window of `g` before it lies in the first cycles of tracking, where `g` still holds its preset, and the LMS moves it by 0.5 to 2 % over the rest of the run (from 336.1 to 332.8 codes at tt, 184.9 to 181.3 at ss and 630.1 to 627.3 at ff). The change of `g` printed by the self-test is therefore not the monitor's own effect on `g`.

The wrapper is part of the logic's testbench and was not changed here. A store of more writes (filler writes cost one line a cycle), or a cycle number on each line of the image, would let the request land after lock, and `run_model.MAX_WRITES` must follow the wrapper's limit. Until then the self-test's from-lock check fails at every corner and the `bist` row stays in `signoff/pending`. The trace also carries no `monitor_fail` column, so the self-test computes the flag from `mon_step` and the window in force by the logic's rule. No attempt is recorded yet.
