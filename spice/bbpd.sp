* -----------------------------------------------------------------------------
* bbpd.sp  StrongARM detector, SR latch and retiming flop
* -----------------------------------------------------------------------------

.subckt bbpd ckdtc div divb ckr bb vdd vss

* sense amplifier
Ntail tail  ckdtc vss  vss nmos_lvt l=20n nfin=4  $ fast integration once ckdtc rises
Nindv xdiv  div   tail vss nmos_lvt l=20n nfin=4  $ input pair sized for noise over offset
Ninbr xbar  divb  tail vss nmos_lvt l=20n nfin=4  $ mirror of the div device
Nnxs  setn  rstn  xdiv vss nmos_lvt l=20n nfin=2  $ regeneration, half the input pair
Nnxr  rstn  setn  xbar vss nmos_lvt l=20n nfin=2  $ mirror of nnxs
Npxs  setn  rstn  vdd  vdd pmos_lvt l=20n nfin=2  $ regeneration and hold high
Npxr  rstn  setn  vdd  vdd pmos_lvt l=20n nfin=2  $ mirror of npxs
Nprs  setn  ckdtc vdd  vdd pmos_lvt l=20n nfin=1  $ precharge within 2 ns needs little
Nprr  rstn  ckdtc vdd  vdd pmos_lvt l=20n nfin=1  $ mirror of nprs
Npxd  xdiv  ckdtc vdd  vdd pmos_lvt l=20n nfin=1  $ clears the memory of the last decision
Npxb  xbar  ckdtc vdd  vdd pmos_lvt l=20n nfin=1  $ mirror of npxd

* inner node loads
* The input nodes and the tail carry capacitors for the loop's 3.125 ps time
* step at ff. Without them ngspice stopped with "timestep too small" where an
* input node or the tail fell about 0.3 V within one step. The capacitors make
* those edges only a little slower, but the runs then converge.
Cind  xdiv  vss  {0.3f*kcap}  $ 0.1 fF still let one run stop, 0.3 fF for margin
Cinb  xbar  vss  {0.3f*kcap}  $ mirror of cind
Ctlc  tail  vss  {0.5f*kcap}  $ carried every ckdtc edge of the swept zero runs

* output buffers
* The amplifier outputs drive two equal inverters, not the latch, because the
* gate load of a latch depends on its stored state and the resulting offset
* makes the decision depend on the previous one.
Npbs  set   setn  vdd  vdd pmos_lvt l=20n nfin=1  $ minimum, equal load on both outputs
Nnbs  set   setn  vss  vss nmos_lvt l=20n nfin=1  $ minimum
Npbr  rst   rstn  vdd  vdd pmos_lvt l=20n nfin=1  $ mirror of npbs
Nnbr  rst   rstn  vss  vss nmos_lvt l=20n nfin=1  $ mirror of nnbs

* SR latch
Npq1  pq    rst   vdd  vdd pmos_lvt l=20n nfin=1  $ minimum, the latch has 2 ns to settle
Npq2  q     qn    pq   vdd pmos_lvt l=20n nfin=1  $ minimum
Nnq1  q     rst   vss  vss nmos_lvt l=20n nfin=1  $ minimum
Nnq2  q     qn    vss  vss nmos_lvt l=20n nfin=1  $ minimum
Npn1  pqn   set   vdd  vdd pmos_lvt l=20n nfin=1  $ mirror of npq1
Npn2  qn    q     pqn  vdd pmos_lvt l=20n nfin=1  $ mirror of npq2
Nnn1  qn    set   vss  vss nmos_lvt l=20n nfin=1  $ mirror of nnq1
Nnn2  qn    q     vss  vss nmos_lvt l=20n nfin=1  $ mirror of nnq2

* local clock
Npck  ckrn  ckr   vdd  vdd pmos_lvt l=20n nfin=1  $ two transmission gates of load
Nnck  ckrn  ckr   vss  vss nmos_lvt l=20n nfin=1  $ minimum

* master, open while ckr is low
Nnm1  mst   ckrn  q    vss nmos_lvt l=20n nfin=1  $ minimum
Npm1  mst   ckr   q    vdd pmos_lvt l=20n nfin=1  $ minimum
Npm2  mstn  mst   vdd  vdd pmos_lvt l=20n nfin=1  $ minimum
Nnm2  mstn  mst   vss  vss nmos_lvt l=20n nfin=1  $ minimum
Npm3  mfp   mstn  vdd  vdd pmos_lvt l=20n nfin=1  $ feedback inverter, minimum
Npm4  mst   ckrn  mfp  vdd pmos_lvt l=20n nfin=1  $ feedback enable
Nnm4  mst   ckr   mfn  vss nmos_lvt l=20n nfin=1  $ feedback enable
Nnm3  mfn   mstn  vss  vss nmos_lvt l=20n nfin=1  $ feedback inverter, minimum

* slave, open while ckr is high
Nns1  slv   ckr   mstn vss nmos_lvt l=20n nfin=1  $ minimum
Nps1  slv   ckrn  mstn vdd pmos_lvt l=20n nfin=1  $ minimum
Nps2  bb    slv   vdd  vdd pmos_lvt l=20n nfin=2  $ drives the logic input and wire
Nns2  bb    slv   vss  vss nmos_lvt l=20n nfin=2  $ matched to the pmos
Nps3  sfp   bb    vdd  vdd pmos_lvt l=20n nfin=1  $ feedback inverter, minimum
Nps4  slv   ckr   sfp  vdd pmos_lvt l=20n nfin=1  $ feedback enable
Nns4  slv   ckrn  sfn  vss nmos_lvt l=20n nfin=1  $ feedback enable
Nns3  sfn   bb    vss  vss nmos_lvt l=20n nfin=1  $ feedback inverter, minimum

* wire loads
Ctail tail  vss {cwire}
Cxdiv xdiv  vss {cwire}
Cxbar xbar  vss {cwire}
Csetn setn  vss {cwire}
Crstn rstn  vss {cwire}
Cset  set   vss {cwire}
Crst  rst   vss {cwire}
Cq    q     vss {cwire}
Cqn   qn    vss {cwire}
Cpq   pq    vss {cwire}
Cpqn  pqn   vss {cwire}
Cckrn ckrn  vss {cwire}
Cmst  mst   vss {cwire}
Cmstn mstn  vss {cwire}
Cmfp  mfp   vss {cwire}
Cmfn  mfn   vss {cwire}
Cslv  slv   vss {cwire}
Csfp  sfp   vss {cwire}
Csfn  sfn   vss {cwire}

.ends bbpd
