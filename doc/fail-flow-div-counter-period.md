# div counter over its period at the slow corner

## Seen
In the flow's run on commit b5f5697, read after global routing, the `div` counter missed its 833 ps period at the slow corner by about 0.17 ns, on the path of the 16-bit increment into `counter.binary[15]` (1067 ps of arrival, `flow.md`).

## Cause
The counter added one to all 16 bits on every `div` edge. Synthesis maps the increment onto a ripple of adder cells, so the carry ran through 16 bits in one period of the fastest `div`, the DCO's top band at ff over the smallest modulus.

## Fix
The counter is a 4-bit prescaler, counting every edge, whose carry is registered and steps the upper 12 bits on the next edge (commit 4d17876). The upper bits then hold for at least 16 edges, so the all-ones flags of their two lower nibbles are registered in between, and each upper bit toggles on its own nibble's lower bits and those flags. No path carries through more than 4 bits. The Gray code is formed from the upper bits after the edge and the prescaler before it, which line up as the count one edge late, and still changes by one bit an edge, so the crossing into `ckr` is as before. The sequencer and the lock detector take only differences of the count, which a fixed lag does not change.

In the routed run on commit 4d17876 the counter met its period at the slow corner with 0.408 ns to spare, on the path from the registered carry into `counter.gray[15]`, and the logic bench passed all 246 checks.
