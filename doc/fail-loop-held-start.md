# Phase step lost between the held run and the loop run

## Seen
In the first runs on the register bus (loop bench at tt and ss, schematic), the held run asked
for a move of +1581 ps at tt and −1478 ps at ss, and the loop run then kept `bb` at 0 (tt) and
at 1 (ss) for every one of its 64 cycles, while `fb` walked 7 LSB at the ×4 gear. In an earlier
version a held error of −1303 ps was wrapped to a move of +2697 ps, with the same result.

## Cause
Two things moved the divider's phase along with the reference. The whole reference was moved,
burst included, so the band and fine codes were written later or earlier. Until those writes the
ring runs at the reset codes (band 64, fine code 512), far from 6.4 GHz, so a move of 1.5 ns
changed the divider's phase at the modulator start by hundreds of picoseconds. A wrapped move of
nearly a whole reference period also carries the `ckr` edges past a divider edge, so the program
word lands one division cycle off.

## Fix
The 1 GHz burst that carries the register writes stays at fixed times, and only the 250 MHz train
after it moves. The codes then reach the ring at the same instants in both runs, and the first
recorded skew of the loop run follows the move one for one. The move is never wrapped, and a held
error beyond the train's 2.5 ns of reach ends the bench with an error. The phase that the
corrected preset gains before the record is added to the move.
