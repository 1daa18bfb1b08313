* -----------------------------------------------------------------------------
* divsync.sp  Program-word retiming and complement of div
* -----------------------------------------------------------------------------

.subckt divsync div p0 p1 p2 p3 q0 q1 q2 q3 divb vdd vss

* The flop output floats while div is low, so a static inverter gives q, and the
* flop stores the complement of p.

* bit 0
Np0a  u0    p0    vdd   vdd pmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Np0b  x0    div   u0    vdd pmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Nn0a  x0    p0    vss   vss nmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Np0c  y0    div   vdd   vdd pmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Nn0b  y0    x0    v0    vss nmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Nn0c  v0    div   vss   vss nmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Np0d  z0    y0    vdd   vdd pmos_lvt l=20n nfin=1  $ one inverter load, minimum size
Nn0d  z0    div   w0    vss nmos_lvt l=20n nfin=1  $ one inverter load, minimum size
Nn0e  w0    y0    vss   vss nmos_lvt l=20n nfin=1  $ one inverter load, minimum size
Np0e  q0    z0    vdd   vdd pmos_lvt l=20n nfin=1  $ static output into two chain gates
Nn0f  q0    z0    vss   vss nmos_lvt l=20n nfin=1  $ static output into two chain gates

* bit 1
Np1a  u1    p1    vdd   vdd pmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Np1b  x1    div   u1    vdd pmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Nn1a  x1    p1    vss   vss nmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Np1c  y1    div   vdd   vdd pmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Nn1b  y1    x1    v1    vss nmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Nn1c  v1    div   vss   vss nmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Np1d  z1    y1    vdd   vdd pmos_lvt l=20n nfin=1  $ one inverter load, minimum size
Nn1d  z1    div   w1    vss nmos_lvt l=20n nfin=1  $ one inverter load, minimum size
Nn1e  w1    y1    vss   vss nmos_lvt l=20n nfin=1  $ one inverter load, minimum size
Np1e  q1    z1    vdd   vdd pmos_lvt l=20n nfin=1  $ static output into two chain gates
Nn1f  q1    z1    vss   vss nmos_lvt l=20n nfin=1  $ static output into two chain gates

* bit 2
Np2a  u2    p2    vdd   vdd pmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Np2b  x2    div   u2    vdd pmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Nn2a  x2    p2    vss   vss nmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Np2c  y2    div   vdd   vdd pmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Nn2b  y2    x2    v2    vss nmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Nn2c  v2    div   vss   vss nmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Np2d  z2    y2    vdd   vdd pmos_lvt l=20n nfin=1  $ one inverter load, minimum size
Nn2d  z2    div   w2    vss nmos_lvt l=20n nfin=1  $ one inverter load, minimum size
Nn2e  w2    y2    vss   vss nmos_lvt l=20n nfin=1  $ one inverter load, minimum size
Np2e  q2    z2    vdd   vdd pmos_lvt l=20n nfin=1  $ static output into two chain gates
Nn2f  q2    z2    vss   vss nmos_lvt l=20n nfin=1  $ static output into two chain gates

* bit 3
Np3a  u3    p3    vdd   vdd pmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Np3b  x3    div   u3    vdd pmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Nn3a  x3    p3    vss   vss nmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Np3c  y3    div   vdd   vdd pmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Nn3b  y3    x3    v3    vss nmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Nn3c  v3    div   vss   vss nmos_lvt l=20n nfin=1  $ 250 MHz clock, minimum size
Np3d  z3    y3    vdd   vdd pmos_lvt l=20n nfin=1  $ one inverter load, minimum size
Nn3d  z3    div   w3    vss nmos_lvt l=20n nfin=1  $ one inverter load, minimum size
Nn3e  w3    y3    vss   vss nmos_lvt l=20n nfin=1  $ one inverter load, minimum size
Np3e  q3    z3    vdd   vdd pmos_lvt l=20n nfin=1  $ static output into two chain gates
Nn3f  q3    z3    vss   vss nmos_lvt l=20n nfin=1  $ static output into two chain gates

* complement of div
* divb is taken from div and not from the last cell, whose two flops leave both
* outputs low for one cell period at moduli 24 to 31 and the detector undecided.
Npdb  divb  div   vdd   vdd pmos_lvt l=20n nfin=2  $ detector gate of 4 fins at fanout 2
Nndb  divb  div   vss   vss nmos_lvt l=20n nfin=2  $ matched to the pmos, divb falls one gate after div rises

* wire loads
Cu0   u0    vss   {cwire}
Cx0   x0    vss   {cwire}
Cy0   y0    vss   {cwire}
Cv0   v0    vss   {cwire}
Cz0   z0    vss   {cwire}
Cw0   w0    vss   {cwire}
Cu1   u1    vss   {cwire}
Cx1   x1    vss   {cwire}
Cy1   y1    vss   {cwire}
Cv1   v1    vss   {cwire}
Cz1   z1    vss   {cwire}
Cw1   w1    vss   {cwire}
Cu2   u2    vss   {cwire}
Cx2   x2    vss   {cwire}
Cy2   y2    vss   {cwire}
Cv2   v2    vss   {cwire}
Cz2   z2    vss   {cwire}
Cw2   w2    vss   {cwire}
Cu3   u3    vss   {cwire}
Cx3   x3    vss   {cwire}
Cy3   y3    vss   {cwire}
Cv3   v3    vss   {cwire}
Cz3   z3    vss   {cwire}
Cw3   w3    vss   {cwire}

.ends divsync
