* -----------------------------------------------------------------------------
* divider.sp  Divide-by-16-to-31 chain with retimed program word
* -----------------------------------------------------------------------------

.subckt divider ckd p0 p1 p2 p3 div divb vdd vss

* 2/3 chain, last cell always enabled
* The last cell's ckout is left open. divb comes from divsync, because ckout
* stays low with div for one cell period when the last cell swallows. The open
* ckout keeps its wire load, because without it its edges are too fast for the
* trapezoidal rule at 50 steps a DCO period.
xcell0 ckd   ck1   mod1  mod0  q0  vdd vss div23
xcell1 ck1   ck2   mod2  mod1  q1  vdd vss div23
xcell2 ck2   ck3   div   mod2  q2  vdd vss div23
xcell3 ck3   ck4   vdd   div   q3  vdd vss div23

* program word retiming and divb
xsync  div   p0 p1 p2 p3 q0 q1 q2 q3 divb vdd vss divsync

* wires between instances
cw_ck1   ck1   vss {cwire}
cw_ck2   ck2   vss {cwire}
cw_ck3   ck3   vss {cwire}
cw_ck4   ck4   vss {cwire}
cw_mod0  mod0  vss {cwire}
cw_mod1  mod1  vss {cwire}
cw_mod2  mod2  vss {cwire}
cw_q0    q0    vss {cwire}
cw_q1    q1    vss {cwire}
cw_q2    q2    vss {cwire}
cw_q3    q3    vss {cwire}

.ends divider
