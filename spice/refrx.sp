* -----------------------------------------------------------------------------
* refrx.sp  CMOS receiver for the 250 MHz reference
* -----------------------------------------------------------------------------

.subckt refrx in ckref ckr vdd vss

* input stage
Npin  mid   in    vdd vdd pmos_lvt l=20n nfin=2  $ equal fins put the trip point near vdd/2 for duty
Nnin  mid   in    vss vss nmos_lvt l=20n nfin=2  $ small input load on the 200 ohm source

* reference to the DTC
Npref ckref mid   vdd vdd pmos_lvt l=20n nfin=2  $ drives the 12-fin DTC input, 16 ps edges at tt
Nnref ckref mid   vss vss nmos_lvt l=20n nfin=2  $ matched to the pmos for equal edges

* logic and retimer clock
Npck  ckr   ckref vdd vdd pmos_lvt l=20n nfin=2  $ about 1 fF of clock pins
Nnck  ckr   ckref vss vss nmos_lvt l=20n nfin=2  $ matched to the pmos for equal edges

* wire load
Cmid  mid   vss   {cwire}

.ends refrx
