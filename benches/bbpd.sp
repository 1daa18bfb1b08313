bbpd testbench: zero-decision skew, polarity, 1 mV decision time and power

* -----------------------------------------------------------------------------
* bbpd.sp  Detector zero-decision skew by bisection
* -----------------------------------------------------------------------------

.include ../spice/bbpd.sp
.options method=trap
.csparam vsup = {vdd}

* stimulus
* Two reference cycles a run. The first sets the latch (pre), the second is
* judged. The div and divb levels are parameters so that one netlist also
* gives the DC input of the decision-time run.
.param tedge = 20p
.param tck0  = 0.2n
.param tck1  = 4.2n
.param skew  = 0
.param pre   = -30
.param lo0   = 0
.param hi0   = {vdd}
.param lo1   = 0
.param hi1   = {vdd}
.param tdr0  = {tck0+pre*1p}
.param tdr1  = {tck1+skew*1p}

* supplies
Vsup   vdd    0      {vdd}
Vpd    vpd    0      {vdd}

* ckdtc, a 20 ps edge into the DTC's last stage
Vck    cksrc  0      pwl(0 {vdd} {tck0-tedge} {vdd} {tck0} 0 {tck0+2n-tedge} 0 {tck0+2n} {vdd}
+                        {tck1-tedge} {vdd} {tck1} 0 {tck1+2n-tedge} 0 {tck1+2n} {vdd})
Rck    cksrc  ckin   {200*kres}
Npckd  ckdtc  ckin   vdd vdd pmos_lvt l=20n nfin=1
Nnckd  ckdtc  ckin   0   0   nmos_lvt l=20n nfin=1

* div and divb, complementary edges through 200 ohm
Vdiv   dvsrc  0      pwl(0 {lo0} {tdr0-tedge/2} {lo0} {tdr0+tedge/2} {hi0}
+                        {tdr0+2n-tedge/2} {hi0} {tdr0+2n+tedge/2} {lo1}
+                        {tdr1-tedge/2} {lo1} {tdr1+tedge/2} {hi1}
+                        {tdr1+2n-tedge/2} {hi1} {tdr1+2n+tedge/2} {lo1})
Vdivb  dbsrc  0      pwl(0 {vdd-lo0} {tdr0-tedge/2} {vdd-lo0} {tdr0+tedge/2} {vdd-hi0}
+                        {tdr0+2n-tedge/2} {vdd-hi0} {tdr0+2n+tedge/2} {vdd-lo1}
+                        {tdr1-tedge/2} {vdd-lo1} {tdr1+tedge/2} {vdd-hi1}
+                        {tdr1+2n-tedge/2} {vdd-hi1} {tdr1+2n+tedge/2} {vdd-lo1})
Rdiv   dvsrc  div    {200*kres}
Rdivb  dbsrc  divb   {200*kres}

* ckr, rising at 2 ns and 6 ns
Vckr   crsrc  0      pulse({vdd} 0 {2n-tedge} {tedge} {tedge} {2n-tedge} 4n)
Rckr   crsrc  crin   {200*kres}
Npckr  ckr    crin   vdd vdd pmos_lvt l=20n nfin=2
Nnckr  ckr    crin   0   0   nmos_lvt l=20n nfin=2

* detector
Xpd    ckdtc  div    divb ckr bb vpd 0 bbpd

* logic input
Cbb    bb     0      {1e-15*kcap}

* wire loads
Cwckin ckin   0      {cwire}
Cwck   ckdtc  0      {cwire}
Cwdiv  div    0      {cwire}
Cwdivb divb   0      {cwire}
Cwcrin crin   0      {cwire}
Cwckr  ckr    0      {cwire}
Cwbb   bb     0      {cwire}

.control
set num_threads=1
set maxstep = 1p
let half   = vsup/2
let low    = 0.2*vsup
let high   = 0.8*vsup
let vcm    = vsup/2
let fails  = 0

* run plan
* 0 and 1 bracket, 2 to 13 bisect, 14 and 15 polarity, 16 and 17 1 mV DC
* input, 18 power over two cycles with bb toggling. The step is held at 1 ps
* because the zero-decision skew moves with it (0.006 ps against 0.5 ps at tt).
let nbisect = 12
let first   = 2
let polrun  = first + nbisect
let dcrun   = polrun + 2
let pwrrun  = dcrun + 2
let lo      = -20
let hi      = 20
let skewlo  = 0
let skewhi  = 0
let ckedge  = 0
let divedge = 0
let polok   = 1
let resolve = 0
let power   = 0
let run     = 0

while run le pwrrun

* =============================================================================
* Stimulus of this run
* =============================================================================

  let pre   = -30
  let level = 0
  let tstop = 6.4e-9
  if run eq 0
    let skew = lo
  end
  if run eq 1
    let skew = hi
  end
  if run ge first
    let skew = (lo+hi)/2
  end
  if run eq polrun
    let skew = (lo+hi)/2 + 1
  end
  if run eq polrun + 1
    let skew = (lo+hi)/2 - 1
    let pre  = 30
  end
  if run eq dcrun
    let level = 1
    let lo0   = vcm - 0.05
    let lo1   = vcm + 0.5e-3
  end
  if run eq dcrun + 1
    let level = 1
    let lo0   = vcm + 0.05
    let lo1   = vcm - 0.5e-3
  end
  if run eq pwrrun
    let skew  = -30
    let pre   = 30
    let tstop = 8.2e-9
  end

  alterparam skew = $&skew
  alterparam pre = $&pre
  if level eq 1
    alterparam lo0 = $&lo0
    alterparam hi0 = $&lo0
    alterparam lo1 = $&lo1
    alterparam hi1 = $&lo1
  else
    alterparam lo0 = 0
    alterparam hi0 = $&vsup
    alterparam lo1 = 0
    alterparam hi1 = $&vsup
  end
  reset
  tran 0.2p $&tstop 0 $maxstep

* =============================================================================
* Measurements
* =============================================================================

  let bbfirst = -1
  let bbout   = -1
  meas tran bbfirst find v(bb) at=2.35n
  meas tran bbout find v(bb) at=6.35n
  set bbfirstv = "$&bbfirst"
  set bboutv   = "$&bbout"
  set skewv    = 0
  set valuev   = 0
  set ckedgev  = 0
  set divedgev = 0

  if level eq 0
    let tdiv = -1
    let tck  = -1
    meas tran tdiv when v(div)=half rise=2
    meas tran tck when v(ckdtc)=half rise=2
    let skewps = 1e12*(tdiv-tck)
    if tdiv lt 0
      let skewps = 1e6
    end
    if tck lt 0
      let skewps = 1e6
    end
    set skewv = "$&skewps"
  end

  if run eq 0
    let ckedge  = -1
    let divedge = -1
    meas tran ckedge trig v(ckdtc) val=$&low td=4n rise=1 targ v(ckdtc) val=$&high td=4n rise=1
    meas tran divedge trig v(div) val=$&low td=4n rise=1 targ v(div) val=$&high td=4n rise=1
    set ckedgev  = "$&ckedge"
    set divedgev = "$&divedge"
  end

  if run eq dcrun
    let tdec = -1
    meas tran tdec trig v(ckdtc) val=$&half td=4n rise=1 targ v(xpd.q) val=$&half td=4n rise=1
    set valuev = "$&tdec"
  end
  if run eq dcrun + 1
    let tdec = -1
    meas tran tdec trig v(ckdtc) val=$&half td=4n rise=1 targ v(xpd.qn) val=$&half td=4n rise=1
    set valuev = "$&tdec"
  end
  if run eq pwrrun
    let charge = 0
    meas tran charge integ i(vpd) from=0.15n to=8.15n
    set valuev = "$&charge"
  end

* =============================================================================
* Bookkeeping
* =============================================================================

  setplot const
  destroy all
  let bbfirst = $bbfirstv
  let bbout   = $bboutv
  let skewps  = $skewv
  let value   = $valuev
  let one     = bbout gt half
  if run eq 0
    let ckedge  = 1e12*$ckedgev
    let divedge = 1e12*$divedgev
  end
  echo "bbpd: run $&run skew $&skew pre $&pre measured $&skewps bb $&bbfirst $&bbout"

  if skewps gt 1e5
    echo "bbpd: run $&run lost the div or ckdtc edge"
    let fails = fails + 1
  end

  if run eq 0
    let skewlo = skewps
    if not one
      echo "bbpd: bb is 0 at the early end of the bracket"
      let fails = fails + 1
    end
  end
  if run eq 1
    let skewhi = skewps
    if one
      echo "bbpd: bb is 1 at the late end of the bracket"
      let fails = fails + 1
    end
  end
  if run ge first
    if run lt polrun
      if one
        let lo     = skew
        let skewlo = skewps
      else
        let hi     = skew
        let skewhi = skewps
      end
    end
  end

  if run eq polrun
    if bbfirst lt half
      let polok = 0
    end
    if one
      let polok = 0
    end
  end
  if run eq polrun + 1
    if bbfirst gt half
      let polok = 0
    end
    if not one
      let polok = 0
    end
  end

  if run ge dcrun
    if run lt pwrrun
      if value gt 0
        if 1e12*value gt resolve
          let resolve = 1e12*value
        end
      else
        echo "bbpd: no decision on the 1 mV input in run $&run"
        let fails = fails + 1
      end
    end
  end
  if run eq dcrun
    if not one
      echo "bbpd: wrong decision on +1 mV"
      let fails = fails + 1
    end
  end
  if run eq dcrun + 1
    if one
      echo "bbpd: wrong decision on -1 mV"
      let fails = fails + 1
    end
  end
  if run eq pwrrun
    let power = -1e3*vsup*value/8e-9
  end

  let run = run + 1
end

* =============================================================================
* Results
* =============================================================================

* A failed bracket or decision ends the run with an error instead of a
* figure, because any skew printed then would be meaningless.
let zeroskew = (skewlo+skewhi)/2
echo "bbpd: skew bracket $&skewlo to $&skewhi ps"
if ckedge le 0
  let fails = fails + 1
end
if divedge le 0
  let fails = fails + 1
end
if fails gt 0
  echo "bbpd: $&fails failed checks"
  quit 1
end
echo "zero_skew_ps = $&zeroskew"
echo "polarity_ok = $&polok"
echo "resolve_ps = $&resolve"
echo "power_mw = $&power"
echo "ckdtc_edge_ps = $&ckedge"
echo "div_edge_ps = $&divedge"
.endc

.end
