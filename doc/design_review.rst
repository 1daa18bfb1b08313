.. -----------------------------------------------------------------------------
.. design_review.rst  Review findings of the PLL plan and their cover
.. -----------------------------------------------------------------------------

==========================
2. Design review findings
==========================

2.1 Findings of the first review
================================

The plan was reviewed before design work by working concrete cases through it step by step. Nothing was simulated in that review.
The table below gives each finding, its severity, the fix taken into the design and the test or
run that covers it. Where the covering part is not built yet, the row says so and names what will
cover it; those parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At N = 25.6 the accumulator runs 0, 0.6, 0.2, 0.8, 0.4. Delaying the reference by ``g·a``
       doubles the skew instead of cancelling it, and the LMS runs ``g`` to a clamp.
     - serious
     - DTC code ``d = round(g·(1 − a))``, so the detector sees a constant skew of one DCO period.
       ``bb`` is high when the divider edge came first and the LMS sign follows from that.
     - Residue test of the logic bench (``tb/``): residue within one DTC LSB at every ``a`` at
       fractions 0.6 and 1/64. Model spur at 20 + 1/64 and 25 + 1/64 with the worst mismatch
       seed: −49.1, −42.3 and −49.3 dBc at tt, ss and ff (``model`` bench in CI).
   * - R2
     - The DTC code and the LMS paired with the wrong accumulator sample. With a lag of two
       cycles the LMS drive is −0.20 at 19.2 (runs away) and zero at 25.6.
     - serious
     - ``p`` from the carry of ``a(k) + frac``, ``d`` from ``a(k)`` before the add, ``bb`` paired
       with the ``a`` that set its ``d`` (two ``ckr`` edges back).
     - Logic bench: LMS converges from +40 % and −40 % at 19.2, 25.6 and 25 + 1/64. The planted
       one-cycle slip failed the bench of the first logic in a scratch copy and was not
       repeated on the present logic. The planted fault ``lms-sign`` fails ``make logic``.
   * - R3
     - Band search leaves about a third of the 4.8 GHz targets with ``fb`` railed.
     - serious
     - Finer count in the last three steps, nearest-band compare, band hops, ``cal_fail``.
     - Logic bench: cold starts on the ``dco`` bench's band tables of tt, ss and ff, targets
       0.9 of a band step above a band with the count phase swept, and a table that falls
       short (``cal_fail`` at 6.64 µs, no lock). Model cold starts at 19.2 and 25.6 at every
       corner. The wider model target sweep is not run.
   * - R4
     - Bandwidth misses the window at the high-gain corner, because the crossover was taken
       for the −3 dB bandwidth and ``σ_t`` depends on the bandwidth.
     - serious
     - Design to ``f_c`` = 3 MHz. The monitor measures ``K_DCO`` and sets α and β so that
       α·K_DCO = 0.25 MHz ± 25 %.
     - Superseded by R11 and R18: the gain is now calibrated from a DTC dither correlated
       with ``bb``. Model ``bw_mhz`` 4.66, 4.03 and 5.34 MHz with 1.31, 1.46 and 1.17 dB of
       peaking at tt, ss and ff, with noise, read after the calibration settles
       (``doc/model.md``). The runs with ``K_DCO`` ±40 % are not made.
   * - R5
     - Lock flag and frequency figures cannot resolve 50 ppm from ``div`` counts or single
       periods, and a raw skew includes the detector's own offset.
     - serious
     - Frequency from interpolated ``ckout`` edges over whole pattern periods; hold error
       against the zero-decision skew of the ``bbpd`` bench.
     - ``tests/test_measure.py``: 30 ppm with the 25.6 pattern reads 30 ppm, a 20 ps static
       offset reads zero. Logic bench: a filter held 96 ppm off never raises lock.
   * - R6
     - 64 bands cannot cover the spread of process, supply, temperature and ``kcap``.
     - serious
     - 7-bit band bank.
     - ``dco`` bench rows ``dco_fmin``, ``dco_fmax``, ``dco_overlap`` at both temperature ends
       of every corner.
   * - R7
     - The transistor loop can overrun 30 minutes a corner.
     - serious
     - Preset ``cb`` and ``fb`` from a transistor DCO search with the loop's loading, a 20 ps
       step, an acquisition gear, and a run sized to about 0.3 µs.
     - ``loop`` bench prints ``cpu_minutes``, ``preset_err_ppm`` and ``settle_cycles``. The
       whole transistor loop took 40 to 57 CPU minutes a corner, so the bench makes the
       specification's two-run split: a settling run with the fitted behavioural ring and
       divider, and ten transistor cycles from lock with a 20 ps step (``doc/loop.md``).
   * - R8
     - Return from the monitor takes 24 to 44 µs and corrupts ``g``.
     - serious
     - The monitor freezes the LMS and the lock detector and returns through the acquire gears.
     - Logic bench: lock drops on the request, the loop relocks 5.6 µs after the monitor
       returns and the mean of ``g`` moves by −0.012 %. Model ``monitor_err_pct`` 2.58, 3.35
       and 2.08 % at tt, ss and ff.
   * - R9
     - The planted fault "DTC switches on the inverted code" need not fail the lock row.
     - minor
     - That fault targets ``spur``; ``dtc_range`` is printed signed, so the slip also reads
       −257.7 ps there at ff, but ``dtc-msb`` already stands on that row.
     - Fault ``dtc-inverted`` on ``spur`` in ``signoff/fracpll.toml``.
   * - R10
     - The bang-bang entry of the noise budget was five times the detector model.
     - minor
     - Budget corrected to 0.4 ps.
     - ``make budget``: BB quantization 0.37, 0.76 and 0.21 ps at tt, ss and ff.

2.2 Cases of the second review
==============================

A second reading of the plan gave four more cases. Each was checked against the design as it
stands, and the table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Gain calibration takes the output 12,000 ppm off frequency for 33 µs while lock stays
       asserted, because the monitor steps ``fb`` by half the bank with the lock detector frozen.
     - serious
     - The monitor must run only on request, with lock deasserted until the loop has relocked;
       α is set before acquisition from two short counts at the ends of the fine bank.
     - Logic bench monitor case: lock is low from the request until the loop has relocked.
       The monitor runs only on request, and α and β are set before acquisition from the
       gain counts.
   * - C2
     - At integer ratios ``a`` stays at zero, so the LMS integrates the phase decisions and runs
       ``g`` to a limit, setting ``cal_fail`` on a healthy loop.
     - serious
     - Near an integer ratio ``g`` is trained on a seeded one-cycle shift of the modulator and
       then held (R20).
     - Logic bench cases at N = 24 + 0, 1 and ±16/65,536 and at ff with N = 20 and 22 +
       16/65,536, with 0.3 % oscillator drift: ``g`` held after training, no ``cal_fail``.
   * - C3
     - ``bb`` is launched by the retimer on ``ckr`` and captured by the logic on the same edge
       one cycle later, so a clock tree of 100 ps against a 30 ps retimer delay captures it one
       cycle early and reverses the LMS.
     - serious
     - The logic captures ``bb`` on the falling edge of ``ckr``, half a cycle after the
       retimer, which leaves 2 ns of margin both ways.
     - RTL and logic bench. The flow's SDC times ``bb`` from the retimer's launch with the
       ``bbpd`` bench's clock-to-output at ff and ss (``doc/flow.md``); the ``flow`` bench in
       CI on commit faaba9c met setup and hold at slow and fast with it.
   * - C4
     - The spur row taken from the nominal DTC curve never sees mismatch INL, so a 1.5 ps
       seed can give −30.6 dBc while the model reports −44 dBc.
     - serious
     - ``dtc_mc`` saves every seed's code-to-delay table, and the spur row is to be judged
       with the table that gives the worst spur at the corner.
     - The ``model`` bench picks the worst of 20 seeds by the 1/64 component of each seed's
       table over the codes that ratio visits (seeds 10, 14 and 10 at tt, ss and ff) and runs
       the spur with it.

2.3 Review of the first closed loop
===================================

The first closed loop was reviewed by reading its netlists, benches, sign-off report and lock
waveforms, with a held-out estimate of the ring's phase noise and a phase-domain simulation of
the loop. The table gives each finding and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - With K_PD = √(2/π)/σ_t the loop gain falls as the ring's noise rises. At ss with an
       integer α of 1, σ_t is about 3.4 ps with 3.8 dB of peaking, and α = 2 gives 11 MHz.
     - serious
     - Ring kept as drawn, because the budget meets the stretch jitter row at every corner with
       it. α in steps of 1/32 LSB and β in 2^-14 LSB through a first-order ΔΣ on the fine code.
       The loop gain is calibrated in track (R18).
     - ``make budget``: 1.41, 2.12 and 0.94 ps at the design point, 2.72 ps at ss with ten times
       the flicker. Model ``rj_ps`` 1.36, 2.16 and 0.84 ps with the calibrated gain, bandwidth
       and peaking in their rows at every corner (estimates, ``model`` bench).
   * - R12
     - The transistor lock was a slew: ``bb`` stayed at 1 over the hold window.
     - serious
     - The ``loop`` bench runs its hold window in a ×4 gear from a DTC gain taken at the loop's
       own codes, prints ``bb_ones_pct``, ``hold_mean_ps`` and ``hold_ripple_ps``, and fails
       when ``bb`` keeps one sign over the hold window.
     - ``loop`` bench, settling run of the two-run split: ``bb`` 68.8 % ones at tt, ss and ff,
       taking both signs with longest runs of 4, 7 and 8 equal decisions, mean −0.7, −1.6 and
       −0.8 ps, ripple 1.5 to
       2.3 ps (``doc/loop.md``). The ripple follows the DTC's delay at the pattern's five codes,
       which differs from the dtc bench's by up to ±2 ps (``doc/model.md``).
   * - R13
     - The transistor loop at ff stopped with "timestep too small".
     - serious
     - Cause: the detector is clocked while ``div`` and ``divb`` are both low, and its sense
       amplifier floats undecided. The ff decks took 78 steps a DCO period until the
       complementary ``divb`` and the detector's inner-node capacitors (R25, R33) let them
       run at 50.
     - ``loop`` bench at ff: transistor run of the split with right counts and correction
       sign, settling run 3.12 ps and 1.15 ppm (``doc/fail-loop-ff-timestep.md``).
   * - R14
     - The zero point came from exactly complementary detector inputs.
     - serious
     - ``bbpd`` bench drives the detector from a real last divider cell.
     - Zero point moves by +3.18, +5.58 and +1.85 ps at tt, ss and ff (``doc/bbpd.md``).
   * - R15
     - The divider was shown only to 11 GHz.
     - minor
     - Divider sweep to 30 GHz.
     - Limit 17 to 30 GHz at tt, ss and ff at both temperature ends and at the crossings X2 to
       X4, at least twice the highest band that the search visits (``doc/crossings.md``).

2.4 Second reading of the plan against the design
=================================================

A second reading worked the lock sequence, the lock detector, the calibration and the CI
budget with cycle models of the RTL. The table gives each finding and its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The lock sequence overran 20 µs at ff and 4.8 GHz, because the sign-data LMS moves
       ``g`` by about 0.13 codes a cycle from a preset up to 85 % off.
     - serious
     - LMS gears from μ = 1,024 down to 64, repeated while ``g`` moves. Every step of the
       sequence is counted in the lock-sequence table of ``doc/pll_ctrl.md``.
     - Logic bench cold starts with each corner's DTC LSB and the tt preset of ``g``.
       Model ``lock_low_us`` 13.25, 14.65 and 14.82 µs and ``lock_high_us`` 12.36, 15.21 and
       14.51 µs at tt, ss and ff (``doc/model.md``).
   * - R17
     - Lock windows of 64 cycles flagged false loss of lock every 4 to 9 µs.
     - serious
     - Windows of 1,024 cycles with every quarter balanced, ``lock_sum`` 160 and
       ``loss_sum`` 192 from the ss record, count slips as the fast path.
     - Logic bench: 100 µs at ss with nominal noise and 6 dB more, no false loss of lock
       (largest sum 100 in 375 windows).
   * - R18
     - K_DCO alone cannot set the bandwidth, because σ_t moves by several dB over the corners.
     - serious
     - The detector gain is measured from a ±1-code DTC dither correlated with ``bb``, and a
       servo holds ρ·α·K_DCO·g at the target of f_c = 3.27 MHz (``doc/pll_ctrl.md``).
     - Logic bench: f_3dB 3.35 to 4.53 MHz with ring noise 6 dB below, at and above nominal
       and at the three corners' noise mixes. Model bandwidth at every corner (R4).
   * - R19
     - CI cost: the loop took 33 CPU minutes a corner and a noisy tone needs 400 µs.
     - serious
     - Model at about four time points a DCO cycle (20 µs of loop a CPU minute), the worst
       DTC seed by its 1/64 component, bandwidth from the noisy run's own statistics.
     - The specification's two-run split in the ``loop`` bench: 26.7, 25.2 and 36.8 CPU
       minutes at tt, ss and ff against 40 to 57 before. The model takes 23.7 to 24.8 CPU
       minutes, over its 15-minute target. CI wall time in ``README.md``: 63 minutes in the run on commit 774b9cf, with the benches' own workers oversubscribing the spec phase (2458 s) while shortening the fault phase (1199 s against 1755 s).
   * - R20
     - Near an integer ratio the accumulator's mean is off ½ and the LMS would integrate the
       integral path's drift.
     - serious
     - Within 64/65,536 of an integer ``g`` is trained on a seeded one-cycle shift of the
       modulator, which a right ``g`` cancels, and then held; balanced updates around each
       wrap below an increment of 2,048/65,536.
     - Logic bench drift cases at ``frac`` = 0, 1 and ±16: wrap error 8.4 to 9.1 ps against
       20 ps with ``g`` preset 10 % high (22.5 ps before the shift), and 19.6 and 19.9 ps at ff
       with N = 20 and 22 + 16/65,536. Training from ±10 % and ±40 % within 2 % before the
       first wrap (``doc/fail-logic-frozen-lms-wrap.md``).

Minor points of the same reading: frequency at lock is read over windows of 256 cycles or more
in noisy runs, the top acquire gear is ×128 because the FLL can leave up to 25 MHz, the drift
test expects the fine code to follow the drift within 6 LSB, the monitor case compares the mean
of ``g`` over 1,024 cycles before and after, and the model's detector compares ``div`` with
``divb`` so that both low decides as on transistors.


2.5 Doubled wire loads
======================

Every wire capacitor was doubled to 0.3 fF and the ``dco``, ``dtc``, ``dtc_mc``, ``bbpd``,
``model`` and ``loop`` benches were rerun at tt, ss and ff (``make wireload``, table in
``doc/wireload.md``). The table gives what the reruns found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At ss the complementary-drive zero point of the detector moved past the late end of
       the ``bbpd`` bench's bracket (15.5 ps at the pins), so the bench and the short deck of
       the model and loop benches stopped.
     - serious
     - The complementary bracket's late end moves 10 ps later, up to +40 ps, only after it
       has failed, so a bracket that holds leaves every run as it was. The short deck's
       divider-drive zero point moved by 0.000 ps at every corner with the old divider.
     - ``bbpd`` bench at tt, ss and ff with doubled loads: runs through, the bracket widened
       once at ss (``doc/bbpd.md``, ``doc/fail-bbpd-bracket-wireload.md``).
   * - W2
     - At tt one output-buffer device gave a flat 6 A/√Hz in the ring's ``.noise`` at one
       frozen bias point, so the model injected ring noise of +127.6 dBc/Hz and its runs
       crawled.
     - serious
     - The budget fails a device density beyond 1e-8 A/√Hz, and such a point is run once
       more at the ring's state a quarter step later in the cycle, with its sensitivity read
       at that phase. Only a moved point that fails again fails the run.
     - Known-answer tests of ``failed_points`` and ``moved_points``. With doubled loads at tt
       point 6 moved and the ring read −85.17 dBc/Hz (``budget`` bench) and the model at tt
       measured every row (``doc/fail-budget-noise-glitch.md``).
   * - W3
     - At ff the transistor held run's skew lay 1.96 ns from the ``div`` edges, near half a
       reference period, and its nearest-edge pairing failed.
     - serious
     - The held run pairs consecutive ``div`` edges from the flatter side.
     - Known-answer tests of ``detector_skews``; loop bench at ff with doubled loads and the
       committed DTC, held run 1.96 ns off (``doc/fail-loop-held-half-period.md``).
   * - W4
     - The doubled-load runs of the ``dtc``, ``dtc_mc``, ``model`` and ``loop`` benches had
       been made with a DTC buffer that was then taken out, so they did not hold for the
       design.
     - open
     - Rerun with the committed blocks: every row of ``doc/wireload.md`` has a figure at both
       loads and every corner. The cold start at 6.4 GHz at tt missed at 0.3 fF with 22.96 µs,
       because acquisition's capture test kept the decisions of the gain counts; with the
       count cleared outside acquire it reads 15.02 µs.
     - ``doc/wireload.md`` (model at tt with doubled loads and at the three corners at 0.15 fF
       on commit 4f25339), ``doc/fail-model-wireload-tt-reentry.md``; logic bench's cold starts
       with the target 73 fine LSB from mid.
   * - W5
     - A DTC buffer with a 48-fin first stage loaded on ``mid`` more than halved the DTC's
       noise, but with it the model at ff could not read its bandwidth (the gain calibration
       moved α inside the window) and the ff spur rose to −41.2 dBc.
     - serious
     - The buffer is back in, with the calibration and the bandwidth reading of R24.
     - See R24.


2.6 Review of the calibrated loop
=================================

The calibrated loop was read once more against its lock sequence, by cycle models and runs of
the logic bench that are not part of the project. The table gives the findings on the mode
changes of the loop and their cover. The logic bench figures come from its behavioural loop with
the real logic on commit 81e8999 (``mu`` 64 in track; the bench's cases gave the same
lock times with 32 on commit f8d8cb3), and the model figures from ``make lockstats`` on commit f8d8cb3
(``doc/lockstats.md``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The lock flag could rise after 20 µs. Fixed 1,024-cycle windows from lms entry
       waited a whole window after a first one that held the LMS slew, and the flag rose at
       22.2 µs at ss. No lock figure showed what a PHY polling ``lock`` sees.
     - serious
     - Lock judged at every 256-cycle quarter end over the last two quarters, loss over the
       last four; the first LMS gear at filter gear ×8. The model's ``lock_low_us`` and
       ``lock_high_us`` are the later of the flag's last rise and the 50 ppm and 2 % times,
       and the flag's time is printed alone.
     - Logic bench cold starts at tt, ss and ff with N = 19.2, 25.6 and 25 + 1/64, four seeds
       each, flag, 50 ppm and ``g`` within 2 % by 20 µs: 14.2 to 18.4 µs over the bench's 115
       cold starts. Model rows ``lock_low`` and ``lock_high`` in CI; ``make lockstats``, 48
       model cold starts at tt, ss and ff, 19.2 and 25.6, eight seeds each: worst 15.27 µs
       (``doc/fail-logic-lock-window-slew.md``, ``doc/fail-logic-lms-slew-x1.md``).
   * - R22
     - A bad window in lms or track restarted acquisition at the top gear with
       ``mu_start``, and ``loss_sum`` = 192 was set from the ss record while ff is the
       noisiest. A cold start of the model at ss and 6.4 GHz read 61.4 µs after the
       detector's zero point moved by 0.6 ps.
     - serious
     - A bad window in track resumes at ×8 with the tracking μ, keeping ``g`` and the trim's
       long windows. A count slip, a second bad window before ``lock`` is back, or a ×8 gear
       that times out without capture goes through the top gear. ``loss_sum`` = 192 kept
       after the ff record with the ring noise 6 dB up: 7·10^-5 false losses an hour on a
       Gaussian tail.
     - Logic bench: 0.1 % DCO step in track at the ss and ff mixes over four seeds, relocked
       in 4.9 to 5.2 and 6.7 to 8.7 µs, mean ``g`` within 0.25 % but at ss with seed 3
       (0.61 %, then a listed miss; 0.37 % with the capture fix of commit 4f25339, which
       relocks the ff cases in 9.0 µs, ``doc/fail-logic-step-gain-wander.md``); monitor return at
       four seeds, relocked in 3.3 µs; 100 µs at the ff mix with no false loss.
       ``logic_bench lockstats`` for the thresholds. Model at ss with the zero point moved by
       −1 and +1 ps in ``make lockstats``: lock at 15.08 and 15.17 µs, one rise of ``lock``
       and no return to acquire. The 61.4 µs reading was the LMS wander of ``g`` at ss against
       the run's last sample, not a re-entry; ``mu`` in track is now 32
       (``doc/fail-logic-reentry-x8-step.md``, ``doc/fail-model-lock-gain-wander.md``).
   * - R23
     - Near an integer at ff the training shift had no DTC headroom while ``a`` was near 0,
       so ``g`` stayed up to 35 % off the DTC's gain at 20 µs.
     - serious
     - Near an integer the accumulator is held at 15/16 until ``g`` is trained, so the shift
       fits up to g = 955 codes.
     - Logic bench cold starts at ff with N = 20, 21 and 22 plus 1/65,536 and 16/65,536:
       locked by 14.7 µs, ``g`` within 0.23 % of the DTC's gain at 20 µs
       (``doc/fail-logic-near-integer-headroom.md``).
   * - R27
     - Slow fractions within 1/128 of an integer trained ``g`` only at the wraps, and ``g``
       was still 45 to 52 % off at 20 µs at ss in every seed of one such ratio.
     - serious
     - Within 2,048/65,536 of an integer the training shift runs in the first LMS gear,
       wherever it fits, and the wrap updates take the later gears, because on a curved DTC
       the shift's ``g`` is off the residue's by 6 % or more at ss; shift and wrap weights of
       ±¼, ``mu`` 32 in track.
     - Logic bench grid of ten ratios from 19.2 to 25.6 at tt, ss and ff with two seeds each,
       slow fractions from either side of an integer among them: every case locked by 18.4
       µs. Model spur at 20 and 25 + 1/64 at every corner in CI
       (``doc/fail-logic-training-weight.md``, ``doc/fail-logic-slow-fraction-spur.md``).

The same review's findings R24 to R26 and R28 were covered next. The next table gives them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - A quieter DTC buffer was taken out because the gain calibration stepped α by 1/8
       inside the model's bandwidth window at ff, so the bandwidth went unread, and the ff
       spur rose to −41.2 dBc.
     - serious
     - Once a long window has found the gain within 25 %, a step of 1/8 needs two long
       windows in a row outside 25 % on the same side. The bandwidth window opens afresh after
       a coarse step. The 48-fin buffer is back in. The ff spur of −40.85 dBc was an artefact
       of the worst seed's fit, whose evenly spaced codes could not tell bit 2 from bit 9;
       the seed runs now flip each bit of the lowest visited code in turn.
     - Logic-bench case ``ff quiet mix N=25.6`` (detector-side noise 6 dB below the ff mix):
       no coarse step after settling. ``make budget``: DTC noise 0.59, 1.36 and 0.29 ps.
       Model at tt, ss and ff with bandwidth and peaking read; spur at ff −54.1 dBc with
       doubled loads and the fixed seed fit (``doc/fail-logic-trim-settled-steps.md``,
       ``doc/fail-model-seed-fit-aliasing.md``, ``doc/fail-budget-dtc-noise.md``).
   * - R25
     - ``div`` and ``divb`` were both low for 1.25 ns of every cycle at moduli 24 to 31, so a
       detector clocked there decided only when ``divb`` rose, 1.2 ns later.
     - minor
     - ``divb`` is a 2-fin inverter on ``div`` in ``divsync``, in the circuit, the model and
       the settling run. The ff loop bench then stopped at 50 steps a period where
       ``divb`` rises while ``ckdtc`` is high and the detector's isolated ``xbar`` node
       discharges within one step. With 0.3 fF on each input node of the detector and
       0.5 fF on its tail, every deck at ff runs at 50 steps.
     - ``bbpd`` bench clocked 1.5 ns after ``div`` rises: decision in 33.7, 45.7 and 25.4 ps at
       tt, ss and ff, 47.7, 65.7 and 35.3 ps with doubled loads, at least 1.7 ns before ``ckr``
       (``doc/fail-bbpd-both-low-window.md``, ``doc/fail-loop-ff-divb-rise.md``).
   * - R26
     - CI took 61 minutes and about 370 CPU minutes on 8 cores, with the benches' own workers
       oversubscribing the machine.
     - serious
     - Each command bench takes ``BENCH_WORKERS`` threads (two in CI on four cores or more)
       and signoff runs as many benches as leaves one thread a core. The ``dco`` bench runs
       every eighth band and then the bands that can reach 4.8 to 6.4 GHz (``make dco-sweep``
       runs all 128), the ``dtc`` bench 76 codes in place of 262, and the ``dtc`` and
       ``dtc_mc`` runs stop at each code's own edge.
     - Wall time met, CPU time not after three attempts: the CI run on commit 005d23b took
       3498 s (58.3 minutes) and about 237 CPU minutes on 8 cores, with model runs that halt
       in FAIL, reused fit runs and the mismatch seeds on the model bench's own pool (4991 s
       and 297 CPU minutes on 4e31902; ``ci-cost`` in ``signoff/pending``,
       ``doc/fail-ci-cost.md``).
   * - R28
     - The ``dtc`` bench stopped each code 60 ps after a straight line between the end codes,
       so a curve that steps back voided the run.
     - minor
     - Each code's run stops once ``ckdtc`` has risen, bounded at 2 ns, and a code with no
       edge fails its measure.
     - ``dtc-msb`` fault in CI: ``dtc_range`` printed at every corner and missed at ff
       (``doc/dtc.md``).

The findings Q1 to Q8 of the quadrature output plan are not covered yet, because the quadrature
output is not designed (``quadrature-output`` in ``signoff/pending``).

2.7 Review of the wire-load, self-test and flow work
====================================================

The design was reviewed again once the doubled wire loads, the monitor's self-test and the first
flow runs had landed, by reading the RTL, the flow and its reports, the divider, detector and DTC
netlists, the benches and the CI records, by running the project's phase-domain loop model with
the noise sources of the model bench, and by synthesising each logic module to generic gates. A
second reading of the relock plan followed, with a phase-domain model of the loop and a cycle
model of the sequencer. The findings are R29 to R36, and R37 came later from the DTC run at the reference rate. Cold starts at ratios and seeds that the
logic bench did not use also showed the slow-fraction case of R27 again, at ss within 1/128 of an
integer. The next table gives the findings and what covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - Cold starts at ss with a fraction within 1/128 of an integer locked at 20.1 to 21.2 µs.
       With the tt preset of ``g`` 85 % high the DTC delay carries a sawtooth of most of a DCO
       period, and at accumulator periods of 128 and 192 cycles (two and three capture blocks)
       the ×8 acquire gear ran to its time limit.
     - serious
     - The ×8 gear of a start trains ``g`` on the modulator's seeded shift alone, at
       ``mu_start``, so ``g`` is near its value before the capture test judges the blocks
       (``doc/fail-logic-slow-fraction-capture.md``).
     - Logic bench: 240 cold starts at ss and the ss mix, 1/256 to 1/64 either side of an
       integer at 20, 22, 23 and 25, four seeds each, every one locked by 18.96 µs, median 15.99 µs (``make logic`` on commit 3eb2e6c; 17.61 µs and 15.56 µs on commit 2deb270), where 28 had locked at 20.12 to 21.20 µs before the fix.
   * - R29
     - The lock thresholds ignored the ring's flicker, whose 1/f³ corner lies above the loss
       window's rate, so ``loss_sum`` = 192 gave tens of false losses an hour at tt and ff.
     - serious
     - The logic bench's noise mixes carry the budget's flicker FM (checked against its
       density), and the thresholds are set from records with flicker and the ring 6 dB up.
     - ``logic_bench lockstats``: at the ff mix with the ring 6 dB up, its flicker and a ramp of −9 ppm/µs, the window sum less its running mean has an rms of 39.7, and ``loss_sum`` = 384 gives 1.3·10⁻¹² false losses an hour (Gaussian estimate, commit 1d6a15c, ``doc/pll_ctrl.md`` section 5). ``make lockstats`` with flicker and the
       ramp: 48 model cold starts at tt, ss and ff locked by 15.02 µs (``doc/lockstats.md``).
   * - R30
     - A monitor request written when ``lock`` rose in the LMS gears was lost, and a later
       lost request still read done with the old result.
     - serious
     - The request is a pending bit in ``pll_regs``, set in any enabled state and taken in
       track; ``monitor_done`` reads 0 while it is pending.
     - Logic bench: a request on the first rise of ``lock``, a second while the first reads
       done, a request in a relock, each one run and relocked 3.6 to 3.9 µs after its return
       (``make logic`` on commit 2deb270).
   * - R31
     - A drift of about 20 °C after lock railed the fine code, and the loop cycled between a
       bad window, the gears and track without end.
     - serious
     - A fine integral held at either end for a 64-cycle block in track relocks through the
       counted FLL one band toward the rail, keeping ``g``, α, β and the trim; a relock past
       band 0 or 127 ends in FAIL with cause 6 (``doc/fail-logic-relock-rail-direction.md``).
     - Logic bench: ±15 % at 9 ppm/µs at the tt, ss and ff mixes, 7 to 10 relocks a case, each within 6.03 µs, ``lock`` high at the end and no FAIL (``make logic`` on commit 3eb2e6c; 5.97 µs on commit 2deb270); a drift past
       band 127 ends in FAIL with cause 6 and no false lock. The model run of a drift is not
       built yet.
   * - R32
     - Setup failed by 4.17 ns at slow on half-cycle paths from the falling-edge ``bb``
       capture, and the logic was twice the size it needed.
     - serious
     - Only the filter takes ``bb`` on the half cycle; the calibration's window decision runs
       once a window on one shift-add unit; the LMS step is registered a cycle ahead; the
       ``div`` counter has a 4-bit prescaler with a registered carry. The LMS step is a shift by the highest set bit of ``mu``, the DTC product is summed from radix-4 rows, the
       sequencer's band and FLL products run by shift and add after each count, and registers
       of disjoint states are shared.
     - ``make synth``: 9,287 instances on commit 3eb2e6c against 18,226 on commit 8d72d61.
       Flow on commit 3eb2e6c, outside sign-off: routed with no violation, setup +0.441 and
       +0.645 ns after the tree and +0.411 and +0.631 ns routed at slow and fast, hold +0.045
       and +0.018 ns routed, in 37.5 CPU minutes on four threads (``doc/flow.md``). Every
       logic-bench case passes but the one listed miss (``make logic`` on commit 3eb2e6c).
       The flow bench entered sign-off with R33.
   * - R33
     - CI kept runs between benches and could not take the flow; five fault entries.
     - serious
     - The store of finished runs is removed and each bench makes every run that it reads.
       The ``flow`` bench is in sign-off, with the power from a dump of the locked logic
       bench, and ends after the clock tree when a slack there already fails. Four fault
       entries: ``dtc-msb``, ``dtc-inverted`` on the spur, ``lms-sign`` and ``flow-hold``.
       The spur's figure is ``model.spur_dbc``, so its fault reruns the ``model`` bench,
       the shortest that carries it. The detector's input nodes carry 0.3 fF and its tail
       0.5 fF, and the ff loop runs at 50 steps a period.
     - CI on commit faaba9c, 8 cores: 2240 s of wall time (spec phase 1354 s, faults
       760 s) and 164.4 CPU minutes, 4 of 4 faults caught (``flow-hold`` at −0.018 ns hold
       after the tree in 2.8 CPU minutes, ``dtc-inverted`` at −14.6 dBc), flow rows met
       (``doc/ci_cost.md``, ``doc/flow.md``).
   * - R34
     - A band's step in fine codes cannot be known well enough for a seamless band step in
       track, so each relock of R31 drops ``lock``.
     - serious
     - A thermometer-coded tracking bank that keeps ``lock`` through a warming die.
     - Open (``tracking-bank`` in ``signoff/pending``). Until it is built each relock drops
       ``lock`` for about 5 µs.
   * - R35
     - A supply step that railed the fine code in track relocked in 25 to 39 µs through the
       uncaptured gears.
     - serious
     - A count slip, or a block that finds the integral railed outside the first top-gear
       pull-in, relocks through the FLL's counted hops with no hop limit but the window
       limit and the band ends, and the relock's top gear is capped at a step of 192 LSB
       (``doc/fail-logic-slip-top-gear.md``, ``doc/fail-logic-relock-clipped-step.md``).
     - Logic bench: supply steps of 1 and 3 % (±1.5 and ±4.5 % of frequency) at the three
       mixes, relocked within 6.14 to 9.92 µs in track and 7.58 to 13.75 µs during a cold start (``make logic`` on commit 3eb2e6c; 6.26 to 10.47 and 7.36 to 11.72 µs on commit 2deb270).
   * - R36
     - A warming die biases the window sum by up to 62 at ff at 10 °C a millisecond, which
       with the flicker gave about 10⁵ false losses an hour.
     - serious
     - Loss is judged on the window sum less its running mean over 64 quarters, with the
       count of ``div`` edges held to 256 a quarter from the detector's start as the fast
       path (``doc/fail-logic-lock-flicker-warming.md``, ``doc/fail-logic-step-slip-range.md``).
     - Logic bench: 100 µs tracks with flicker and the ramp at the tt, ss and ff mixes, no
       false loss; the 0.1 % step still detected and relocked in 4.66 to 6.19 µs at ss and 7.76 to 10.54 µs at ff, and the 1 % jump drops ``lock`` within 73 cycles.
   * - R37
     - At 250 MHz a 4-fin reset left 0.3 V on the ramp; held-code INL 6.2 to 47 ps.
     - serious
     - 24-fin reset; benches hold each code.
     - ``dtc_mc``: 0.26 to 0.41 ps (``doc/fail-dtc-ramp-reset.md``).

The review noted three minor findings. The noise budget takes the DTC's noise at code 1,023,
while the loop at ss uses codes up to about 240, so that term overstates ss. It is still open,
under ``dtc-noise-budget`` in ``signoff/pending``. The detector datasheet gave the ss ``divb`` lead
as 5.21 ps in one run and 5.73 ps in another. The ss row was rerun on commit 8d72d61 and reads
5.73 ps, and the difference is the wire load that a later commit put back on the last divider
cell's open ``ckout`` (``doc/bbpd.md``). ``div`` and ``divb`` are both high for 2.9 to 5.7 ps
around the sampling instant, which the ``bbpd`` bench measures as a zero-point shift that the loop
uses, so it needs no fix.
