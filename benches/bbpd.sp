bbpd testbench: zero-decision skew with divider and complementary drive, polarity, decision time, power, decision with div low

* -----------------------------------------------------------------------------
* bbpd.sp  Detector zero-decision skew by bisection
* -----------------------------------------------------------------------------

.include ../spice/bbpd.sp
.include ../spice/div23.sp
.include ../spice/divsync.sp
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

* divider drive
* The divider's last cell runs on its own, clocked every 4/3 ns, so it divides
* by 3 and its edges come every 4 ns, the first whole one near 4.2 ns. tdd1 is
* that edge of the pair, found by the first run. The latch is set beforehand by
* a decision at a static input (div high for pre < 0, divb high for pre > 0),
* and the retimer reads it just before tdd1 and again 1.8 ns after it.
.param tc3    = 0.15n
.param tdd1   = 4.2n
.param skewd  = 0
.param tckd0  = 0.9n
.param tckd1  = {tdd1-skewd*1p}
.param crlag  = 1.8n
.param tcrd0  = {tdd1-0.3n}
.param tcrd1  = {tdd1+crlag}

* supplies
Vsup   vdd    0      {vdd}
Vpd    vpd    0      {vdd}
Vpdd   vpdd   0      {vdd}

* =============================================================================
* Exactly complementary drive
* =============================================================================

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

* =============================================================================
* Drive from the divider's last cell
* =============================================================================

* ck3 as the third cell's output stage gives it, a 1 fin and a 2 fin inverter
Vc3    c3src  0      pulse(0 {vdd} {tc3} 15p 15p 0.62n {4n/3})
Rc3    c3src  c3in   {200*kres}
Npc3a  c3ab   c3in   vdd vdd pmos_lvt l=20n nfin=1
Nnc3a  c3ab   c3in   0   0   nmos_lvt l=20n nfin=1
Npc3b  ck3    c3ab   vdd vdd pmos_lvt l=20n nfin=2
Nnc3b  ck3    c3ab   0   0   nmos_lvt l=20n nfin=2

* last cell, always enabled and set to swallow as at modulus 25 and 26
Xlast  ck3    dck4   vdd ddiv vdd vdd 0 div23

* program word retiming and divb, the second load on div
Vsp0   sp0s   0      {vdd}
Vsp3   sp3s   0      {vdd}
Rsp0   sp0s   sp0    {1k*kres}
Rsp1   0      sp1    {1k*kres}
Rsp2   0      sp2    {1k*kres}
Rsp3   sp3s   sp3    {1k*kres}
Xsync  ddiv   sp0 sp1 sp2 sp3 sq0 sq1 sq2 sq3 ddivb vdd 0 divsync

* ckdtc and ckr of the second detector, placed on the divider's edges
Vckd   dcksrc 0      pwl(0 {vdd} {tckd0-tedge} {vdd} {tckd0} 0 {tckd0+0.4n-tedge} 0 {tckd0+0.4n} {vdd}
+                        {tckd1-tedge} {vdd} {tckd1} 0)
Rckd   dcksrc dckin  {200*kres}
Npckdd dck    dckin  vdd vdd pmos_lvt l=20n nfin=1
Nnckdd dck    dckin  0   0   nmos_lvt l=20n nfin=1
Vckrd  dcrsrc 0      pwl(0 {vdd} {tcrd0-tedge} {vdd} {tcrd0} 0 {tcrd0+0.8n-tedge} 0 {tcrd0+0.8n} {vdd}
+                        {tcrd1-tedge} {vdd} {tcrd1} 0)
Rckrd  dcrsrc dcrin  {200*kres}
Npckrd dckr   dcrin  vdd vdd pmos_lvt l=20n nfin=2
Nnckrd dckr   dcrin  0   0   nmos_lvt l=20n nfin=2

* detector
Xpdd   dck    ddiv   ddivb dckr dbb vpdd 0 bbpd

* logic inputs
Cdbb   dbb    0      {1e-15*kcap}
Cddiv  ddiv   0      {0.5e-15*kcap}

* wire loads
Cwc3in c3in   0      {cwire}
Cwc3ab c3ab   0      {cwire}
Cwck3  ck3    0      {cwire}
Cwddv  ddiv   0      {cwire}
Cwddvb ddivb  0      {cwire}
Cwdck4 dck4   0      {cwire}
Cwsp0  sp0    0      {cwire}
Cwsp1  sp1    0      {cwire}
Cwsp2  sp2    0      {cwire}
Cwsp3  sp3    0      {cwire}
Cwsq0  sq0    0      {cwire}
Cwsq1  sq1    0      {cwire}
Cwsq2  sq2    0      {cwire}
Cwsq3  sq3    0      {cwire}
Cwdckn dckin  0      {cwire}
Cwdck  dck    0      {cwire}
Cwdcrn dcrin  0      {cwire}
Cwdckr dckr   0      {cwire}
Cwdbb  dbb    0      {cwire}

.control
set num_threads=1
set maxstep = 1p
let half   = vsup/2
let low    = 0.2*vsup
let high   = 0.8*vsup
let vcm    = vsup/2
let fails  = 0

* run plan
* 0 finds the divider's edge and is the early end of both brackets, 1 the late
* end, 2 to 13 bisect, 14 and 15 polarity, 16 and 17 1 mV DC input, 18 the
* divider detector clocked with div low, 19 power over two cycles with bb
* toggling. Both detectors are bisected in the same runs. Run 0 places the
* divider's ckdtc on a guessed edge, up to 29 ps off at ss with doubled wire
* loads, so its early end is programmed 40 ps before lod. The bisection starts
* from lod and always leaves that end. The step is held at
* 1 ps because the zero-decision skew moves with it (0.006 ps against 0.5 ps
* at tt). The dynamic nodes of the divider cell have no DC solution, so every
* run starts from zero with uic.
let nbisect = 12
let calrun  = 0
let first   = 2
let polrun  = first + nbisect
let dcrun   = polrun + 2
let lowrun  = dcrun + 2
let pwrrun  = lowrun + 1
let lo      = -20
let hi      = 20
let himax   = 40
let widened = 0
let lod     = -10
let hid     = 40
let skewlo  = 0
let skewhi  = 0
let skewlod = 0
let skewhid = 0
let ckedge  = 0
let divedge = 0
let polok   = 1
let resolve = 0
let power   = 0
let tdd1    = 4.2e-9
let divlead = 0
let lowdec  = 0
let lowmarg = 0
let retimefall = 0
let retimerise = 0
let run     = 0

while run le pwrrun

* =============================================================================
* Stimulus of this run
* =============================================================================

  let pre   = -30
  let level = 0
  let skew  = lo
  let skewd = lod
  let tstop = 6.4e-9
  if run eq first - 2
    let skew  = lo
    let skewd = lod - 40
  end
  if run eq first - 1
    let skew  = hi
    let skewd = hid
  end
  if run ge first
    let skew  = (lo+hi)/2
    let skewd = (lod+hid)/2
  end
  if run eq polrun
    let skew  = (lo+hi)/2 + 1
    let skewd = (lod+hid)/2 + 1
  end
  if run eq polrun + 1
    let skew  = (lo+hi)/2 - 1
    let skewd = (lod+hid)/2 - 1
    let pre   = 30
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
  let crlag = 1.8e-9
  if run eq lowrun
    let skewd = -1500
    let crlag = 3.3e-9
  end
  if run eq pwrrun
    let skew  = -30
    let skewd = -30
    let pre   = 30
    let tstop = 8.2e-9
  end
  if (tdd1 + 2.2e-9) gt tstop
    let tstop = tdd1 + 2.2e-9
  end
  if run eq lowrun
    let tstop = tdd1 + crlag + 0.4e-9
  end
  let tckd0 = tdd1 - 3.3e-9
  if pre gt 0
    let tckd0 = tdd1 - 0.9e-9
  end

  alterparam skew = $&skew
  alterparam skewd = $&skewd
  alterparam pre = $&pre
  alterparam tckd0 = $&tckd0
  alterparam tdd1 = $&tdd1
  alterparam crlag = $&crlag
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
  tran 0.2p $&tstop 0 $maxstep uic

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

  let tbbd0 = tdd1 - 0.1e-9
  let tbbd1 = tdd1 + crlag + 0.35e-9
  let bbfirstd = -1
  let bboutd   = -1
  meas tran bbfirstd find v(dbb) at=$&tbbd0
  meas tran bboutd find v(dbb) at=$&tbbd1
  set bbfirstdv = "$&bbfirstd"
  set bboutdv   = "$&bboutd"

* retimer clock to output at the judged ckr edge
* The polarity runs move bb at the 6 ns edge, falling in the first and rising
* in the second, so the two give the retimer's fall and rise delays.
  set retimev = 0
  if run ge polrun
    if run le polrun + 1
      let tcr = -1
      let tbb = -1
      meas tran tcr when v(ckr)=half rise=1 td=5n
      if run eq polrun
        meas tran tbb when v(bb)=half fall=1 td=5n
      else
        meas tran tbb when v(bb)=half rise=1 td=5n
      end
      let retime = 1e12*(tbb-tcr)
      if tcr lt 0
        let retime = -1
      end
      if tbb lt 0
        let retime = -1
      end
      set retimev = "$&retime"
    end
  end

* decision with div low, from ckdtc to the later of the latch's two outputs
  set lowdecv  = 0
  set lowmargv = 0
  if run eq lowrun
    let tlow  = tdd1 + 1e-9
    let tlck  = -1
    let tlq   = -1
    let tlqn  = -1
    let tlckr = -1
    meas tran tlck when v(dck)=half rise=1 td=$&tlow
    meas tran tlq when v(xpdd.q)=half fall=1 td=$&tlow
    meas tran tlqn when v(xpdd.qn)=half rise=1 td=$&tlow
    meas tran tlckr when v(dckr)=half rise=1 td=$&tlow
    let tlset = tlq
    if tlqn gt tlq
      let tlset = tlqn
    end
    let lowdec  = 1e12*(tlset-tlck)
    let lowmarg = 1e12*(tlckr-tlset)
    if tlck lt 0
      let lowdec = 1e6
    end
    if tlq lt 0
      let lowdec = 1e6
    end
    if tlqn lt 0
      let lowdec = 1e6
    end
    if tlckr lt 0
      let lowdec = 1e6
    end
    set lowdecv  = "$&lowdec"
    set lowmargv = "$&lowmarg"
  end

* the pair's edge is midway between div rising and divb falling, as in the loop
  let tfrom = tdd1 - 0.3e-9
  let tdv  = -1
  let tdvb = -1
  let tckd = -1
  meas tran tdv when v(ddiv)=half rise=1 td=$&tfrom
  meas tran tdvb when v(ddivb)=half fall=1 td=$&tfrom
  meas tran tckd when v(dck)=half rise=1 td=$&tfrom
  let skewdps = 1e12*((tdv+tdvb)/2-tckd)
  if tdv lt 0
    let skewdps = 1e6
  end
  if tdvb lt 0
    let skewdps = 1e6
  end
  if tckd lt 0
    let skewdps = 1e6
  end
  set skewdv = "$&skewdps"

  set tdd1v = 0
  set leadv = 0
  if run eq calrun
    let ta  = -1
    let tab = -1
    meas tran ta when v(ddiv)=half rise=1 td=3n
    meas tran tab when v(ddivb)=half fall=1 td=3n
    let lead = 1e12*(ta-tab)
    let ta   = (ta+tab)/2
    set tdd1v = "$&ta"
    set leadv = "$&lead"
  end

  if level eq 0
    let tdiv = -1
    let tck  = -1
    meas tran tdiv when v(div)=half rise=1 td=3n
    meas tran tck when v(ckdtc)=half rise=1 td=3n
    let skewps = 1e12*(tdiv-tck)
    if tdiv lt 0
      let skewps = 1e6
    end
    if tck lt 0
      let skewps = 1e6
    end
    set skewv = "$&skewps"
  end

  if run eq first - 2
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
  let bbfirst  = $bbfirstv
  let bbout    = $bboutv
  let bbfirstd = $bbfirstdv
  let bboutd   = $bboutdv
  let skewps   = $skewv
  let skewdps  = $skewdv
  let value    = $valuev
  let retime   = $retimev
  let one      = bbout gt half
  let oned     = bboutd gt half
  if run eq first - 2
    let ckedge  = 1e12*$ckedgev
    let divedge = 1e12*$divedgev
  end
  echo "bbpd: run $&run skew $&skew pre $&pre measured $&skewps bb $&bbfirst $&bbout"
  echo "bbpd: run $&run divider skew $&skewd measured $&skewdps bb $&bbfirstd $&bboutd"

  if run eq calrun
    let tdd1    = $tdd1v
    let divlead = $leadv
    echo "bbpd: divider edge at $&tdd1 s, divb leads div by $&divlead ps"
    if tdd1 lt 4e-9
      echo "bbpd: the divider's edge is missing or early"
      let fails = fails + 1
    end
    if tdd1 gt 4.5e-9
      echo "bbpd: the divider's edge is late"
      let fails = fails + 1
    end
  end

  if run ge first - 2
    if run le pwrrun
      if skewps gt 1e5
        if level eq 0
          echo "bbpd: run $&run lost the div or ckdtc edge"
          let fails = fails + 1
        end
      end
    end
    if run lt dcrun
      if skewdps gt 1e5
        echo "bbpd: run $&run lost the divider's or its ckdtc edge"
        let fails = fails + 1
      end
    end
    if run lt polrun
      if bbfirstd lt half
        echo "bbpd: run $&run did not set the divider detector's latch"
        let fails = fails + 1
      end
    end
  end

  if run eq first - 2
    let skewlo  = skewps
    let skewlod = skewdps
    if not one
      echo "bbpd: bb is 0 at the early end of the bracket"
      let fails = fails + 1
    end
    if not oned
      echo "bbpd: bb is 0 at the early end of the divider bracket"
      let fails = fails + 1
    end
  end
* The complementary bracket widens by 10 ps and its late end is run again
* only once that end has failed, so that a bracket which holds leaves the
* divider's bisection runs exactly as they were. The divider figures of the
* first late-end run are kept.
  if run eq first - 1
    if widened eq 0
      let skewhid = skewdps
      if oned
        echo "bbpd: bb is 1 at the late end of the divider bracket"
        let fails = fails + 1
      end
    end
    let skewhi = skewps
    if one
      if hi lt himax
        echo "bbpd: bb is 1 at the late end of the bracket, $&hi ps, which widens by 10 ps"
        let hi      = hi + 10
        let widened = widened + 1
        let run     = run - 1
      else
        echo "bbpd: bb is 1 at the late end of the bracket"
        let fails = fails + 1
      end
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
      if oned
        let lod     = skewd
        let skewlod = skewdps
      else
        let hid     = skewd
        let skewhid = skewdps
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
    if bbfirstd lt half
      let polok = 0
    end
    if oned
      let polok = 0
    end
  end
  if run eq polrun
    let retimefall = retime
    echo "bbpd: retimer clock to bb falling $&retime ps"
  end
  if run eq polrun + 1
    let retimerise = retime
    echo "bbpd: retimer clock to bb rising $&retime ps"
  end
  if run eq polrun + 1
    if bbfirst gt half
      let polok = 0
    end
    if not one
      let polok = 0
    end
    if bbfirstd gt half
      let polok = 0
    end
    if not oned
      let polok = 0
    end
  end

  if run ge dcrun
    if run lt lowrun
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
  if run eq lowrun
    let lowdec  = $lowdecv
    let lowmarg = $lowmargv
    echo "bbpd: run $&run with div low decided after $&lowdec ps, $&lowmarg ps before ckr, bb $&bboutd"
    if bbfirstd lt half
      echo "bbpd: the divider detector's latch was not set before the run with div low"
      let fails = fails + 1
    end
    if lowdec gt 1e5
      echo "bbpd: no decision with div low"
      let fails = fails + 1
    else
      if lowmarg le 0
        echo "bbpd: the decision with div low came after ckr"
        let fails = fails + 1
      end
    end
    if oned
      echo "bbpd: wrong decision with div low"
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
let zerocomp = (skewlo+skewhi)/2
let zeroskew = (skewlod+skewhid)/2
let shift    = zeroskew - zerocomp
echo "bbpd: complementary skew bracket $&skewlo to $&skewhi ps"
echo "bbpd: divider skew bracket $&skewlod to $&skewhid ps"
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
echo "zero_skew_comp_ps = $&zerocomp"
echo "zero_shift_ps = $&shift"
echo "divb_lead_ps = $&divlead"
echo "polarity_ok = $&polok"
echo "resolve_ps = $&resolve"
echo "power_mw = $&power"
echo "ckdtc_edge_ps = $&ckedge"
echo "div_edge_ps = $&divedge"
echo "lowwin_decide_ps = $&lowdec"
echo "lowwin_ckr_margin_ps = $&lowmarg"
let widenps = 10*widened
echo "bracket_widened_ps = $&widenps"
* A polarity run that moved no bb gives no retimer delay, and its figure is
* left out rather than failing the bench, because polarity_ok already reports it.
if run gt polrun + 1
  if retimefall gt 0
    echo "retime_fall_ps = $&retimefall"
  end
  if retimerise gt 0
    echo "retime_rise_ps = $&retimerise"
  end
end
.endc

.end
