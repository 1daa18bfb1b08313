divider testbench: modulus, speed, power and program-word timing

* -----------------------------------------------------------------------------
* divider.sp  Divider modulus, top speed, power and retiming
* -----------------------------------------------------------------------------

.include ../spice/div23.sp
.include ../spice/divsync.sp
.include ../spice/divider.sp
.options method=trap
.csparam vsup = {vdd}

* case parameters, changed by the control block
.param fck   = 6.4e9
.param pfrom = 9
.param pto   = 9
.param tflip = 1

* supplies, divider on its own source for power
Vsup   vdd    0     {vdd}
Vdut   vdut   0     {vdd}

* DCO stand-in: 15 ps edges through 200 ohm into an outbuf-like inverter pair
Vclk   src    0     pulse(0 {vdd} 0 15e-12 15e-12 {0.5/fck-15e-12} {1/fck})
Rclk   src    ckin  {200*kres}
Nprv1  ckmid  ckin  vdd   vdd pmos_lvt l=20n nfin=2
Nnrv1  ckmid  ckin  0     0   nmos_lvt l=20n nfin=2
Nprv2  ckd    ckmid vdd   vdd pmos_lvt l=20n nfin=4
Nnrv2  ckd    ckmid 0     0   nmos_lvt l=20n nfin=4

* program word from the logic, pfrom until tflip, then pto and back every 4 ns
Vp0    s0     0     pulse({vdd*(pfrom%2)}       {vdd*(pto%2)}       {tflip} 20e-12 20e-12 {4e-9-20e-12} 8e-9)
Vp1    s1     0     pulse({vdd*(floor(pfrom/2)%2)} {vdd*(floor(pto/2)%2)} {tflip} 20e-12 20e-12 {4e-9-20e-12} 8e-9)
Vp2    s2     0     pulse({vdd*(floor(pfrom/4)%2)} {vdd*(floor(pto/4)%2)} {tflip} 20e-12 20e-12 {4e-9-20e-12} 8e-9)
Vp3    s3     0     pulse({vdd*(floor(pfrom/8)%2)} {vdd*(floor(pto/8)%2)} {tflip} 20e-12 20e-12 {4e-9-20e-12} 8e-9)
Rp0    s0     p0    {200*kres}
Rp1    s1     p1    {200*kres}
Rp2    s2     p2    {200*kres}
Rp3    s3     p3    {200*kres}

* divider under test
Xdiv   ckd    p0 p1 p2 p3 div divb vdut 0 divider

* detector inputs, one sense-amplifier gate each
Cdiv   div    0     {0.5e-15*kcap}
Cdivb  divb   0     {0.5e-15*kcap}

* wire loads
Cwin   ckin   0     {cwire}
Cwmid  ckmid  0     {cwire}
Cwckd  ckd    0     {cwire}
Cwp0   p0     0     {cwire}
Cwp1   p1     0     {cwire}
Cwp2   p2     0     {cwire}
Cwp3   p3     0     {cwire}
Cwdiv  div    0     {cwire}
Cwdivb divb   0     {cwire}

.control
set wr_singlescale
set wr_vecnames
let half = vsup/2

* case lists
* They are made before the first analysis, so that they stay in the const plot
* that every later plot can read.
let words = vector(4)
let words[0] = 0
let words[1] = 9
let words[2] = 10
let words[3] = 15

* The sweep runs past the top band of the DCO at every corner (19.2 GHz at
* ff and -40 C), because a band search that visits a band above the divider's
* limit reads it low.
compose freqs values 6.4e9 8e9 10e9 12e9 14e9 17e9 20e9 23e9 26e9 30e9
let nfreqs = length(freqs)

* fixed words at 6.4 GHz
* The dynamic nodes of the chain have no DC solution, so every run starts
* from zero with uic and the first division cycles are discarded.
let k = 0
while k < 4
  let word = words[k]
  alterparam pfrom = $&word
  alterparam pto = $&word
  alterparam fck = 6.4e9
  reset
  let tstop = 5e-9 + 3.3*(16 + word)/6.4e9
  tran 3e-12 $&tstop 0 3e-12 uic
  wrdata divider_word_$&k v(ckd) v(div) v(divb) v(p0) v(p1) v(p2) v(p3)
  if word eq 9
    meas tran ipwr avg i(vdut) from=4e-9 to=$&tstop
    let pwr = -1e3*vsup*ipwr
    echo "divider.power_mw = $&pwr"
  end
  let k = k + 1
end

* top speed, word 15 so that every cell swallows
alterparam pfrom = 15
alterparam pto = 15
echo "index,freq_hz" > divider_sweep.csv
let k = 0
while k < nfreqs
  let freq = freqs[k]
  set fset = "$&freq"
  alterparam fck = $&freq
  reset
  let tstop = 3e-9 + 3.3*31/freqs[k]
  let tstep = 1/(50*freqs[k])
  tran $&tstep $&tstop 0 $&tstep uic
  wrdata divider_sweep_$&k v(ckd) v(div) v(divb) v(p0) v(p1) v(p2) v(p3)
  echo "$&k,$fset" >> divider_sweep.csv
  let k = k + 1
end

* word toggling 9 and 10 at 6.375 GHz, mean ratio 25.5
* A first run finds the div phase, then the word changes 1.7 ns after a div
* rising edge, which puts the reference 0.3 ns before that edge and the word
* change 2 ns after the reference, as in the closed loop.
alterparam fck = 6.375e9
alterparam pfrom = 9
alterparam pto = 9
reset
tran 3e-12 9e-9 0 3e-12 uic
meas tran talign when v(div)=half rise=1 td=4e-9
let tswitch = talign + 1.7e-9
alterparam pto = 10
alterparam tflip = $&tswitch
reset
let tstop = tswitch + 36e-9
tran 3e-12 $&tstop 0 3e-12 uic
wrdata divider_toggle v(ckd) v(div) v(divb) v(p0) v(p1) v(p2) v(p3)
.endc

.end
