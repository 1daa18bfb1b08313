dtc testbench: code-to-delay sweep, minimum delay and power, with receiver and detector

* -----------------------------------------------------------------------------
* dtc.sp  DTC code sweep, minimum delay and power
* -----------------------------------------------------------------------------

.include ../spice/refrx.sp
.include ../spice/dtc.sp
.include ../spice/bbpd.sp
.options method=trap
.csparam vsup = {vdd}
.param code = 0

* supplies
Vsup   vdd    0      {vdd}
Vdtc   vdtc   0      {vdd}

* reference, 100 ps edges through 200 ohm
Vref   src    0      pulse(0 {vdd} 100p 100p 100p 1.9n 4n)
Rsrc   src    refin  {200*kres}
Xrx    refin  ckref  ckr vdd 0 refrx
Cckr   ckr    0      {1e-15*kcap}

* code lines, static levels from the logic
Vd0    ds0    0      {vdd*(floor(code/1)%2)}
Vd1    ds1    0      {vdd*(floor(code/2)%2)}
Vd2    ds2    0      {vdd*(floor(code/4)%2)}
Vd3    ds3    0      {vdd*(floor(code/8)%2)}
Vd4    ds4    0      {vdd*(floor(code/16)%2)}
Vd5    ds5    0      {vdd*(floor(code/32)%2)}
Vd6    ds6    0      {vdd*(floor(code/64)%2)}
Vd7    ds7    0      {vdd*(floor(code/128)%2)}
Vd8    ds8    0      {vdd*(floor(code/256)%2)}
Vd9    ds9    0      {vdd*(floor(code/512)%2)}
Rd0    ds0    d0     {200*kres}
Rd1    ds1    d1     {200*kres}
Rd2    ds2    d2     {200*kres}
Rd3    ds3    d3     {200*kres}
Rd4    ds4    d4     {200*kres}
Rd5    ds5    d5     {200*kres}
Rd6    ds6    d6     {200*kres}
Rd7    ds7    d7     {200*kres}
Rd8    ds8    d8     {200*kres}
Rd9    ds9    d9     {200*kres}

* device under test
Xdtc   ckref  d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ckdtc vdtc 0 dtc

* detector as the ckdtc load, divider input held high
Vdiv   dvsrc  0      {vdd}
Vdivb  dbsrc  0      0
Rdiv   dvsrc  div    {200*kres}
Rdivb  dbsrc  divb   {200*kres}
Xpd    ckdtc  div    divb ckr bb vdd 0 bbpd
Cbb    bb     0      {1e-15*kcap}

* wire loads
Cwin   refin  0      {cwire}
Cwref  ckref  0      {cwire}
Cwckr  ckr    0      {cwire}
Cwout  ckdtc  0      {cwire}
Cwdiv  div    0      {cwire}
Cwdivb divb   0      {cwire}
Cwbb   bb     0      {cwire}
Cwd0   d0     0      {cwire}
Cwd1   d1     0      {cwire}
Cwd2   d2     0      {cwire}
Cwd3   d3     0      {cwire}
Cwd4   d4     0      {cwire}
Cwd5   d5     0      {cwire}
Cwd6   d6     0      {cwire}
Cwd7   d7     0      {cwire}
Cwd8   d8     0      {cwire}
Cwd9   d9     0      {cwire}

.control
let half = vsup/2
let edge = 0.9*vsup
echo "code,delay_ps" > dtc_table.csv

* codes 0 to 1023, both sides of the carries of bits 5 to 9 (12 codes)
* Each code is static from the start and read at the second reference edge, so
* the ramp starts from what the reset left of the cycle before, as in the loop.
* Each run stops once ckdtc has risen at that edge. A code with no edge within
* the reference's 2 ns high phase fails its measure, which voids the run, and
* leaves an empty delay.
foreach c 0 31 32 63 64 127 128 255 256 511 512 1023
  alterparam code = $c
  reset
  stop when time > 4.1n when v(ckdtc) > $&edge
  tran 1p 6.1n
  delete all
  meas tran tin when v(refin)=half rise=2
  meas tran tout when v(ckdtc)=half rise=2
  let delay = 1e12*(tout-tin)
  echo "$c,$&delay" >> dtc_table.csv
  if $c = 0
    echo "dmin_ps = $&delay"
  end
  destroy all
end

* supply power at full code over the second cycle
alterparam code = 1023
reset
tran 2p 8.2n
meas tran qdtc integ i(vdtc) from=4.1n to=8.1n
let pwr = -1e3*vsup*qdtc/4n

echo "power_mw = $&pwr"
.endc

.end
