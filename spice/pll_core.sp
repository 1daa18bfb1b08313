* -----------------------------------------------------------------------------
* pll_core.sp  Analog core of the fractional-N PLL
* -----------------------------------------------------------------------------
.subckt pll_core refin
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6
+ fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9
+ p0 p1 p2 p3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ ckout ckr div bb vdd vss

* reference path
xrefrx refin ckref ckr vdd vss refrx
xdtc   ckref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ckdtc vdd vss dtc

* oscillator and output
xdco    cb0 cb1 cb2 cb3 cb4 cb5 cb6 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 ring vdd vss dco
xoutbuf ring ckout ckd vdd vss outbuf

* feedback
xdivider ckd p0 p1 p2 p3 div divb vdd vss divider
xbbpd    ckdtc div divb ckr bb vdd vss bbpd

* wires between blocks
cw_refin refin vss {cwire}
cw_ckref ckref vss {cwire}
cw_ckr   ckr   vss {cwire}
cw_ckdtc ckdtc vss {cwire}
cw_ring  ring  vss {cwire}
cw_ckout ckout vss {cwire}
cw_ckd   ckd   vss {cwire}
cw_div   div   vss {cwire}
cw_divb  divb  vss {cwire}
cw_bb    bb    vss {cwire}
cw_cb0 cb0 vss {cwire}
cw_cb1 cb1 vss {cwire}
cw_cb2 cb2 vss {cwire}
cw_cb3 cb3 vss {cwire}
cw_cb4 cb4 vss {cwire}
cw_cb5 cb5 vss {cwire}
cw_cb6 cb6 vss {cwire}
cw_fb0 fb0 vss {cwire}
cw_fb1 fb1 vss {cwire}
cw_fb2 fb2 vss {cwire}
cw_fb3 fb3 vss {cwire}
cw_fb4 fb4 vss {cwire}
cw_fb5 fb5 vss {cwire}
cw_fb6 fb6 vss {cwire}
cw_fb7 fb7 vss {cwire}
cw_fb8 fb8 vss {cwire}
cw_fb9 fb9 vss {cwire}
cw_p0 p0 vss {cwire}
cw_p1 p1 vss {cwire}
cw_p2 p2 vss {cwire}
cw_p3 p3 vss {cwire}
cw_d0 d0 vss {cwire}
cw_d1 d1 vss {cwire}
cw_d2 d2 vss {cwire}
cw_d3 d3 vss {cwire}
cw_d4 d4 vss {cwire}
cw_d5 d5 vss {cwire}
cw_d6 d6 vss {cwire}
cw_d7 d7 vss {cwire}
cw_d8 d8 vss {cwire}
cw_d9 d9 vss {cwire}
.ends pll_core
