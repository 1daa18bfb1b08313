Co-simulation smoke test of pll_ctrl through d_cosim
* -----------------------------------------------------------------------------
* smoke.sp  pll_ctrl in d_cosim at N = 25.6
* -----------------------------------------------------------------------------

.param vdd = 0.7
.param kres = 1
.param kcap = 1
.param cwire = 0.15e-15

* Supply
Vdd vdd 0 {vdd}

* -----------------------------------------------------------------------------
* Clock, reset and decision sources
* -----------------------------------------------------------------------------

* ckr rises 2 ns after each reference edge
Vckr ckr_src 0 PULSE(0 {vdd} 2n 30p 30p 1.97n 4n)
Rckr ckr_src ckr {200*kres}
Cckr ckr 0 {cwire*kcap}

* Reset over the first ckr edge, released at 5 ns
Vrst rst_src 0 PWL(0 {vdd} 5n {vdd} 5.03n 0)
Rrst rst_src rst {200*kres}
Crst rst 0 {cwire*kcap}

* bb high (DCO leads) until 101 ns, then low
Vbb bb_src 0 PWL(0 {vdd} 101n {vdd} 101.03n 0)
Rbb bb_src bb {200*kres}
Cbb bb 0 {cwire*kcap}

* div at 250 MHz, counted by the logic but not judged here
Vdiv div_src 0 PULSE(0 {vdd} 3n 30p 30p 1.97n 4n)
Rdiv div_src div {200*kres}
Cdiv div 0 {cwire*kcap}

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------

Ain [div bb rst ckr] [xdiv xbb xrst xckr] adc
.model adc adc_bridge in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p

* Vector bits enter and leave d_cosim most significant first.
Alogic [xdiv xbb xrst xckr] [ xhalt xd9 xd8 xd7 xd6 xd5 xd4 xd3 xd2 xd1 xd0 xp3
+ xp2 xp1 xp0 xfb9 xfb8 xfb7 xfb6 xfb5 xfb4 xfb3 xfb2 xfb1 xfb0 xcb6 xcb5
+ xcb4 xcb3 xcb2 xcb1 xcb0 ] logic
.model logic d_cosim simulation="./pll_ctrl_cosim.so" delay=10p

Aout [ xd9 xd8 xd7 xd6 xd5 xd4 xd3 xd2 xd1 xd0 xp3 xp2 xp1 xp0 xfb9 xfb8
+ xfb7 xfb6 xfb5 xfb4 xfb3 xfb2 xfb1 xfb0 xcb6 xcb5 xcb4 xcb3 xcb2 xcb1 xcb0 ]
+ [ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 p3 p2 p1 p0 fb9 fb8 fb7 fb6 fb5 fb4 fb3
+ fb2 fb1 fb0 cb6 cb5 cb4 cb3 cb2 cb1 cb0 ] dac
.model dac dac_bridge out_low=0 out_high=0.7 out_undef=0.35 input_load=1e-15
+ t_rise=20p t_fall=20p

.options method=trap

* -----------------------------------------------------------------------------
* Run and check
* -----------------------------------------------------------------------------

.control
tran 10p 240n
linearize
let end_ns = time[length(time) - 1] * 1e9
echo "smoke.end_ns = $&end_ns"

* Codes from the bridge outputs
let pcode = (v(p0) gt 0.35) + 2*(v(p1) gt 0.35) + 4*(v(p2) gt 0.35)
+ + 8*(v(p3) gt 0.35)
let fbcode = (v(fb0) gt 0.35) + 2*(v(fb1) gt 0.35) + 4*(v(fb2) gt 0.35)
+ + 8*(v(fb3) gt 0.35) + 16*(v(fb4) gt 0.35) + 32*(v(fb5) gt 0.35)
+ + 64*(v(fb6) gt 0.35) + 128*(v(fb7) gt 0.35) + 256*(v(fb8) gt 0.35)
+ + 512*(v(fb9) gt 0.35)
let dcode = (v(d0) gt 0.35) + 2*(v(d1) gt 0.35) + 4*(v(d2) gt 0.35)
+ + 8*(v(d3) gt 0.35) + 16*(v(d4) gt 0.35) + 32*(v(d5) gt 0.35)
+ + 64*(v(d6) gt 0.35) + 128*(v(d7) gt 0.35) + 256*(v(d8) gt 0.35)
+ + 512*(v(d9) gt 0.35)

* Expected codes, edge by edge from the first edge of the running modulator
* Ten register writes take the edges from 6 ns to 42 ns, the sequencer leaves
* idle at 46 ns and the modulator runs from 50 ns, the filter from 54 ns.
let frac = 39322
let gain = 153600
let acc = 0
let fbi = 512
let residue = 0
let p_errors = 0
let d_errors = 0
let fb_errors = 0
let fb_bb_high = 0
let fb_bb_low = 0
let k = 0
while k < 45
  let edge = 50e-9 + 4e-9*k
  let i = floor((edge + 2e-9) / 10e-12 + 0.5)

  let total = acc + frac
  let carry = total ge 65536
  let p_expected = 9 + carry
  let d_expected = floor((gain*(65536 - acc) + 8388608) / 16777216)
  let acc = total - 65536*carry

  if k ge 1
    let sign = 2*((edge - 2e-9) lt 101e-9) - 1
    let shaped = fbi - 4*sign + residue
    let fbi = fbi - 0.0625*sign
  else
    let shaped = fbi + residue
  end
  let fb_expected = floor(shaped)
  let residue = shaped - fb_expected

  if pcode[$&i] ne p_expected
    let p_errors = p_errors + 1
  end
  if dcode[$&i] ne d_expected
    let d_errors = d_errors + 1
  end
  if fbcode[$&i] ne fb_expected
    let fb_errors = fb_errors + 1
  end
  if k eq 13
    let fb_bb_high = fbcode[$&i]
  end
  if k eq 44
    let fb_bb_low = fbcode[$&i]
  end
  let k = k + 1
end

echo "smoke.cycles = $&k"
echo "smoke.p_errors = $&p_errors"
echo "smoke.d_errors = $&d_errors"
echo "smoke.fb_errors = $&fb_errors"
echo "smoke.fb_after_bb_high = $&fb_bb_high"
echo "smoke.fb_after_bb_low = $&fb_bb_low"
.endc

.end
