* -----------------------------------------------------------------------------
* outbuf.sp  Clock output and divider drive buffers
* -----------------------------------------------------------------------------

.subckt outbuf ring ckout ckd vdd vss

* Output chain to the PHY clock spine
Nna1  oa1   ring  vss  vss  nmos_lvt  l=20n  nfin=4   $ small input load on the ring
Npa1  oa1   ring  vdd  vdd  pmos_lvt  l=20n  nfin=4
Nna2  oa2   oa1   vss  vss  nmos_lvt  l=20n  nfin=12  $ fan-out of three
Npa2  oa2   oa1   vdd  vdd  pmos_lvt  l=20n  nfin=12
Nna3  ckout oa2   vss  vss  nmos_lvt  l=20n  nfin=36  $ 30 fF spine in about 12 ps
Npa3  ckout oa2   vdd  vdd  pmos_lvt  l=20n  nfin=36

* Divider chain
Nnd1  od1   ring  vss  vss  nmos_lvt  l=20n  nfin=2   $ small input load on the ring
Npd1  od1   ring  vdd  vdd  pmos_lvt  l=20n  nfin=2
Nnd2  ckd   od1   vss  vss  nmos_lvt  l=20n  nfin=6   $ sharp edge into the TSPC first cell
Npd2  ckd   od1   vdd  vdd  pmos_lvt  l=20n  nfin=6

* Wire load
Cwa1  oa1   vss  {cwire}
Cwa2  oa2   vss  {cwire}
Cwd1  od1   vss  {cwire}

.ends outbuf
