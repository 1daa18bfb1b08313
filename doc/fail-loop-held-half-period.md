# Held-run skew near half a reference period

## What was seen

The loop bench at ff with every wire load doubled (`signoff sim signoff/fracpll.toml dco model loop --corner tt,ss,ff --at cwire=0.3e-15 --out build/wireload/double_core`, schematic transistor core) stopped with `loop failed: reference cycle 2: div edge already paired`, in the transistor run's held run. Its `div` edges came 1.96 ns before the `ckdtc` edges, so each `ckdtc` edge lay almost halfway between two `div` edges. The DTC's pattern moves `ckdtc` by up to 0.16 ns from cycle to cycle, so two `ckdtc` edges in a row took the same nearest `div` edge. At the nominal load the held skews lie near −0.3 ns at every corner.

## Cause

The held run starts the ring from the register writes, and its skew at the first recorded cycle is wherever the ring's phase has come to, anywhere in the 4 ns reference period. The train is then shifted by that skew, so the held run needs the skew but not a small one. Pairing each `ckdtc` edge with its nearest `div` edge holds only while the skew stays clear of half a period.

## Fix

The held run now pairs the cycles with consecutive `div` edges, starting from the edge just before or just after the first `ckdtc` edge, whichever gives the flatter skews, and fails when they spread by more than a quarter period (`measure.detector_skews` with `follow`). The loop run after the shift keeps the nearest-edge pairing, because its skew starts 20 ps from the zero point. At the nominal load both pairings choose the same edges.
