# DCO frequency drift from floating band plates

## Seen
In the first closed transistor loop at tt (loop bench, schematic, 6.4 GHz, cb 94), the detector
decision stayed at 0 for 60 reference cycles and the run ended 1196 ppm slow with a hold error of
288 ps. The ring frequency in the held alignment run fell from 6.4069 GHz at 1 ns to 6.3920 GHz
at 25 ns, and a DCO-only run at the same codes fell by 0.1 % over 50 ns.

## Cause
An open band switch leaves the bottom plate of its capacitor floating. The ring swing couples
through the capacitor, the switch junction rectifies it, and the plate walks down from vdd by up
to 0.2 V over tens of nanoseconds. The open capacitor's loading changes with it. The integral
path of the loop moves about 5 kHz a decision, far too slow to follow a drift of 8 MHz.

## Fix
Each plate is held at vdd through a resistor whose time constant with its capacitor is 1.15 ns
(20 kΩ on the 57.75 fF plates, 405 kΩ on the 2.85 fF plate). This is far above a DCO period, so
an open capacitor still adds only about 0.05 % of its value. The same DCO-only run then holds
its frequency within 5 ppm from 5 ns to 50 ns.
