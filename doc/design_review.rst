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
       fractions 0.6 and 1/64. The model spur row is not built yet.
   * - R2
     - The DTC code and the LMS paired with the wrong accumulator sample. With a lag of two
       cycles the LMS drive is −0.20 at 19.2 (runs away) and zero at 25.6.
     - serious
     - ``p`` from the carry of ``a(k) + frac``, ``d`` from ``a(k)`` before the add, ``bb`` paired
       with the ``a`` that set its ``d`` (two ``ckr`` edges back).
     - Logic bench: LMS converges from +40 % and −40 % at 19.2, 25.6 and 25 + 1/64. The planted
       one-cycle slip comes with the logic fault, not built yet.
   * - R3
     - Band search leaves about a third of the 4.8 GHz targets with ``fb`` railed.
     - serious
     - Finer count in the last three steps, nearest-band compare, band hops, ``cal_fail``.
     - Not built yet: the band search and its model cold starts.
   * - R4
     - Bandwidth misses the window at the high-gain corner, because the crossover was taken
       for the −3 dB bandwidth and ``σ_t`` depends on the bandwidth.
     - serious
     - Design to ``f_c`` = 3 MHz. The monitor measures ``K_DCO`` and sets α and β so that
       α·K_DCO = 0.25 MHz ± 25 %.
     - Not built yet: monitor and model bandwidth runs. The transistor loop sets α from the
       ``K_DCO`` that its own DCO search measures.
   * - R5
     - Lock flag and frequency figures cannot resolve 50 ppm from ``div`` counts or single
       periods, and a raw skew includes the detector's own offset.
     - serious
     - Frequency from interpolated ``ckout`` edges over whole pattern periods; hold error
       against the zero-decision skew of the ``bbpd`` bench.
     - ``tests/test_measure.py``: 30 ppm with the 25.6 pattern reads 30 ppm, a 20 ps static
       offset reads zero. The lock flag is not built yet.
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
     - ``loop`` bench prints ``cpu_minutes``, ``preset_err_ppm`` and ``settle_cycles``.
   * - R8
     - Return from the monitor takes 24 to 44 µs and corrupts ``g``.
     - serious
     - The monitor freezes the LMS and the lock detector and returns through the acquire gears.
     - Not built yet: monitor and its logic bench case.
   * - R9
     - The planted fault "DTC switches on the inverted code" need not fail the lock row.
     - minor
     - That fault targets ``spur`` and ``dtc_range`` (printed signed).
     - Not built yet: the fault entry. ``dtc.range_ps`` is printed signed.
   * - R10
     - The bang-bang entry of the noise budget was five times the detector model.
     - minor
     - Budget corrected to 0.4 ps.
     - Not built yet: ``make budget``.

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
     - Not built yet: the rule is part of the monitor and sequencer entries in
       ``signoff/pending``.
   * - C2
     - At integer ratios ``a`` stays at zero, so the LMS integrates the phase decisions and runs
       ``g`` to a limit, setting ``cal_fail`` on a healthy loop.
     - serious
     - The LMS and its limit check are frozen while the fraction is zero.
     - Logic bench case at N = 24 with 0.3 % oscillator drift: ``g`` stays at its preset.
   * - C3
     - ``bb`` is launched by the retimer on ``ckr`` and captured by the logic on the same edge
       one cycle later, so a clock tree of 100 ps against a 30 ps retimer delay captures it one
       cycle early and reverses the LMS.
     - serious
     - The logic captures ``bb`` on the falling edge of ``ckr``, half a cycle after the
       retimer, which leaves 2 ns of margin both ways.
     - RTL and logic bench. The flow's hold check on the ``bb`` path is not built yet.
   * - C4
     - The spur row taken from the nominal DTC curve never sees mismatch INL, so a 1.5 ps
       seed can give −30.6 dBc while the model reports −44 dBc.
     - serious
     - ``dtc_mc`` saves every seed's code-to-delay table, and the spur row is to be judged
       with the table that gives the worst spur at the corner.
     - ``dtc_mc`` saves the tables. The model spur run is not built yet.
