* Behavioural fractional-N loop with the control logic in d_cosim
* -----------------------------------------------------------------------------
* loop_model.sp  Behavioural closed loop with co-simulated logic
* -----------------------------------------------------------------------------

* Run from its run folder, which holds loop_params.inc, pll_preset.mem, the
* compiled Verilog-A (.osdi, loaded by .spiceinit) and the d_cosim libraries.
.include loop_params.inc
.options method=trap

* -----------------------------------------------------------------------------
* Supply and reset
* -----------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Vrst rst 0 pwl(0 {vdd} {trst} {vdd} {trst + 20p} 0)

* -----------------------------------------------------------------------------
* Reference and DTC
* -----------------------------------------------------------------------------
Nref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ckref ckr ckdtc vdd 0 refdtc
.model refdtc ref_dtc_va fref={fref} tref0={tref0} trise={tref_rise} t0={dtc_t0} lsb={dtc_lsb}

* -----------------------------------------------------------------------------
* Ring DCO
* -----------------------------------------------------------------------------
Ndco cb0 cb1 cb2 cb3 cb4 cb5 cb6 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 ring vdd 0 ringdco
.model ringdco dco_va f0={dco_f0} kdco={dco_kdco} kband={dco_kband} cbref={dco_cbref}
+ fbref={dco_fbref} trise={dco_rise} phase0={dco_phase0}

* -----------------------------------------------------------------------------
* Divider
* -----------------------------------------------------------------------------
Aring [ring] [ckd] adc_clock
Adiv  [p3 p2 p1 p0 ckd] [div_q divb_q] divmod
Adivo [div_q divb_q] [div divb] dac_clock

* -----------------------------------------------------------------------------
* Detector
* -----------------------------------------------------------------------------
* The sense amplifier samples the divider's own event, which is exact in time.
* A second adc_bridge on div would fire at the first time point past the middle
* of the dac_bridge ramp, and so add up to a time step of error.
Aclock [ckdtc ckr] [ckdtc_s ckr_s] adc_clock
Asense div_q ckdtc_s null null sense null sense_latch
Aretm  sense ckr_s null null bb null retimer

* -----------------------------------------------------------------------------
* Control logic
* -----------------------------------------------------------------------------
Arst  [rst] [rst_s] adc_clock
Actrl [div_q bb rst_s ckr_s]
+ [d9_q d8_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q p3 p2 p1 p0
+  fb9_q fb8_q fb7_q fb6_q fb5_q fb4_q fb3_q fb2_q fb1_q fb0_q
+  cb6_q cb5_q cb4_q cb3_q cb2_q cb1_q cb0_q] ctrl
Acode [d9_q d8_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q
+      fb9_q fb8_q fb7_q fb6_q fb5_q fb4_q fb3_q fb2_q fb1_q fb0_q
+      cb6_q cb5_q cb4_q cb3_q cb2_q cb1_q cb0_q]
+ [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 fb9 fb8 fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0
+  cb6 cb5 cb4 cb3 cb2 cb1 cb0] dac_code

* -----------------------------------------------------------------------------
* Digital models
* -----------------------------------------------------------------------------
* XSPICE defaults every delay to 1 ns, so each one is set here.
.model adc_clock   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model dac_clock   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={div_rise} t_fall={div_rise}
.model dac_code    dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=20p t_fall=20p
.model sense_latch d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0
+ rise_delay={sense_delay} fall_delay={sense_delay}
.model retimer     d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0
+ rise_delay=30p fall_delay=30p

* The divider runs in Icarus. A second Verilator library would clash with the
* logic's symbols, because d_cosim loads with RTLD_GLOBAL. Each d_cosim needs its
* own irreversible number, or ngspice crashes.
.model divmod d_cosim simulation="ivlng" sim_args=["divider_model"] delay={div_delay}
+ irreversible=1
.model ctrl   d_cosim simulation="./pll_ctrl_cosim.so" delay={ctrl_delay} irreversible=2

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.csparam tmax={tmax} tstop={tstop}
.control
save v(ckref) v(ckdtc) v(div) v(ring)
tran $&tmax $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(ckref) v(ckdtc) v(div) v(ring)
let end_ns = time[length(time) - 1] * 1e9
echo "loop_model.end_ns = $&end_ns"
.endc

.end
