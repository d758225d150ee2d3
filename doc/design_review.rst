.. ===========================================================================
.. design_review.rst   findings against the plan and their cover
.. ===========================================================================

=========================
gulpix design review
=========================

1 Findings
==========

The plan was reviewed before any circuit existed, by reading only, against the
requirements. A second review of the plan added the two cases marked S1 and
S2, and the review of the first landing added T6. The following table gives each finding, its severity, the fix, and the
bench or run that covers it. Figures quoted as covering a finding are printed
by that bench in every sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The cascoded photoreceptor is an integrator, so at 1 nA its loop has a
       damping near 0.1 and rings. A +50 % step overshoots and a reset on the
       ringing gives a wrong event.
     - serious
     - A Miller capacitor Cm of 20 fF (cap_cmim) from VPR to PD splits the
       poles.
     - stability bench, pr_margin_deg at every corner; channel bench,
       event_errors over the light steps
   * - R2
     - The overlap of MDP sits across C2, so a wide MDP lowers the gain from
       20 to near 10 and doubles the thresholds.
     - serious
     - C2 counts every capacitance from FG to VDIFF. MDP is W/L = 12 at
       L = 1.5 um (about 3.7 fF of overlap) and C1 is sized for a closed-loop
       gain of 20 with MDP's finite gain.
     - threshold bench at every corner; diff_gain, printed by the
       disturbance bench at every corner
   * - R3
     - A reset offset of 10 mV at VDIFF is 2 to 2.6 % of contrast, and a
       half-size dummy beside a minimum switch breaks the width rule.
     - serious
     - A 0.30/0.40 um pFET switch with a 0.15/0.40 um dummy driven by the
       complementary line. The typical offset is absorbed in r_on and r_off.
     - threshold bench at every corner; reset_offset_mv, printed by the
       latency bench at every corner
   * - R4
     - A reset of 2 to 10 us leaves FG unsettled after an OFF event, and the
       channel then fires ON and OFF in turn.
     - serious
     - The reset width comes from IDIFF and a cap_cmim in a current-starved
       delay, so it tracks the differencer's time constant.
     - channel bench, event_errors; reset_width_us, printed by the latency
       bench; fault short_reset_delay
   * - R5
     - Comparator loads of 10 nA need ratio pFETs so wide that the
       differencer slows to 72 us and a threshold ramp lags.
     - serious
     - Comparator loads of 1 nA, copied 1:10 from IB_ON and IB_OFF. The
       threshold search uses steps from a fresh reset, so it has no lag.
     - threshold bench; on_us and off_us of the latency bench
   * - R6
     - DAC steering switches put about 0.2 fC each on PD, so the step from 40
       to 39 fires OFF.
     - serious
     - Each bit steers with two nFETs whose gates swing between VSS and a
       quiet local line VH, so the conducting side stays saturated, carries
       little channel charge and serves as the bit's cascode. Half-size
       complementary dummies sit on OUT and on PD, and the channel is reset
       before the code returns to the base. Hand runs still show 16 to 46 aC
       per code step against the 20 aC budget, so the budget stays open.
     - channel bench, the staircase across 40 to 39 (vpr_step_mv against
       vpr_kick_mv) and the return under reset; signoff/pending
       (dac_code_step_charge)
   * - R7
     - Switching the DAC's gate line onto VBN_OFF at test-mode entry pulls
       the OFF bias down for about 70 us.
     - moderate
     - The DAC units stay biased in both modes and park on DUMP, and the
       saturated steering device of each bit serves as its cascode. No bias
       line is switched.
     - channel bench, the test-mode entry window
   * - R8
     - The mismatch budget left out the nFET mirrors that set IDIFF and the
       ON load.
     - moderate
     - Those mirror devices have W L of 10 um2 or more.
     - mismatch bench, 30 samples
   * - R9
     - The CPU budget misses its aim on 2 cores.
     - moderate
     - A mismatch bench of one ngspice run per sample (three light ramps in
       place of a bisection), faults aimed at short benches, and every bench
       time recorded.
     - the bench times in the README
   * - S1
     - The threshold, latency and disturbance rows are bound on extracted
       transistors, but a configuration of kind models judges schematics.
       1 fF from a reset line to FG would move VDIFF by about 90 mV and no
       schematic row would see it.
     - serious
     - These rows stay on the pending list until the drawn core is extracted
       and the threshold, latency and disturbance benches run on the whole
       channel with that core at all three corners.
     - signoff/pending (extracted_core)
   * - S2
     - With DUMP at VDDA a dumped bit's common node rests near 1.1 V, so
       steering it onto PD (near 0.5 V) dumps about 0.5 fC per bit. The
       channel row counted events, not trip codes.
     - serious
     - DUMP is held by a regulated replica of the photoreceptor input (the
       input device at a tenth of its current, its cascode and a feedback
       nFET), within 0.7 mV of PD in hand runs. The channel bench checks that
       ON trips at codes 46 to 50 and OFF at codes 34 to 30, and that nothing
       trips before.
     - channel bench, windows codes_41_45 to codes_34_30
   * - T6
     - RESET bypassed the reset timer, so a one-cycle channel_reset after ON
       at code 48 ended before the photoreceptor's return to code 40 and the
       unsettled FG had passed, and OFF fired.
     - serious
     - RESET sets a latch that only timer expiry clears, and recharges the
       timer for about the first microsecond, so every forced reset lasts a
       full width from its own edge.
     - forced_reset bench, event_errors at every corner
