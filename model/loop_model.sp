* Behavioural fractional-N loop with the control logic in d_cosim
* -----------------------------------------------------------------------------
* loop_model.sp  Behavioural closed loop with co-simulated logic
* -----------------------------------------------------------------------------

* Run from its run folder, which holds loop_params.inc, the noise records, the
* register image, the compiled Verilog-A (loaded by .spiceinit) and the logic.
.include loop_params.inc
.options method=trap

* -----------------------------------------------------------------------------
* Supply, reset and noise records
* -----------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Vrst rst 0 pwl(0 {vdd} {trst} {vdd} {trst + 20p} 0)
Afn  %v([fn]) ring_noise
Atn  %v([tn]) time_noise
.model ring_noise filesource file="ring_noise.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=true
.model time_noise filesource file="time_noise.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=true

* -----------------------------------------------------------------------------
* Reference and DTC
* -----------------------------------------------------------------------------
Nref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 tn ckref ckr ckdtc tdtc vdd 0 refdtc
.model refdtc ref_dtc_va fref={fref} tref0={tref0} trise={tref_rise} t0={dtc_t0}
+ w0={dtc_w0} w1={dtc_w1} w2={dtc_w2} w3={dtc_w3} w4={dtc_w4} w5={dtc_w5} w6={dtc_w6}
+ w7={dtc_w7} w8={dtc_w8} w9={dtc_w9} bow2={dtc_bow2} bow3={dtc_bow3}

* -----------------------------------------------------------------------------
* Ring DCO
* -----------------------------------------------------------------------------
Ndco cb0 cb1 cb2 cb3 cb4 cb5 cb6 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fn ring cyc vdd 0
+ ringdco
.model ringdco dco_va p0={ring_p0} pb={ring_pb} pb2={ring_pb2} pb3={ring_pb3} pf={ring_pf}
+ pbf={ring_pbf} q2={ring_q2} q3={ring_q3} trise={ring_rise} phase0={ring_phase0}
+ k0={ring_k0} k1={ring_k1} k2={ring_k2} k3={ring_k3} k4={ring_k4} k5={ring_k5}
+ k6={ring_k6} k7={ring_k7} k8={ring_k8} k9={ring_k9} k10={ring_k10} k11={ring_k11}
+ k12={ring_k12} k13={ring_k13} k14={ring_k14} k15={ring_k15}
+ c0={ring_c0} c1={ring_c1} c2={ring_c2} c3={ring_c3} c4={ring_c4} c5={ring_c5}
+ c6={ring_c6} c7={ring_c7} c8={ring_c8} c9={ring_c9} c10={ring_c10} c11={ring_c11}
+ c12={ring_c12} c13={ring_c13} c14={ring_c14} c15={ring_c15}

* -----------------------------------------------------------------------------
* Divider, a Vaucher chain of four 2/3 cells
* -----------------------------------------------------------------------------
* Cell i: a <= nor(a, b & modin & p), b <= a, modout = b & modin, clocked by
* the a of the cell before. The last cell's modin is high, so div is its b, and
* divb is div through an inverter, as on transistors.
Ackd  [ring] [ckd] adc_ring
Asw0  [b0 m1 q0] s0 gate3
Anr0  [a0 s0] n0 nor2
Afa0  n0 ckd null null a0 null cell_flop
Afb0  a0 ckd null null b0 null cell_flop
Asw1  [b1 m2 q1] s1 gate3
Anr1  [a1 s1] n1 nor2
Afa1  n1 a0 null null a1 null cell_flop
Afb1  a1 a0 null null b1 null cell_flop
Amo1  [b1 m2] m1 gate2
Asw2  [b2 b3 q2] s2 gate3
Anr2  [a2 s2] n2 nor2
Afa2  n2 a1 null null a2 null cell_flop
Afb2  a2 a1 null null b2 null cell_flop
Amo2  [b2 b3] m2 gate2
Asw3  [b3 q3] s3 gate2
Anr3  [a3 s3] n3 nor2
Afa3  n3 a2 null null a3 null cell_flop
Afb3  a3 a2 null null b3 null cell_flop

* Program word retimed on the rising edge of div
Aq0   p0 b3 null null q0 null sync_flop
Aq1   p1 b3 null null q1 null sync_flop
Aq2   p2 b3 null null q2 null sync_flop
Aq3   p3 b3 null null q3 null sync_flop

* Output stage: divb leads div by the benched skew
Adiv  b3 div div_out
Adivb b3 divb divb_out

* -----------------------------------------------------------------------------
* Detector
* -----------------------------------------------------------------------------
* The sense amplifier compares div with divb at the delayed ckdtc edge. Its zero
* point is placed by the two delays, so that it decides evenly at the benched skew.
Aclk   [ckdtc ckr] [ckdtc_d ckr_d] adc_clock
Aseen  [div ~divb] seen gate2
Adata  seen data data_delay
Asclk  ckdtc_d sclk sample_delay
Asense data sclk null null sense null sense_flop
Aretm  sense ckr_d null null bb null retimer

* -----------------------------------------------------------------------------
* Control logic
* -----------------------------------------------------------------------------
Arst  [rst] [rst_d] adc_clock
Actrl [div bb rst_d ckr_d]
+ [halt_q d9_q d8_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q p3 p2 p1 p0
+  fb9_q fb8_q fb7_q fb6_q fb5_q fb4_q fb3_q fb2_q fb1_q fb0_q
+  cb6_q cb5_q cb4_q cb3_q cb2_q cb1_q cb0_q] ctrl
Acode [d9_q d8_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q
+      fb9_q fb8_q fb7_q fb6_q fb5_q fb4_q fb3_q fb2_q fb1_q fb0_q
+      cb6_q cb5_q cb4_q cb3_q cb2_q cb1_q cb0_q]
+ [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 fb9 fb8 fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0
+  cb6 cb5 cb4 cb3 cb2 cb1 cb0] dac_code

* The logic raises halt once it has held its terminal FAIL state for 64 cycles.
Ahalt [halt_q] [halt] dac_halt

* -----------------------------------------------------------------------------
* Digital models
* -----------------------------------------------------------------------------
* XSPICE defaults every delay to 1 ns, so each one is set here.
.model adc_ring    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={ckd_delay}
+ fall_delay={ckd_delay}
.model adc_clock   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model cell_flop   d_dff clk_delay={cell_delay} set_delay=1p reset_delay=1p ic=0
+ rise_delay={cell_delay} fall_delay={cell_delay}
.model sync_flop   d_dff clk_delay=10p set_delay=1p reset_delay=1p ic=0 rise_delay=10p
+ fall_delay=10p
.model gate2       d_and rise_delay={gate_delay} fall_delay={gate_delay}
.model gate3       d_and rise_delay={gate_delay} fall_delay={gate_delay}
.model nor2        d_nor rise_delay={gate_delay} fall_delay={gate_delay}
.model div_out     d_buffer rise_delay={div_delay} fall_delay={div_delay}
.model divb_out    d_inverter rise_delay={divb_delay} fall_delay={divb_delay}
.model data_delay  d_buffer rise_delay={data_delay} fall_delay={data_delay}
.model sample_delay d_buffer rise_delay={sample_delay} fall_delay={sample_delay}
.model sense_flop  d_dff clk_delay={sense_delay} set_delay=1p reset_delay=1p ic=0
+ rise_delay={sense_delay} fall_delay={sense_delay}
.model retimer     d_dff clk_delay=30p set_delay=1p reset_delay=1p ic=0
+ rise_delay=30p fall_delay=30p
.model dac_code    dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=20p t_fall=20p
.model dac_halt    dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f
+ t_rise=20p t_fall=20p
.model ctrl        d_cosim simulation="./pll_ctrl_cosim.so" delay={ctrl_delay}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------
.csparam tmax={tmax} tstop={tstop}
.control
save v(cyc) v(tdtc) v(halt)
stop when v(halt) > 0.5
tran $&tmax $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
option numdgt=14
wrdata wave.txt v(cyc) v(tdtc)
* Divider events cost no time points, so the skew pairs with the divider's own edge
eprint div > div_events.txt
let end_ns = time[length(time) - 1] * 1e9
echo "loop_model.end_ns = $&end_ns"
.endc

.end
