# Ring fit off by 0.8 % between measured bands

The first fit of the model's ring took the period as a smooth surface in the switched band and fine units (a cubic in the band units, a fine slope that moves with the band) and corrected it at fine code 512 by a piecewise-linear term through the bands it had measured, every 16th band. At tt the fit met every measured point at fine code 512, but the fine ends at band 92 (6.145 and 6.430 GHz on transistors) came out 8,200 and 8,600 ppm high, and those at band 71 some 180 ppm low.

The band bank is binary, and its bits do not weigh exactly twice the bit below (`fail-dco-band-split.md` reports a step at band 63 to 64 of 1.3 times the mean). Every 16th band only moves bits 4 to 6, so the weights of bits 0 to 3 never reach a smooth fit through those points. Band 92 sets bits 2, 3, 4 and 6 and so sits off the curve.

The correction now takes its knots at every band that was measured, from the mean residual of all points in that band, and the bench measures the fine ends in the bands nearest 6.4 and 4.8 GHz. The fit then meets all 13 transistor points at tt within 4 ppm. Bands between knots still carry the bit error of their neighbours, so the band search in the model can settle one band away from the transistor ring's choice. The fine FLL absorbs that, and the monitor is compared with transistor runs in the band that the model's search chose.
