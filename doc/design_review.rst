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
S2. The first landing was then reviewed from its netlists and from single
bench runs, which added T1 to T8, and the repairs of that review added U1 to
U4. The model, the sequencer and its flow added V1 to V6. The signed-off
channel was then reviewed as an array would use it, from its netlists and the
waveforms of a whole sign-off run, which added W1 to W7. The array-ready pixel,
with its reset loop drawn, was read the same way and added X1 to X6. Runs
that dipped and cycled the supplies added Y1, a reading of the ports
tables and the power-up section against the circuit added Y2, and a check
of the core's Vmim cuts against TV1.d added Y3. The following
table gives each finding, its severity, the fix, and the bench or run that
covers it. Figures quoted as covering a finding are printed by that bench in every
sign-off run.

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
     - A Miller capacitor Cm (cap_cmim) from VPR to PD splits the poles.
       It is 85 fF since T1.
     - stability bench, pr_margin_deg at every corner; channel bench,
       event_errors over the light steps
   * - R2
     - The overlap of MDP sits across C2, so a wide MDP lowers the gain from
       20 to near 10 and doubles the thresholds.
     - serious
     - C2 counts every capacitance from FG to VDIFF. MDP is W/L = 12 at
       L = 1.5 um (about 3.7 fF of overlap). C1 and C2 are 46 and 2 units of
       one 8.3 fF cap_cmim, sized for a closed-loop gain of 20 on the
       extracted core (U2).
     - threshold bench at every corner; diff_gain, printed by the
       disturbance bench at every corner
   * - R3
     - A reset offset of 10 mV at VDIFF is 2 to 2.6 % of contrast, and a
       half-size dummy beside a minimum switch breaks the width rule.
     - serious
     - A 0.30/0.40 um pFET switch released by a slow edge. The dummy of the
       plan was built and then removed (U1). The typical offset is absorbed
       in r_on and r_off.
     - threshold bench at every corner; reset_offset_mv, printed by the
       latency bench at every corner
   * - R4
     - A reset of 2 to 10 us leaves FG unsettled after an OFF event, and the
       channel then fires ON and OFF in turn.
     - serious
     - The reset width comes from IDIFF and a cap_cmim in a current-starved
       delay, so it tracks the differencer's time constant.
     - channel bench, event_errors; reset_width_us, printed by the latency
       bench; fault short_reset_delay, caught by the forced_reset row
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
     - The core is drawn by layout/core.py and listed with its layout in
       signoff/gulpix.toml, so every bench that includes circuits/core.sp
       runs its C-only extraction at all three corners.
     - threshold, latency, disturbance and channel benches on the extracted
       core; signoff/gulpix_core.toml (DRC, LVS, extraction)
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
   * - T1
     - With Cm of 20 fF the photoreceptor held 64 deg at 1 nA but 33.6 deg
       at 10 nA, and a +50 % step at 1 nA overshot VPR by about 8 %, which
       put the step thresholds about 1.5 % below those of slow code steps.
     - serious
     - Cm of 85 fF (7.5 um square). The loop holds 55 deg or more at 10 nA
       and over 80 deg at 1 nA at every corner, with no overshoot.
     - stability bench, pr_margin_deg at 10 pA, 1 nA and 10 nA at every
       corner; core_loop row of signoff/gulpix_core.toml at 10 nA
   * - T2
     - The ON pFET (0.45/8 um) did not track MDP (18/1.5 um), because the
       kit's hv pFET scales its threshold and its temperature drift with W
       and L. ON read +18.8 to +22.7 % over the corners while OFF moved 0.6 %.
     - serious
     - MDP, the OFF pFET and the ON pFET are built from one 0.75/1.5 um unit
       (24 in parallel, 16 in parallel, 9 in series), side by side in one
       orientation in the layout.
     - threshold bench at every corner; make mismatch-corners (outside CI)
   * - T3
     - VDDD reached only the level shifters, which the drawn core did not
       hold, so an extracted disturbance run would see no rail beside VPR or
       FG.
     - serious
     - The two level-down shifters are part of gulpix_core, so VDDD, ON and
       OFF cross the tile and their coupling is extracted.
     - disturbance bench on the extracted core at every corner
   * - T4
     - The first landing took 10 260 CPU s, two thirds in the mismatch
       bisection, and the extracted core slows every run.
     - serious
     - One ngspice run per mismatch sample (three exponential ramps
       extrapolated to zero rate), which agrees with the bisection within
       0.25 % at every corner.
     - the bench times in the README
   * - T5
     - A reset line over FG couples only the part of its edge after the
       switch opens, about 1 % of contrast per fF, so such a layout fault
       stays inside the limits, and a bench that probes an unlabelled inner
       net is voided rather than failed.
     - serious
     - VPR, VSF, FG and VDIFF are ports of the core and labelled in its top
       cell. The planted layout fault (Cm's top plate left without its
       TopVia1) is caught by LVS.
     - fault cm_via_missing in signoff/gulpix_core.toml
   * - T6
     - RESET bypassed the reset timer, so a one-cycle channel_reset after ON
       at code 48 ended before the photoreceptor's return to code 40 and the
       unsettled FG had passed, and OFF fired.
     - serious
     - RESET sets a latch that only timer expiry clears, and recharges the
       timer for about the first microsecond, so every forced reset lasts a
       full width from its own edge.
     - forced_reset bench, event_errors at every corner
   * - T7
     - A core that joins VFB to VPR and VC2 to VDIFF inside has no node at
       which a loop can be opened, so the stability bench would run
       schematics that have lost their wire loads.
     - moderate
     - VFB and VC2 are pins of the core that the top level joins to VPR and
       VDIFF. The stability bench opens both loops on the extracted core.
     - stability bench at every corner
   * - T8
     - If the sequencer releases channel_reset and steps from 40 to 41 in
       one cycle, the differencer stores code 41 and ON reads 23.75 %.
     - moderate
     - The release happens with the base applied, and events are captured
       only after SETTLE. The reset loop itself never ends a forced reset
       before its timer (T6).
     - logic bench (SETTLE and dwell cases); tests/test_release_step.py,
       a listed miss (V3)
   * - U1
     - The half-size reset dummy on FG took back a whole channel charge that
       grows with VDDA, while the slowly released switch gave most of its
       own to MDP. The reset offset read +0.9, +3.3 and +9.8 mV at
       slow_cold, typical and fast_hot on the extracted core, a spread of
       1.7 % of contrast against the plan's 2.5 mV.
     - serious
     - The dummy is removed. The switch's remaining overlap charge gives
       -1.5 to -3.7 mV over the corners in hand runs of the extracted core.
     - reset_offset_mv of the latency bench at every corner
   * - U2
     - The kit's post-layout MOS model (pre_layout=0) takes overlap and
       fringe capacitance from MDP that the C-only extraction does not give
       back, so C2 shrank and the closed-loop gain read -21.2 on the
       extracted core with 49 units in C1.
     - moderate
     - C1 is 46 units. The ON stack (9 units) and the OFF pFET (16 units)
       then centre both thresholds near 20 %.
     - diff_gain of the disturbance bench; threshold bench at every corner
   * - U3
     - After a forced reset longer than the timer, the timer is recharged
       from ground as the reset ends, and its mirror kicks VBN_DIFF by about
       3 mV while the switch opens. The offset then depended on mismatch, and
       the ON sigma at fast_hot was 1.70 % against 0.85 % at slow_cold.
     - moderate
     - A 1 pF cap_cmim on VBN_DIFF holds the line through the release edge.
     - make mismatch-corners (outside CI); reset_offset_mv of the latency
       bench
   * - U4
     - A clean-clone run of .ci/run at commit 0774ec2 took 1903 s, over the
       aim of 30 minutes on 8 cores. The threshold search spent 11 trials
       on each polarity, two of them on the ends of its bracket, and the
       planted reset-timer fault reran the 3.3 ms channel bench at every
       corner.
     - moderate
     - The search tries an end of its bracket only if it closes on it, and
       its bracket of 8 to 33 % closes in 8 trials. The fault is aimed at
       the forced_reset row, whose bench runs 450 us and which it fails
       with a 2.8 us forced reset at typical.
     - the run times in the README; tests/test_threshold.py
   * - V1
     - The first cut of gulpix_seq judged an event's edge, which leaves the
       two-flop synchroniser two cycles late, against the state and code of
       its own cycle. An event in the last two cycles of SETTLE read as a
       trip at the first step, and one at the end of a dwell was recorded
       against the next code (10 failures in the logic bench).
     - serious
     - The code and the stepping window are delayed by the same two cycles
       and each edge is judged against them (failure note 1.33).
     - logic bench, cases SETTLE_END and DWELL_END
   * - V2
     - A base code of 63 wrapped to 0 at the first up step, and a base of
       0 to 63 at the first down step.
     - minor
     - That search ends when SETTLE ends, with its found flag low (failure
       note 1.34).
     - logic bench, searches from bases 63 and 0
   * - V3
     - T8 assumed that a first step taken with the release is stored. The
       reset loop opens the switch 0.70 us after RESET falls (fitted at
       typical), while the photoreceptor and follower need several
       microseconds to move, so the stored level stays near code 40. A
       sequencer patched to step with the release read ON at code 48 on
       the extracted core at typical (hand run of the channel bench) and on
       the model, the same as the sequencer as built.
     - none
     - None needed. The sequencer keeps its SETTLE, and the test that
       expects the misreading stays as a listed miss.
     - tests/test_release_step.py (expected to fail, kept); hand run of the
       channel bench at typical with the patch of that test
   * - V4
     - d_cosim's default 1 ns output delay gave "time reversal" errors in
       the Icarus shim, and a bridge edge reached in one long analog step
       stopped the solver with a time step too small on IB_PR.
     - moderate
     - Outputs leave the co-simulation 1 us after they change, and a marker
       output toggles 20 ns ahead of every change, so the solver has a
       breakpoint before each edge (failure note 1.35). The clock runs
       inside the co-simulation and adds no analog time points.
     - channel bench at every corner (time_points printed)
   * - V5
     - The model and the transistor search both bisect to 0.1 % of
       contrast, so model.on_error_pct cannot resolve less than about
       0.1 %, and at typical both closed on the same bracket.
     - minor
     - None. The limit is 2 %.
     - model bench at every corner
   * - V6
     - The flow's CTS hold repair stopped at its buffer limit while the
       0.5 ns clock uncertainty also applied to hold.
     - minor
     - The uncertainty applies to setup only.
     - flow bench (setup and hold slack with the 5 % derate)
   * - W1
     - With RESET held through a 10 us supply ramp, every channel fired once
       after the release (OFF at 41.5 us at typical). The timer had never
       been charged, so RESET got no timer width, and VSF was still slewing
       C1 down when the switch opened.
     - serious
     - The timer capacitor is referred to VDDR, so the timer is full at
       power-up, and a power-on latch holds the channel in reset with the
       event latches clear for a first timer run on a fifth of the current,
       140 to 170 us on the extracted core (failure notes 1.36 and 1.41).
     - startup_events row (startup bench, events after the release) at every
       corner; fault power_up_sink, caught by that row
   * - W2
     - One millivolt on VDDA moves VDIFF by about 4.5 % of contrast, and the
       reset loop's input inverters drew 0.8 to 1.4 uA from that rail as CON
       or COFF crossed mid-rail.
     - serious
     - A switching rail VDDR at the same voltage feeds the reset loop, the
       level-up shifters and the DAC, in n-wells of its own. VDDA feeds only
       the photoreceptor, follower, differencer, comparators and bias
       diodes, and the DAC's two copies of VBP_PR, which draw a steady
       current. Every bench drives each rail through 10 ohm.
     - vddr_disturbance and vddr_events rows (supply bench) at every corner;
       supply.vdda_pct_per_mv, printed at every corner for the datasheet
   * - W3
     - The fixture's 1e15 ohm shunt on every node reversed the leakage drift
       of FG, and the disturbance figure was that drift, not the response to
       the VDDD step.
     - serious
     - No shunt. The disturbance figure is the excursion over the 20 us after
       the step against the level just before it. A leak bench with no shunt
       prints the drift of VDIFF and the rate of unprovoked events. The
       reset switch's FG side is drawn at the smallest diffusion the rules
       allow. The operating points that the shunt had held are found with a
       nodeset on the DAC's start-up detector (failure note 1.38).
     - disturbance bench; leak.drift_mv_per_ms and leak.rate_hz, printed at
       every corner
   * - W4
     - The DAC's start-up charge source, a copy of VBP_PR, kicked that line
       by 1 mV when the charge stopped.
     - moderate
     - VH is charged through a long pFET switch from VDDR, which copies no
       bias line (failure note 1.40).
     - dac_test_entry row; hand runs of the startup bench (VBP_PR within
       50 uV after 20 us at three corners, schematic)
   * - W5
     - The reset loop's four switched mirrors hung on VBN_DIFF, held by 1 pF
       per channel, which an array would share and kick at every global
       reset.
     - serious
     - The reset loop has its own line from IB_RST (5 nA), so VBN_DIFF
       carries only the differencer's static sink, and the 1 pF is removed.
     - power row with IB_RST counted; reset_width_us of the latency bench;
       make mismatch-corners (outside CI)
   * - W6
     - Under a long RESET the event latch was cleared by the delayed RESET
       about 1 us in, so a pulse that the sequencer answered with
       channel_reset lasted 2.7 us instead of a reset width.
     - minor
     - Only timer expiry clears a set latch.
     - on_width_us of the forced_reset bench
   * - W7
     - The differencer's loop is opened at C2's top plate, while MDP's
       gate-drain overlap stays closed.
     - note
     - The stability bench and the reports give the margin as that of the
       loop through C2 alone.
     - stability bench (differencer_stability)
   * - X1
     - The drawn reset loop put 12.5 fF on CON and 15.9 fF on COFF, mostly to
       the shields of their long tracks, so the comparators' small overdrive
       currents took longer to flip them. Latency at typical rose from 9.3 to
       13.0 us (ON) and from 15.3 to 28.0 us (OFF).
     - serious
     - The reset loop's input stage sits at the drains of the comparator
       loads on VDDR, in n-wells of its own, so CON and COFF carry about
       2.5 and 3.6 fF. Only the rail-to-rail outputs SET_ON_B and SET_OFF_B
       cross the tile. The input inverters trip early on their own edge with
       smaller gates (failure notes 1.43 and 1.44).
     - latency_on_short (at most 11 us) and latency_off_short (at most
       18 us) at every corner, beside the locked latency rows
   * - X2
     - The ON sigma at typical rose from 0.60 to 0.93 % with no recorded
       cause.
     - moderate
     - Fixed-seed runs found one spread of about 0.8 %, set by the
       differencer's sink, the ON load, the pFET units and the IB_DIFF
       diode; the two figures were draws of it on different netlists. The
       sink and the IB_DIFF diode are now 4/16 um and the ON load and the
       IB_ON units 0.8/50 um, which gave 0.565 % over 30 samples at
       typical on the extracted core in the CI run of 73dd4b7, and 0.609
       and 0.508 % at slow_cold and fast_hot (failure note 1.45, README
       section 2.4). No capacitor was added to a shared bias line. Since
       3200dd5, whose extracted core numbers its devices afresh, the same
       seeds draw other offsets, and the CI run of 2cdf30c gave 0.662 %
       and that of 6ded272, on the same draws after the shapes of 8cca872,
       0.622 %.
     - on_mismatch (30 samples at typical); make mismatch-corners and make
       mismatch-off outside CI
   * - X3
     - The benches and faults took about 17 900 CPU seconds, and a whole
       run held to two cores took 8356 s, past a 2-hour CI limit.
     - serious
     - A budget of 9 000 CPU seconds for both configurations. The
       threshold, model, mismatch, leak, latency, startup, stability and
       other benches stop at their events or run fewer or shorter passes,
       each shown at one corner to move its figures by less than their
       resolution (README section 4.3), with no row, sample or corner
       dropped. The CI run of 73dd4b7 counted 11 350 CPU seconds, so the
       budget was still missed after three rounds. The CI run of 6ded272
       counted about 6010 s on a faster machine, about 12 100 s at the
       former speed, so it stays on the pending list (ci_time).
     - run times of the CI run (README section 4.1)
   * - X4
     - FG lies on the Metal5 bottom plates of the MIM array, which face the
       substrate, so 37 fF of its 59 fF goes to VSS.
     - note
     - Kept as drawn. The gain rows and the thresholds hold with it. A
       denser tile that puts the MIM over devices should put FG on the top
       plates and VSF on the bottom plates.
     - diff_gain, printed by the disturbance bench at every corner;
       threshold rows
   * - X5
     - A millivolt on VDDA is about 4 % of contrast, because MDP and the
       comparators are referred to VDDA while C1 holds FG to VSF.
     - note
     - Kept as a figure of the operating conditions in the datasheet. An
       nFET differencer and comparators referred to VSS would remove most
       of it, at the cost of the nFET's larger mismatch (7 against
       4.5 mV um), and were not taken up.
     - supply.vdda_pct_per_mv, printed at every corner
   * - X6
     - The layout script was turning into a router, with an exact search
       over column orders that is exponential in the number of columns.
     - note
     - The input stage and the resized loads are drawn by explicit
       placement, and CON and COFF left the channel planner, which did not
       grow. The search still orders the middle columns of two channels.
     - tests/test_layout.py
   * - Y1
     - After a supply dip with RESET low, the forced-reset latch returned
       clear while PON was set, so no event ever fired.
     - serious
     - An nFET on PON_B opens its pull-down while PON is set (failure note
       1.56).
     - power_return_latency
   * - Y2
     - The documents promised a fixed pulse under RESET, power-up without
       RESET on any ramp, and one unconditioned pulse width.
     - note
     - They now state RESET's restart, the fast ramp the power-on latch
       needs, and the width's corners.
     - datasheet section 3.1
   * - Y3
     - Vmim cuts of the power-on latch's cap had no TopMetal1 above them,
       and the dummies' cuts had 0.32 um of it around them, which the kit's
       decks do not check.
     - serious
     - A TopMetal1 pad on that cap and a wider band over the dummies
       (failure note 1.59).
     - tests/test_layout.py, every Vmim cut against TV1.d
