# Worst-seed DTC fit raising the ff spur

## What was seen

With the DTC buffer of 48 fins, 2 fF on `mid` and a 2-fin second stage, the model bench at ff (`signoff sim signoff/fracpll.toml model --corner ff --out build/dtcq/model_ff`, model) printed a spur of −40.85 dBc at 20 + 1/64 and −41.58 dBc at 25 + 1/64, against −48.6 dBc with the earlier buffer in the CI run on commit 74dd7b3. The same buffer had given −41.2 dBc in the CI run on commit 369d881. The worst seed (seed 10) had a 1/64 tone of 119.6 fs over the codes that the pattern visits, in the range of the other corners (87.3 fs at tt, 116.4 fs at ss), whose spurs read −53.54 and −48.75 dBc.

## Cause

The spur runs use the worst seed's table fitted as a change to the nominal fit: ten bit weights, an offset and two bow terms, with a light ridge, from 13 codes (0, then 12 codes evenly from 10 to 628 at ff). Of these codes, bit 2 is set only at 516, 572 and 628, which are also the only ones with bit 9 set, so the table cannot tell bit 2's weight from the upper bits'. The fit matched all 13 codes within 0.03 ps but put 2.56 ps on bit 2 against 1.00 ps in the nominal fit, with small compensating changes above. The seed's table lies within 0.17 ps of its line, while the fitted DTC carries 2.9 ps of INL peak to peak over the visited codes and a 1/64 tone of 475 fs (codes 0 to 787) and 494 fs (0 to 632). The detector error of the spur runs, folded over the 64-cycle pattern, has a 1/64 component of 574 and 421 fs. At 3.9 MHz the loop passes the tone to the output with a gain near 1, and a 0.5 ps tone at 5 GHz gives about −42 dBc.

At tt and ss the fitted tone over the visited codes (75 and 65 fs at 20 + 1/64) lay below the table's, so those readings were not raised. Which bit the fit cannot resolve depends on where the evenly spaced codes fall, so the buffer change moved the artefact by moving the seed tables, not by any change in the circuit's INL (worst of 20 seeds 0.33 ps at ff with this buffer, 0.30 ps with the earlier one, `dtc_mc`).

These figures were read back from the run's records (the deck parameters of the `spur20` and `high` runs, and `dtc_mc/seed10.csv`) with scratch scripts.

## Fix

No fix is made yet. The short table needs codes that set every bit of the span apart (both sides of each carry, as the `dtc` bench's short plan has), or the spur runs should take the seed's delays by interpolation between measured codes rather than through bit weights. Scaled by the ratio of the table's tone to the fit's, the spur at ff would read about −53 dBc. The printed −40.85 dBc meets the −32 dBc row by 8.9 dB and the −40 dBc stretch row by 0.85 dB.
