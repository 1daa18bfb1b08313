# DCO band bank with one switch a bit on separate nodes

## What was seen

The first band bank kept one switch a bit and spread whole bits over the ring nodes (bit 6 on one node, bits 5, 1 and 0 on the second, bits 4, 3 and 2 on the third). A typical-corner sweep of single bits showed 3.1 ps of period per unit of capacitance for bit 6 and 4.5 ps for bit 5. The bank was not monotonic. Band 63 ran at 6.28 GHz and band 64 at 4.93 GHz.

Moving the whole bank onto one node did not help. That node's swing collapsed as its load grew, and the full 355 fF of bank only moved the period from 94 ps to 189 ps, against 96 ps to 400 ps with the load spread.

## Cause

In a three-stage ring the period depends on how the load is shared between the nodes, not only on its sum. A node loaded far more than the others only swings a little past the next stage's threshold before the ring turns it round, so its capacitance counts for much less.

## Fix

Bits 4 to 6 are split into three equal capacitors, one on each node, each with its own switch. Bits 0 to 3 stay whole on single nodes, because together they are under 12 % of the bank. The sweep then gave 1.4 to 1.5 ps per unit for every bit, and the step at band 63 to 64 was 1.3 times the mean step.
