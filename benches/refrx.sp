refrx testbench: 250 MHz square through 200 ohm, DTC and clock loads

* -----------------------------------------------------------------------------
* refrx.sp  Reference receiver duty, delay and power
* -----------------------------------------------------------------------------

.include ../spice/refrx.sp
.include ../spice/dtc.sp
.options method=trap
.csparam vsup = {vdd}

* supplies
Vsup   vdd    0     {vdd}
Vrx    vrx    0     {vdd}

* reference source
Vref   src    0     pulse(0 {vdd} 0.5n 100p 100p 1.9n 4n)
Rsrc   src    in    {200*kres}

* receiver
Xrx    in     ckref ckr vrx 0 refrx

* DTC at code 0
Xdtc   ckref  0 0 0 0 0 0 0 0 0 0 ckdtc vdd 0 dtc

* logic clock pin and retimer clock
Cckr   ckr    0     {1e-15*kcap}

* wire loads
Cwin   in     0     {cwire}
Cwref  ckref  0     {cwire}
Cwckr  ckr    0     {cwire}
Cwdtc  ckdtc  0     {cwire}

.control
tran 0.5p 16.5n 0 1p

* duty and delay, third cycle
let half = vsup/2
meas tran tinrise when v(in)=half rise=3
meas tran tckrise when v(ckref)=half rise=3
meas tran tckfall when v(ckref)=half fall=3
meas tran tcknext when v(ckref)=half rise=4
meas tran tckrfall when v(ckr)=half fall=3
let duty = 100*(tckfall-tckrise)/(tcknext-tckrise)
let delay = 1e12*(tckrise-tinrise)
let ckrlag = 1e12*(tckrfall-tckrise)

* supply power over whole cycles
meas tran qrx integ i(vrx) from=8.5n to=16.5n
let pwr = -1e3*vsup*qrx/8n

echo "duty_pct = $&duty"
echo "delay_ps = $&delay"
echo "ckr_lag_ps = $&ckrlag"
echo "power_mw = $&pwr"
.endc

.end
