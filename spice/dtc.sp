* -----------------------------------------------------------------------------
* dtc.sp  Variable-slope DTC with 10-bit switched load
* -----------------------------------------------------------------------------

.subckt dtc ckref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ckdtc vdd vss

* Reference inversion
* The ramp must rise on the rising reference edge, so that the load switches
* are NMOS devices passing a low voltage with their gates at the code level.
Nmpre   ckb    ckref  vss  vss  nmos_lvt  l=20n  nfin=8     $ fast fall into 34 fins of gate turns the driver fully on early
Nppre   ckb    ckref  vdd  vdd  pmos_lvt  l=20n  nfin=4     $ reset edge, not timed, but it starts the 2 ns reset

* Ramp driver
Npdrv   ramp   ckb    vdd  vdd  pmos_lvt  l=20n  nfin=10    $ sets the range, 256 ps at ff
Nndrv   ramp   ckb    vss  vss  nmos_lvt  l=20n  nfin=24    $ resets the full bank to 0.2 mV in the 2 ns low phase at ss
Cfix    ramp   vss    {40f*kcap}                            $ lifts code 0 out of the fast-edge region

* Binary load
* Every capacitor holds 0.15 fF over its binary weight. An off bit floats its
* bottom plate, which still loads the ramp by about that plate's wire capacitance,
* so without the extra each major carry steps by about two LSB.
Cb0     ramp   b0     {0.65f*kcap}
Cb1     ramp   b1     {1.15f*kcap}
Cb2     ramp   b2     {2.15f*kcap}
Cb3     ramp   b3     {4.15f*kcap}
Cb4     ramp   b4     {8.15f*kcap}
Cb5     ramp   b5     {16.15f*kcap}
Cb6     ramp   b6     {32.15f*kcap}
Cb7     ramp   b7     {64.15f*kcap}
Cb8     ramp   b8     {128.15f*kcap}
Cb9     ramp   b9     {256.15f*kcap}

* Bottom-plate switches
* Fins follow the bit weight, so every bit has the same RC (about 2 ps at tt).
Ns0     b0     d0     vss  vss  nmos_lvt  l=20n  nfin=1
Ns1     b1     d1     vss  vss  nmos_lvt  l=20n  nfin=2
Ns2     b2     d2     vss  vss  nmos_lvt  l=20n  nfin=4
Ns3     b3     d3     vss  vss  nmos_lvt  l=20n  nfin=8
Ns4     b4     d4     vss  vss  nmos_lvt  l=20n  nfin=16
Ns5     b5     d5     vss  vss  nmos_lvt  l=20n  nfin=32
Ns6     b6     d6     vss  vss  nmos_lvt  l=20n  nfin=64
Ns7     b7     d7     vss  vss  nmos_lvt  l=20n  nfin=128
Ns8     b8     d8     vss  vss  nmos_lvt  l=20n  nfin=256
Ns9     b9     d9     vss  vss  nmos_lvt  l=20n  nfin=512

* Sharpening buffer
* The first stage is wide and low-threshold because its delay grows with the
* input slope; a weak stage here bends the code-to-delay curve by over 1 ps.
* Its own output noise, read through the slow ramp at full code, sets the DTC
* noise, which falls as 1/sqrt(C) with the capacitance on mid. Width adds
* that capacitance at a fixed pole but costs crowbar current, so the stage is
* widened only partly and Cmid sets its pole near 7 ps, where the INL stays
* below 0.3 ps.
Nnbuf1  mid    ramp   vss  vss  nmos_slvt l=20n  nfin=48    $ 6x width for C on mid, DTC at 0.13 mW
Npbuf1  mid    ramp   vdd  vdd  pmos_slvt l=20n  nfin=48    $ trip point near vdd/2, same 6x as the NMOS
Cmid    mid    vss    {2f*kcap}                             $ 3.4 fF on mid, pole 7 ps, noise / 2.8
Nnbuf2  ckdtc  mid    vss  vss  nmos_lvt  l=20n  nfin=2     $ steeper ckdtc edge for less noise, light on mid
Npbuf2  ckdtc  mid    vdd  vdd  pmos_lvt  l=20n  nfin=2     $ matches the NMOS, drives the detector clock

* Wire load
Cwckb   ckb    vss    {cwire}
Cwramp  ramp   vss    {cwire}
Cwmid   mid    vss    {cwire}
Cwb0    b0     vss    {cwire}
Cwb1    b1     vss    {cwire}
Cwb2    b2     vss    {cwire}
Cwb3    b3     vss    {cwire}
Cwb4    b4     vss    {cwire}
Cwb5    b5     vss    {cwire}
Cwb6    b6     vss    {cwire}
Cwb7    b7     vss    {cwire}
Cwb8    b8     vss    {cwire}
Cwb9    b9     vss    {cwire}

.ends dtc
