* -----------------------------------------------------------------------------
* dco.sp  Three-stage ring DCO with band and fine banks
* -----------------------------------------------------------------------------

.subckt dco cb0 cb1 cb2 cb3 cb4 cb5 cb6 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 ring vdd vss

* Ring
Nn1   n2    ring  vs    vss  nmos_lvt  l=40n  nfin=48  $ twice minimum length for flicker, about 0.45 mW at 6.4 GHz
Np1   n2    ring  vdd   vdd  pmos_lvt  l=40n  nfin=48  $ matched to the nmos
Nn2   n3    n2    vs    vss  nmos_lvt  l=40n  nfin=48  $ as stage 1
Np2   n3    n2    vdd   vdd  pmos_lvt  l=40n  nfin=48  $ as stage 1
Nn3   ring  n3    vs    vss  nmos_lvt  l=40n  nfin=48  $ as stage 1
Np3   ring  n3    vdd   vdd  pmos_lvt  l=40n  nfin=48  $ as stage 1

* Fixed load
* Sets the top of the range, so that the band step near 6.4 GHz at ss stays
* inside the fine range.
Cf1   ring  vss   {18e-15*kcap}
Cf2   n2    vss   {18e-15*kcap}
Cf3   n3    vss   {18e-15*kcap}

* Band bank
* A low bit holds its bottom plate at vdd, so the frequency rises with the code.
* Bits 4 to 6 are split over the three nodes because one heavily loaded node
* only shrinks its own swing and gives uneven weights. Every cap carries one
* switch fin per 0.9 fF, so the RC and the weights stay binary, plus 0.15 fF
* for the wire load on its bottom plate.
Cb0   n3    p0    {2.85e-15*kcap}
Cb1   n3    p1    {5.55e-15*kcap}
Cb2   n2    p2    {10.95e-15*kcap}
Cb3   ring  p3    {21.75e-15*kcap}
Cb4a  ring  p4a   {14.55e-15*kcap}
Cb4b  n2    p4b   {14.55e-15*kcap}
Cb4c  n3    p4c   {14.55e-15*kcap}
Cb5a  ring  p5a   {28.95e-15*kcap}
Cb5b  n2    p5b   {28.95e-15*kcap}
Cb5c  n3    p5c   {28.95e-15*kcap}
Cb6a  ring  p6a   {57.75e-15*kcap}
Cb6b  n2    p6b   {57.75e-15*kcap}
Cb6c  n3    p6c   {57.75e-15*kcap}
Ns0   p0    cb0   vdd   vdd  pmos_lvt  l=20n  nfin=3   $ one fin per 0.9 fF
Ns1   p1    cb1   vdd   vdd  pmos_lvt  l=20n  nfin=6   $ one fin per 0.9 fF
Ns2   p2    cb2   vdd   vdd  pmos_lvt  l=20n  nfin=12  $ one fin per 0.9 fF
Ns3   p3    cb3   vdd   vdd  pmos_lvt  l=20n  nfin=24  $ one fin per 0.9 fF
Ns4a  p4a   cb4   vdd   vdd  pmos_lvt  l=20n  nfin=16  $ one fin per 0.9 fF
Ns4b  p4b   cb4   vdd   vdd  pmos_lvt  l=20n  nfin=16  $ one fin per 0.9 fF
Ns4c  p4c   cb4   vdd   vdd  pmos_lvt  l=20n  nfin=16  $ one fin per 0.9 fF
Ns5a  p5a   cb5   vdd   vdd  pmos_lvt  l=20n  nfin=32  $ one fin per 0.9 fF
Ns5b  p5b   cb5   vdd   vdd  pmos_lvt  l=20n  nfin=32  $ one fin per 0.9 fF
Ns5c  p5c   cb5   vdd   vdd  pmos_lvt  l=20n  nfin=32  $ one fin per 0.9 fF
Ns6a  p6a   cb6   vdd   vdd  pmos_lvt  l=20n  nfin=64  $ one fin per 0.9 fF
Ns6b  p6b   cb6   vdd   vdd  pmos_lvt  l=20n  nfin=64  $ one fin per 0.9 fF
Ns6c  p6c   cb6   vdd   vdd  pmos_lvt  l=20n  nfin=64  $ one fin per 0.9 fF

* Plate bias
* An open switch leaves its plate floating, and the plate then drifts for tens of
* nanoseconds as the junctions rectify the ring swing, which walks the frequency by
* 0.1 %. Each plate is held at vdd through a resistor of 1.15 ns time constant,
* far above a period, so the open capacitor adds only 0.05 % of its value.
Rb0    p0    vdd   {405.3e3*kres}
Rb1    p1    vdd   {208.1e3*kres}
Rb2    p2    vdd   {105.5e3*kres}
Rb3    p3    vdd   {53.1e3*kres}
Rb4a   p4a   vdd   {79.4e3*kres}
Rb4b   p4b   vdd   {79.4e3*kres}
Rb4c   p4c   vdd   {79.4e3*kres}
Rb5a   p5a   vdd   {39.9e3*kres}
Rb5b   p5b   vdd   {39.9e3*kres}
Rb5c   p5c   vdd   {39.9e3*kres}
Rb6a   p6a   vdd   {20.0e3*kres}
Rb6b   p6b   vdd   {20.0e3*kres}
Rb6c   p6c   vdd   {20.0e3*kres}

* Starving footer
Nst   vs    vdd   vss   vss  nmos_lvt  l=40n  nfin=80  $ about 55 mV of starving at fine code 0

* Fine bank
* A bare footer fin as the LSB would be about 40 times stronger than the
* 200 kOhm leg used here, so each bit is a resistor leg. Resistor and switch both scale by 2^k, which keeps
* the weights exactly binary.
Rf0   vs    q0    {200e3*kres}
Rf1   vs    q1    {100e3*kres}
Rf2   vs    q2    {50e3*kres}
Rf3   vs    q3    {25e3*kres}
Rf4   vs    q4    {12.5e3*kres}
Rf5   vs    q5    {6.25e3*kres}
Rf6   vs    q6    {3.125e3*kres}
Rf7   vs    q7    {1.5625e3*kres}
Rf8   vs    q8    {781.25*kres}
Rf9   vs    q9    {390.625*kres}
Nf0   q0    fb0   vss   vss  nmos_lvt  l=20n  nfin=1    $ binary weight
Nf1   q1    fb1   vss   vss  nmos_lvt  l=20n  nfin=2    $ binary weight
Nf2   q2    fb2   vss   vss  nmos_lvt  l=20n  nfin=4    $ binary weight
Nf3   q3    fb3   vss   vss  nmos_lvt  l=20n  nfin=8    $ binary weight
Nf4   q4    fb4   vss   vss  nmos_lvt  l=20n  nfin=16   $ binary weight
Nf5   q5    fb5   vss   vss  nmos_lvt  l=20n  nfin=32   $ binary weight
Nf6   q6    fb6   vss   vss  nmos_lvt  l=20n  nfin=64   $ binary weight
Nf7   q7    fb7   vss   vss  nmos_lvt  l=20n  nfin=128  $ binary weight
Nf8   q8    fb8   vss   vss  nmos_lvt  l=20n  nfin=256  $ binary weight
Nf9   q9    fb9   vss   vss  nmos_lvt  l=20n  nfin=512  $ binary weight

* Wire load
Cwn2  n2    vss   {cwire}
Cwn3  n3    vss   {cwire}
Cwvs  vs    vss   {cwire}
Cwp0  p0    vss   {cwire}
Cwp1  p1    vss   {cwire}
Cwp2  p2    vss   {cwire}
Cwp3  p3    vss   {cwire}
Cwp4a p4a   vss   {cwire}
Cwp4b p4b   vss   {cwire}
Cwp4c p4c   vss   {cwire}
Cwp5a p5a   vss   {cwire}
Cwp5b p5b   vss   {cwire}
Cwp5c p5c   vss   {cwire}
Cwp6a p6a   vss   {cwire}
Cwp6b p6b   vss   {cwire}
Cwp6c p6c   vss   {cwire}
Cwq0  q0    vss   {cwire}
Cwq1  q1    vss   {cwire}
Cwq2  q2    vss   {cwire}
Cwq3  q3    vss   {cwire}
Cwq4  q4    vss   {cwire}
Cwq5  q5    vss   {cwire}
Cwq6  q6    vss   {cwire}
Cwq7  q7    vss   {cwire}
Cwq8  q8    vss   {cwire}
Cwq9  q9    vss   {cwire}

.ends dco
