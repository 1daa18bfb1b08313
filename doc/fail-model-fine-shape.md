# Ring fit 900 ppm slow at the loop's codes

In the first model comparison at tt the fitted ring ran 937 ppm slow at the loop's codes (band 93, fine code 506), so the model's integral preset came out 21 LSB above the transistor loop's (526.98 against 505.87). The fit's own worst error over its 13 points was 4 ppm.

There were two causes. The fit measured the fine ends only, in the band that interpolation over every 16th band put nearest 6.4 GHz (band 92), and took the period as straight in the fine code between them. A scan of band 93 on the fit's ring deck (DCO, output buffer, first divider cell) shows the fine step falling from 0.37 MHz a code at fine code 0 to 0.21 MHz at 1023, smoothly and with no step at the 511 to 512 carry, so the straight period put band 92 at fine code 512 some 4,190 ppm slow. Band 93 took its correction by interpolation between the knots at bands 92 and 96, which differ in four band bits, and that moved it about 3,360 ppm the other way, to 830 ppm slow at fine code 512.

The fit now chooses the band as the transistor loop's search does (the nearer of the two bands that straddle the target at fine code 512, both of them measured) and runs that band at fine codes 0, 256, 384, 512, 640, 768 and 1023. The fine term is a cubic in the switched fine units, shaped from that band and scaled in every band by the band's own slope, and the slopes come from the changes inside each band alone. At tt the fit meets all 20 points within 40 ppm and the loop's band within 52 ppm at every fine code of the scan. The fit's ring deck itself runs 52 to 95 ppm slower than the core's search runs at the same codes.
