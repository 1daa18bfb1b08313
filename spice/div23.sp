* -----------------------------------------------------------------------------
* div23.sp  TSPC divide-by-2/3 cell of the modulus chain
* -----------------------------------------------------------------------------

.subckt div23 ckin ckout modin modout p vdd vss

* state flop a, a <= nor(a, b & modin & p)
* The clock pmos sits next to xa, so the stack nodes cannot share charge into
* xa while the clock is high. Nka holds xa low through the evaluate phase after
* a falls, because coupling from ckin would otherwise lift the floating xa and
* let ya droop during the long high phases of the later cells.
Npa1  pa1   b     vdd   vdd pmos_lvt l=20n nfin=2  $ parallel swallow inputs, same fins as the stack
Npa2  pa1   modin vdd   vdd pmos_lvt l=20n nfin=2  $ parallel swallow inputs, same fins as the stack
Npa3  pa1   p     vdd   vdd pmos_lvt l=20n nfin=2  $ parallel swallow inputs, same fins as the stack
Npa4  pa2   a     pa1   vdd pmos_lvt l=20n nfin=2  $ three-high pull-up, 2 fins for the toggle loop at ss
Npa5  xa    ckin  pa2   vdd pmos_lvt l=20n nfin=2  $ same as the stack above it
Nna1  xa    a     vss   vss nmos_lvt l=20n nfin=1  $ single pull-down against a three-high pull-up
Nna2  xa    p     na2   vss nmos_lvt l=20n nfin=1  $ swallow stack acts once a cycle, minimum size
Nna3  na2   modin na3   vss nmos_lvt l=20n nfin=1  $ swallow stack acts once a cycle, minimum size
Nna4  na3   b     vss   vss nmos_lvt l=20n nfin=1  $ b kept off xa to cut its coupling
Npa6  ya    ckin  vdd   vdd pmos_lvt l=20n nfin=1  $ precharge has half a cycle, minimum size
Nna5  ya    xa    na5   vss nmos_lvt l=20n nfin=2  $ evaluate stack sets the clock-to-output delay
Nna6  na5   ckin  vss   vss nmos_lvt l=20n nfin=2  $ evaluate stack sets the clock-to-output delay
Nka   xa    ya    na5   vss nmos_rvt l=20n nfin=1  $ weak rvt keeper loses to the 2 fin evaluate device
Npa7  a     ya    vdd   vdd pmos_lvt l=20n nfin=1  $ drives only three gates inside the cell
Nna7  a     ckin  na7   vss nmos_lvt l=20n nfin=2  $ two-high pull-down matched to the pmos
Nna8  na7   ya    vss   vss nmos_lvt l=20n nfin=2  $ two-high pull-down matched to the pmos

* static buffers of a
Npab  ab    a     vdd   vdd pmos_lvt l=20n nfin=1  $ three gate loads, minimum size
Nnab  ab    a     vss   vss nmos_lvt l=20n nfin=1  $ three gate loads, minimum size
Npck  ckout ab    vdd   vdd pmos_lvt l=20n nfin=2  $ next cell's clock gates, open in the last cell
Nnck  ckout ab    vss   vss nmos_lvt l=20n nfin=2  $ matched to the pmos for equal edges

* state flop b, b <= a
Npb1  pb1   ab    vdd   vdd pmos_lvt l=20n nfin=1  $ b has a whole cycle to settle, minimum size
Npb2  xb    ckin  pb1   vdd pmos_lvt l=20n nfin=1  $ b has a whole cycle to settle, minimum size
Nnb1  xb    ab    vss   vss nmos_lvt l=20n nfin=1  $ b has a whole cycle to settle, minimum size
Npb3  yb    ckin  vdd   vdd pmos_lvt l=20n nfin=1  $ precharge has half a cycle, minimum size
Nnb2  yb    xb    nb2   vss nmos_lvt l=20n nfin=2  $ 2 fins for a short ckin-to-div delay
Nnb3  nb2   ckin  vss   vss nmos_lvt l=20n nfin=2  $ 2 fins for a short ckin-to-div delay
Nkb   xb    yb    nb2   vss nmos_rvt l=20n nfin=1  $ keeper as in flop a, rvt to stay weaker
Npb4  b     yb    vdd   vdd pmos_lvt l=20n nfin=2  $ 2 fins for a short ckin-to-div delay
Nnb4  b     ckin  nb4   vss nmos_lvt l=20n nfin=1  $ b falls away from the div edge, minimum size
Nnb5  nb4   yb    vss   vss nmos_lvt l=20n nfin=1  $ b falls away from the div edge, minimum size

* modulus output, modout = b & modin
Npm1  mb    b     vdd   vdd pmos_lvt l=20n nfin=1  $ toggles only inside the modin window, minimum size
Npm2  mb    modin vdd   vdd pmos_lvt l=20n nfin=1  $ toggles only inside the modin window, minimum size
Nnm1  mb    b     nm1   vss nmos_lvt l=20n nfin=2  $ two-high pull-down sets the div rising edge
Nnm2  nm1   modin vss   vss nmos_lvt l=20n nfin=2  $ two-high pull-down sets the div rising edge
Npm3  modout mb   vdd   vdd pmos_lvt l=20n nfin=3  $ div clocks divsync and drives the divb inverter
Nnm3  modout mb   vss   vss nmos_lvt l=20n nfin=3  $ matched to the pmos for equal div edges

* wire loads
Cpa1  pa1   vss   {cwire}
Cpa2  pa2   vss   {cwire}
Cxa   xa    vss   {cwire}
Cna2  na2   vss   {cwire}
Cna3  na3   vss   {cwire}
Cya   ya    vss   {cwire}
Cna5  na5   vss   {cwire}
Ca    a     vss   {cwire}
Cna7  na7   vss   {cwire}
Cab   ab    vss   {cwire}
Cpb1  pb1   vss   {cwire}
Cxb   xb    vss   {cwire}
Cyb   yb    vss   {cwire}
Cnb2  nb2   vss   {cwire}
Cb    b     vss   {cwire}
Cnb4  nb4   vss   {cwire}
Cmb   mb    vss   {cwire}
Cnm1  nm1   vss   {cwire}

.ends div23
