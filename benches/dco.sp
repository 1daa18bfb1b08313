dco testbench: band and fine sweep of the ring with its output buffer
* -----------------------------------------------------------------------------
* dco.sp  Band and fine sweep of the ring DCO
* -----------------------------------------------------------------------------

.include ../spice/dco.sp
.include ../spice/outbuf.sp

.param band=0 fine=0
.param fullsweep=0
.csparam fullsweep = {fullsweep}
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* Supplies
Vdco  vdco  0  {vdd}
Vbuf  vbuf  0  {vdd}

* Band code
Vcb0  cbs0  0  {vdd*bit(band,0)}
Vcb1  cbs1  0  {vdd*bit(band,1)}
Vcb2  cbs2  0  {vdd*bit(band,2)}
Vcb3  cbs3  0  {vdd*bit(band,3)}
Vcb4  cbs4  0  {vdd*bit(band,4)}
Vcb5  cbs5  0  {vdd*bit(band,5)}
Vcb6  cbs6  0  {vdd*bit(band,6)}
Rcb0  cbs0  cb0  {200*kres}
Rcb1  cbs1  cb1  {200*kres}
Rcb2  cbs2  cb2  {200*kres}
Rcb3  cbs3  cb3  {200*kres}
Rcb4  cbs4  cb4  {200*kres}
Rcb5  cbs5  cb5  {200*kres}
Rcb6  cbs6  cb6  {200*kres}

* Fine code
Vfb0  fbs0  0  {vdd*bit(fine,0)}
Vfb1  fbs1  0  {vdd*bit(fine,1)}
Vfb2  fbs2  0  {vdd*bit(fine,2)}
Vfb3  fbs3  0  {vdd*bit(fine,3)}
Vfb4  fbs4  0  {vdd*bit(fine,4)}
Vfb5  fbs5  0  {vdd*bit(fine,5)}
Vfb6  fbs6  0  {vdd*bit(fine,6)}
Vfb7  fbs7  0  {vdd*bit(fine,7)}
Vfb8  fbs8  0  {vdd*bit(fine,8)}
Vfb9  fbs9  0  {vdd*bit(fine,9)}
Rfb0  fbs0  fb0  {200*kres}
Rfb1  fbs1  fb1  {200*kres}
Rfb2  fbs2  fb2  {200*kres}
Rfb3  fbs3  fb3  {200*kres}
Rfb4  fbs4  fb4  {200*kres}
Rfb5  fbs5  fb5  {200*kres}
Rfb6  fbs6  fb6  {200*kres}
Rfb7  fbs7  fb7  {200*kres}
Rfb8  fbs8  fb8  {200*kres}
Rfb9  fbs9  fb9  {200*kres}

* Device under test
Xdco  cb0 cb1 cb2 cb3 cb4 cb5 cb6 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 ring vdco 0 dco
Xbuf  ring ckout ckd vbuf 0 outbuf

* Loads
* The divider input is a lumped equivalent of the first div23 cell's clock
* gates. With the cell itself the transient stops on "timestep too small" at
* 50 steps a cycle, and each point takes twice as long.
Cspn  ckout  0  {30e-15*kcap}
Cdiv  ckd    0  {1.5e-15*kcap}

* Wire load
Cwr   ring   0  {cwire}
Cwo   ckout  0  {cwire}
Cwd   ckd    0  {cwire}
Cwc0  cb0    0  {cwire}
Cwc1  cb1    0  {cwire}
Cwc2  cb2    0  {cwire}
Cwc3  cb3    0  {cwire}
Cwc4  cb4    0  {cwire}
Cwc5  cb5    0  {cwire}
Cwc6  cb6    0  {cwire}
Cwf0  fb0    0  {cwire}
Cwf1  fb1    0  {cwire}
Cwf2  fb2    0  {cwire}
Cwf3  fb3    0  {cwire}
Cwf4  fb4    0  {cwire}
Cwf5  fb5    0  {cwire}
Cwf6  fb6    0  {cwire}
Cwf7  fb7    0  {cwire}
Cwf8  fb8    0  {cwire}
Cwf9  fb9    0  {cwire}

* Initial state
* The transients start from these values (uic) because the operating point of
* a ring is its metastable mid-rail point and often fails to converge here. The
* band-bank bottom plates start at vdd, where leakage holds an open one at DC.
.ic v(ring)=0 v(xdco.n2)={vdd} v(xdco.n3)=0
.ic v(xdco.p0)={vdd} v(xdco.p1)={vdd} v(xdco.p2)={vdd} v(xdco.p3)={vdd}
.ic v(xdco.p4a)={vdd} v(xdco.p4b)={vdd} v(xdco.p4c)={vdd}
.ic v(xdco.p5a)={vdd} v(xdco.p5b)={vdd} v(xdco.p5c)={vdd}
.ic v(xdco.p6a)={vdd} v(xdco.p6b)={vdd} v(xdco.p6c)={vdd}
.options method=trap

.control

* -----------------------------------------------------------------------------
* Measurement settings
* -----------------------------------------------------------------------------
setplot const
let settle   = 1e-9
let periods  = 12
let perstep  = 50
let rlast    = periods + 1
let festim   = 1.3e9
let tfirst   = 2e-12
let fails    = 0
let flow     = 4.8
let fhigh    = 6.4
let fband0   = vector(128)*0
let fband1   = vector(128)*0
compose fcodes values 0 256 512 768 1023
let fsweep   = vector(5)*0
let pdco     = 0
let pbuf     = 0
echo "band,fine,f_ghz" > dco_table.csv

* -----------------------------------------------------------------------------
* Band sweep at fine codes 0 and 1023
* -----------------------------------------------------------------------------
* The first pass takes every eighth band and the top one. The second takes the
* bands between two first-pass bands whose joint span reaches 4.8 to 6.4 GHz.
* The frequency rises with the band code, so no other band can reach that
* range. fullsweep = 1 takes every band in the first pass (make dco-sweep).
let measured = vector(128)*0
let plan     = vector(128)*0
let pass = 0
while pass < 2
  let nplan = 0
  let band = 0
  while band < 128
    let take = 0
    let below = 8*floor(band/8)
    let above = below + 8
    if above > 127
      let above = 127
    end
    if pass = 0
      if fullsweep = 1 or band = below or band = 127
        let take = 1
      end
    else
      if measured[band] = 0
        if fband0[below] <= fhigh and fband1[above] >= flow
          let take = 1
        end
      end
    end
    if take = 1
      let plan[$&nplan] = $&band
      let nplan = nplan + 1
    end
    let band = band + 1
  end

  let index = 0
  while index < nplan
    let band = plan[index]
    let below = 8*floor(band/8)
    if pass = 1
      let festim = fband0[below]*1e9
    end
    let end = 0
    while end < 2
      let fine = 1023*end
      alterparam band = $&band
      alterparam fine = $&fine
      reset
      let tstep = 1/(perstep*festim*1.1)
      if band = 0 and end = 0
        let tstep = tfirst
      end
      let tstop = settle + (periods + 2)/festim
      tran $&tstep $&tstop uic
      let vhalf = mean(v(vdco))/2
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(ckout)=$&vhalf rise=1 td=$&settle
      meas tran t2 when v(ckout)=$&vhalf rise=$&rlast td=$&settle
      if t1 > 0 and t2 > t1
        let freq = periods/(t2 - t1)/1e9
      else
        let freq = -1
      end
      set fvalue = "$&freq"
      setplot const
      if $fvalue > 0
        if end = 0
          let fband0[$&band] = $fvalue
          let festim = $fvalue*1e9
        else
          let fband1[$&band] = $fvalue
        end
      else
        echo "error: no frequency at band $&band fine $&fine"
        let fails = fails + 1
      end
      echo "$&band,$&fine,$fvalue" >> dco_table.csv
      destroy all
      let end = end + 1
    end
    let measured[$&band] = 1
    let index = index + 1
  end
  let pass = pass + 1
end

* -----------------------------------------------------------------------------
* Overlap of adjacent bands over 4.8 to 6.4 GHz
* -----------------------------------------------------------------------------
let overlap = 1000
let band = 0
while band < 127
  let next = band + 1
  let both   = measured[band] eq 1 and measured[next] eq 1
  let lowin  = measured[band] eq 1 and fband1[band] >= flow and fband0[band] <= fhigh
  let highin = measured[next] eq 1 and fband1[next] >= flow and fband0[next] <= fhigh
  if (lowin or highin) and both eq 0
    echo "error: band $&band or $&next reaches 4.8 to 6.4 GHz but was not run"
    let fails = fails + 1
  end
  if (lowin or highin) and both
    let share = 100*(fband1[band] - fband0[next])/(fband1[band] - fband0[band])
    if share < overlap
      let overlap = share
    end
  end
  let band = band + 1
end

* -----------------------------------------------------------------------------
* Band holding 6.4 GHz nearest its centre
* -----------------------------------------------------------------------------
let top = -1
let best = 1
let band = 0
while band < 128
  if measured[band] = 1 and fband0[band] <= fhigh and fband1[band] >= fhigh
    let place = abs((fhigh - fband0[band])/(fband1[band] - fband0[band]) - 0.5)
    if place < best
      let best = place
      let top = band
    end
  end
  let band = band + 1
end

* -----------------------------------------------------------------------------
* Fine sweep and power in that band
* -----------------------------------------------------------------------------
if top >= 0
  let festim = fhigh*1e9
  let index = 0
  while index < 5
    let fine = fcodes[index]
    alterparam band = $&top
    alterparam fine = $&fine
    reset
    let tstep = 1/(perstep*festim*1.1)
    let tstop = settle + (periods + 2)/festim
    tran $&tstep $&tstop uic
    let vhalf = mean(v(vdco))/2
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(ckout)=$&vhalf rise=1 td=$&settle
    meas tran t2 when v(ckout)=$&vhalf rise=$&rlast td=$&settle
    if t1 > 0 and t2 > t1
      let freq = periods/(t2 - t1)/1e9
      meas tran idco avg i(vdco) from=$&t1 to=$&t2
      meas tran ibuf avg i(vbuf) from=$&t1 to=$&t2
      let wdco = -idco*2*vhalf*1e3
      let wbuf = -ibuf*2*vhalf*1e3
    else
      let freq = -1
      let wdco = -1
      let wbuf = -1
    end
    set fvalue = "$&freq"
    set pdvalue = "$&wdco"
    set pbvalue = "$&wbuf"
    setplot const
    if $fvalue > 0
      let fsweep[index] = $fvalue
      if fine = 512
        let pdco = $pdvalue
        let pbuf = $pbvalue
      end
    else
      echo "error: no frequency at band $&top fine $&fine"
      let fails = fails + 1
    end
    destroy all
    let index = index + 1
  end
else
  echo "error: no band holds 6.4 GHz"
  let fails = fails + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* Nothing is printed after a failed point, so that every row of this bench
* reads as missing rather than as a stale value.
if fails = 0
  let kdco     = 1000*(fsweep[4] - fsweep[0])/1023
  let kdcomid  = 1000*(fsweep[3] - fsweep[1])/512
  let fmin     = fband0[0]
  let fmax     = fband1[127]
  let fine0    = fsweep[0]
  let fine256  = fsweep[1]
  let fine512  = fsweep[2]
  let fine768  = fsweep[3]
  let fine1023 = fsweep[4]
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_pct = $&overlap"
  echo "band_6g4 = $&top"
  echo "fine0_ghz = $&fine0"
  echo "fine256_ghz = $&fine256"
  echo "fine512_ghz = $&fine512"
  echo "fine768_ghz = $&fine768"
  echo "fine1023_ghz = $&fine1023"
  echo "kdco_mhz = $&kdco"
  echo "kdco_mid_mhz = $&kdcomid"
  echo "power_mw = $&pdco"
  echo "outbuf_power_mw = $&pbuf"
else
  echo "error: $&fails points failed, no figures printed"
end

.endc
.end
