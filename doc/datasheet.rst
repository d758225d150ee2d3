.. ===========================================================================
.. datasheet.rst   gulpix temporal-contrast event channel
.. ===========================================================================

=======================================
gulpix temporal-contrast event channel
=======================================

1 Function
==========

gulpix is one temporal-contrast event channel for an event-based vision
sensor on IHP SG13G2, after the DVS half of the DAVIS pixel. A logarithmic
photoreceptor holds the photodiode node PD at a fixed voltage and turns the
photocurrent into a voltage VPR that changes by UT/kn per e-fold. A source
follower buffers VPR onto C1 of a switched-capacitor differencing amplifier
with a gain of -20, whose output VDIFF feeds an ON and an OFF comparator.
When the light has risen or fallen by about 20 % since the last reset, ON or
OFF fires, and a self-timed loop resets the differencer, which stores the new
level. Each event is one pulse on ON or OFF, as long as the reset.

The thresholds are ratio-referenced. Each comparator is a pFET built from the
same 0.75/1.5 um unit as the differencer's pFET MDP and loaded by a fixed
fraction of the differencer current, so ln(1 + T) = ln(r) / (A kp) holds no
UT and no trim is needed over temperature. The photoreceptor is
Miller-compensated by an 85 fF cap_cmim from VPR to PD. The reset lasts
about 24 time constants of FG's settling in reset (section 4.2), and its
width comes from IB_RST, a fixed fraction of the differencer current, so
it tracks that settling at every corner.

The channel is built for an array. The quiet rail VDDA feeds only the
photoreceptor, follower, differencer, comparators and bias diodes, and a
switching rail VDDR at the same voltage feeds the reset loop, the level-up
shifters and the DAC. Every bias line carries static loads only, and the
reset loop has a line of its own. The reset loop, with its power-on state,
is drawn into the core with the rest of the in-pixel channel, so the drawn
core (87.2 x 75.2 um, 6560 um2) is the pixel's event channel and the DAC,
the bias block and the level-up shifters are the periphery that an array
shares. The reset loop's input stage is placed beside the comparators, so
their outputs CON and COFF carry only 2.5 and 3.6 fF (extraction of the
core at commit 8cca872, whose shapes are those of section 4), and the
reset loop's long tracks carry the stage's rail-to-rail outputs.

In test mode a 6-bit binary-weighted current-steering DAC with a 25 pA LSB
sinks code x 25 pA from PD, so a tester can step the photocurrent from a
code-40 base (1 nA) without light and find both thresholds. The DAC units
stay biased in normal mode and park on a replica node DUMP, so TEST moves
only switches. The sequencer gulpix_seq runs that search at 10 MHz, and
scripts/thresholds.py turns its codes into datasheet thresholds.

Every analog device is sg13_hv_nmos or sg13_hv_pmos and every capacitor a
cap_cmim. The photodiode is not part of the IP; the benches model it as a
current source beside 100 fF.

2 Ports
=======

The ports of the channel's top subcircuit gulpix (circuits/gulpix.sp) are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Type
     - Function
   * - VDDA
     - supply
     - 1.8 V quiet analog rail (photoreceptor, follower, differencer,
       comparators, bias diodes)
   * - VDDR
     - supply
     - 1.8 V switching analog rail (reset loop, level-up shifters, DAC)
   * - VDDD, VSS
     - supply
     - 1.2 V logic, common ground and substrate
   * - PD
     - analog
     - photodiode cathode; the photocurrent flows out of PD to VSS
   * - PRD
     - analog
     - feedback transistor drain, tied to VDDA
   * - IB_PR
     - bias
     - 20 nA drawn out of the pin
   * - IB_SF, IB_DIFF, IB_ON, IB_OFF
     - bias
     - 10, 20, 10 and 10 nA driven into the pins
   * - IB_RST
     - bias
     - 5 nA driven into the pin, a quarter of IB_DIFF
   * - TEST
     - VDDD input
     - DAC switched onto PD
   * - CODE0 to CODE5
     - VDDD input
     - DAC code, CODE0 the LSB
   * - RESET
     - VDDD input
     - resets the differencer for at least one reset width and for as long
       as it is held, with no event; not needed after a fast supply ramp,
       held through a slow one (section 3.1)
   * - ON, OFF
     - VDDD output
     - one pulse per event, one reset width long (25 to 28 us at the
       sign-off corners, section 4.2), longer when RESET arrives during it

The ports of the sequencer gulpix_seq (rtl/gulpix_seq.sv) are listed in the
following table. Every output is a register, cleared by rst_n.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - starts a search while the sequencer is idle
   * - base_code[5:0]
     - input
     - base code, 40 for 1 nA, taken at start
   * - on_event, off_event
     - input
     - the channel's ON and OFF outputs, synchronised by two flip-flops
   * - test, code[5:0], channel_reset
     - output
     - the channel's TEST, CODE and RESET inputs
   * - on_code[5:0], off_code[5:0]
     - output
     - codes at which ON and OFF tripped
   * - on_found, off_found
     - output
     - the search found an ON (OFF) event before code 63 (code 0)
   * - done
     - output
     - the search has ended, held until the next start

3 Operating conditions
======================

The channel is specified over the conditions in the following table. The
sign-off corners are typical (tt, 1.8 V, 1.2 V, 27 C), slow_cold (ss,
1.62 V, 1.08 V, 0 C) and fast_hot (ff, 1.98 V, 1.32 V, 70 C), with the MIM
and resistor corners set with the transistors and VDDR equal to VDDA.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - VDDA, VDDR
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - VDDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Photocurrent for the stability rows
     - 10 pA
     - 1 nA
     - 10 nA
   * - Bias currents IB_PR, IB_SF, IB_DIFF, IB_ON, IB_OFF, IB_RST
     -
     - 20, 10, 20, 10, 10, 5 nA
     -
   * - Sequencer clock
     -
     - 10 MHz
     -

3.1 Power-up
------------

The power-on latch is set by a fast rise of VDDR, so the channel needs no
RESET after a fast supply ramp (10 us in the startup bench). A slow ramp
leaves the latch clear and the channel fires events while the rails rise,
so RESET must then be held until the supplies are up. Once set, the latch
holds the differencer in reset with both event latches clear, and runs the
reset timer on a fifth of its current. The first expiry clears it, 150 to
192 us after a 10 us ramp of the supplies and bias currents begins, and the
channel is then idle with no event pending. While set, the latch also opens
the pull-down of the forced-reset latch, so the reset is forced whatever
charge that latch kept through a dip of the rails. After a 20 us dip of
VDDA and VDDR to 0 V with 1 us edges and VDDD held, and after a 140 us cycle
of all supplies with 10 us edges, each with RESET low throughout, the
channel came back by itself and fired ON 9.7 to 10.5 us after a +50 % step
at 1 nA 400 us later (power_return bench, section 4.1). That opening acts
only while the power-on latch is set, so it leaves a slow ramp as it was;
no slow ramp has been run since it was added. RESET may be held through the
ramp and released at any time. A RESET released as the ramp ends gave no
event at any corner, and the channel was idle 158, 192 and 150 us after the
ramp began at typical, slow_cold and fast_hot (startup bench, extracted
core, CI run of commit 6ded272, section 4). The test current reaches 1 LSB
of its final value 263 to 364 us after the ramp (dac_startup bench, same
run), so test mode can be entered 0.4 ms after power-up.

3.2 Supplies
------------

VDDA is the reference of the thresholds. The comparators and MDP are
referred to it while C1 refers FG to VSS through the follower, so a slow
change of VDDA after a reset reads as a change of light. The figures in the
following table were printed by the supply and disturbance benches on the
extracted core in the CI run of commit 6ded272 (section 4). A negative
contrast reads as less light.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Contrast per millivolt of a slow VDDA rise
     - -4.20 %
     - -4.72 %
     - -3.67 %
   * - Contrast from a 10 mV, 1 ns VDDR step
     - 0.032 %
     - 0.032 %
     - 0.029 %
   * - Contrast from a 100 mV, 1 ns VDDD step
     - 0.0024 %
     - 0.0037 %
     - 0.00031 %

VDDA must therefore stay within about 0.2 mV for each percent of contrast
that an application can spare between two resets of a pixel, and a rise of
6 mV fires OFF at every corner. Every load that switches draws from VDDR
instead, whose steps reach the sensitive nodes only through the gates of
the reset switch and the DAC switch, and the reset loop, the DAC and the
level-up shifters keep n-wells of their own on VDDR.

3.3 Leakage
-----------

After a reset FG floats, and junction leakage into it drifts VDIFF towards
one of the comparators' trips, about 0.05 mV/ms for each femtoampere. The
leak bench, which runs with no shunt on any node, at reltol 1e-5 and on the
Sparse solver, printed the figures in the following table on the extracted
core (CI run of commit 6ded272, section 4).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Drift of VDIFF at 1 nA
     - +0.0111 mV/ms
     - +0.0046 mV/ms
     - -0.252 mV/ms
   * - ON and OFF trips from the released level
     - -96 / +122 mV
     - -91 / +108 mV
     - -108 / +143 mV
   * - Unprovoked events
     - 0.092 Hz
     - 0.042 Hz
     - 2.33 Hz

At fast_hot the drift is the p+ junction of the reset switch, about 5 fA,
which is drawn at the smallest diffusion the rules allow, and it gives one
ON event about every 0.43 s, against the 1 Hz aim of the stretch row. At
typical and slow_cold the figure is still of the order of the simulator's
own drift and not a measurement of the leakage. On the circuit of commit
9e18c0c the KLU solver read -0.038 mV/ms at typical, and +2.16 mV/ms at slow_cold, where no
operating point converged at reltol 1e-5, while fast_hot moved by 11 %
between the two solvers (run of the sign-off rows and hand runs of its deck
at commit 9e18c0c, failure note 1.55). On an earlier core, the sign-off
reltol of 1e-4 in place of 1e-5 had moved typical from -0.041 to
-0.018 mV/ms and slow_cold from +0.020 to +0.183 mV/ms, and fast_hot by
2 % (CI runs of commits 5486945 and 93cd90c). Junction leakage at 27 C and
0 C is far smaller than at 70 C, so the channel's own rate there is likely
below the printed one. How much of the printed drift is the simulator's was
not separated.

4 Results
=========

Every figure of this section comes from the CI run of commit 6ded272, one
whole run of .ci/run in a clean clone on 2026-12-24, that is `signoff run`
of signoff/gulpix.toml and signoff/gulpix_core.toml, which both ended in
SIGNOFF PASS, unless it names another run. The source column says
"extracted core" where the bench ran the drawn core's C-only extraction,
reset loop included, with the DAC, bias block and level-up shifters as
schematics, "schematic" where the bench ran no drawn block, "model" where
the figure was judged on the real-number model fitted at that corner,
"logic" for the sequencer's Icarus testbenches and "routed" for its
OpenROAD flow.

4.1 Rows of the specification
-----------------------------

The rows of the specification are listed in the following table, with
the project's own rows latency_on_short and latency_off_short beside the
latency rows. Those two hold the latency to the level of the channel
before its reset loop was drawn, and power_return_latency holds the
channel's return from a dip or a cycle of its supplies (section 3.1). The DAC rows are at 70 C at the typical
process corner, the mismatch row is judged at typical, and the DNL row is
a stretch row that gates nothing. The differencer's loop is opened at the
top plate of C2 while MDP's gate-drain overlap stays closed, so its margin
is that of the loop through C2 alone. The flow times the routed sequencer
at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) library corners in
one run, so its rows have one figure.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source
   * - ON threshold at 1 nA
     - +15 to +25 %
     - +19.25 %
     - +19.85 %
     - +19.25 %
     - extracted core
   * - OFF threshold at 1 nA
     - -15 to -25 %
     - -19.85 %
     - -19.15 %
     - -20.75 %
     - extracted core
   * - ON threshold sigma, 30 samples
     - at most 3 %
     - 0.62 %
     - 
     - 
     - extracted core
   * - Latency, +50 % step to ON
     - at most 100 us
     - 9.84 us
     - 9.72 us
     - 10.49 us
     - extracted core
   * - Latency to ON, latency_on_short (project's own)
     - at most 11 us
     - 9.84 us
     - 9.72 us
     - 10.49 us
     - extracted core
   * - Latency to ON 400 us after a 20 us dip of VDDA and VDDR / a 140 us
       cycle of all supplies, RESET low, power_return_latency (project's own)
     - at most 100 us
     - 9.82 / 9.83 us
     - 9.71 / 9.72 us
     - 10.46 / 10.46 us
     - extracted core
   * - Latency, -50 % step to OFF
     - at most 100 us
     - 15.84 us
     - 14.80 us
     - 17.31 us
     - extracted core
   * - Latency to OFF, latency_off_short (project's own)
     - at most 18 us
     - 15.84 us
     - 14.80 us
     - 17.31 us
     - extracted core
   * - Disturbance, 100 mV 1 ns VDDD step
     - at most 5 %
     - 0.0024 %
     - 0.0037 %
     - 0.00031 %
     - extracted core
   * - Events from that step
     - 0
     - 0
     - 0
     - 0
     - extracted core
   * - Power, 1 nA, no events
     - at most 300 nW
     - 249.8 nW
     - 
     - 
     - extracted core
   * - DAC INL at 70 C, 30 samples
     - at most 1 LSB
     - 0.33 LSB
     - 
     - 
     - schematic
   * - DAC smallest step at 70 C (monotonic)
     - at least 0
     - 0.38 LSB
     - 
     - 
     - schematic
   * - DAC DNL at 70 C (stretch)
     - at most 0.25 LSB
     - 0.62 LSB, missed
     - 
     - 
     - schematic
   * - Wrong or missing events, channel bench
     - 0
     - 0
     - 0
     - 0
     - extracted core
   * - Photoreceptor phase margin, 10 pA / 1 nA / 10 nA
     - at least 45 deg
     - 90.1 / 82.7 / 56.3 deg
     - 90.1 / 83.1 / 57.2 deg
     - 90.1 / 82.2 / 55.2 deg
     - extracted core
   * - Differencer phase margin
     - at least 45 deg
     - 111.6 deg
     - 112.6 deg
     - 110.7 deg
     - extracted core
   * - DUMP loop phase margin
     - at least 45 deg
     - 56.2 deg
     - 56.8 deg
     - 55.6 deg
     - extracted core
   * - Start-up from a 10 us supply ramp
     - at most 1000 us
     - 157.9 us
     - 191.5 us
     - 150.1 us
     - extracted core
   * - Model against transistors, ON threshold
     - at most 2 %
     - 0.07 %
     - 0.18 %
     - 0.17 %
     - model and extracted core
   * - Sequencer ON threshold against a step
     - at most 2.5 %
     - 0.43 %
     - 0.92 %
     - 0.33 %
     - model
   * - Sequencer testbench failures
     - 0
     - 0
     - 
     - 
     - logic
   * - Unknown sequencer outputs after reset
     - 0
     - 0
     - 
     - 
     - logic
   * - Setup slack, 5 % derate
     - at least 0 ns
     - 78.12 ns
     - 
     - 
     - routed
   * - Hold slack, 5 % derate
     - at least 0 ns
     - 0.114 ns
     - 
     - 
     - routed
   * - Routing and DRC violations
     - 0
     - 0
     - 
     - 
     - routed

The ON threshold has a sigma of 0.67 % at slow_cold over 26 of the 30
samples, 4 of which did not run through there, and 0.54 % at fast_hot, and
the OFF threshold 0.39, 0.40 and 0.37 % at typical, slow_cold and fast_hot
(make mismatch-corners JOBS=8, signoff sim of the mismatch bench at
fast_hot and make mismatch-off JOBS=8 at commit 2cdf30c, extracted core
before the shapes of 8cca872; README section 2.4). Every sample lies inside
the limits of its row. The lightless test of the channel bench, run by the
sequencer itself, read the codes in the following table in the CI run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - ON code from a base of 40
     - 48
     - 49
     - 48
   * - OFF code from a base of 40
     - 31
     - 32
     - 31
   * - ON threshold from the codes
     - +18.75 %
     - +21.25 %
     - +18.75 %
   * - OFF threshold from the codes
     - -21.25 %
     - -18.75 %
     - -21.25 %

Each code is the first beyond the step threshold of the first table of this
section, except ON at slow_cold and OFF at typical, where that code lay only
0.15 % of contrast beyond the threshold and the next code was recorded.

4.2 Model
---------

The model (model/gulpix_model.sv) follows the channel's equations: the
photoreceptor's log conversion with a second-order response whose natural
frequency and damping scale with the photocurrent, a right-half-plane zero
from Cm, the follower's gain and lag, the differencer's gain and time
constant, FG's coupling and settling during reset, the ON and OFF trip
voltages from the reset level, the reset offset, width and release delay,
and the DAC's bit weights. The model and sequence benches fit every
parameter at the corner from short runs of the blocks (the core extracted),
so no parameter is carried over from another run. The parameters that the
model bench fitted in the run of this section are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - VPR per e-fold of photocurrent
     - 32.24 mV
     - 29.18 mV
     - 37.48 mV
   * - Photoreceptor natural frequency, 1 nA
     - 190 kHz
     - 201 kHz
     - 172 kHz
   * - Photoreceptor damping, 1 nA
     - 1.71
     - 1.79
     - 1.61
   * - Follower gain
     - 0.794
     - 0.798
     - 0.784
   * - Differencer gain
     - -20.12
     - -20.35
     - -19.77
   * - Differencer time constant
     - 4.47 us
     - 4.10 us
     - 5.15 us
   * - Settling time constant of FG in reset
     - 1.09 us
     - 1.06 us
     - 1.18 us
   * - Reset level of VDIFF
     - 1.312 V
     - 1.034 V
     - 1.622 V
   * - Reset offset
     - -8.3 mV
     - -5.3 mV
     - -11.4 mV
   * - ON trip from the reset level
     - -98.8 mV
     - -90.3 mV
     - -112.8 mV
   * - OFF trip from the reset level
     - +104.2 mV
     - +94.7 mV
     - +120.8 mV
   * - Reset width
     - 26.6 us
     - 25.7 us
     - 28.0 us
   * - Release delay after RESET falls
     - 1.93 us
     - 2.22 us
     - 2.18 us
   * - DAC LSB (bit 0)
     - 25.48 pA
     - 25.27 pA
     - 25.69 pA

The model's ON threshold for a photocurrent step was +19.18, +19.67 and
+19.08 % against +19.25, +19.85 and +19.25 % for the transistors. Both
searches bisect to 0.1 % of contrast, which bounds how well the agreement
can be read. The fault cm_too_small (Cm entered as 20 fF) moved the fitted
damping at 1 nA from 1.71 to 0.70 and at 10 nA from 0.64 to 0.31 (hand run
of the sequence bench at typical with the patch applied, at commit
ff6c6de), and the photoreceptor_stability row failed it with 32.96 deg at
fast_hot and 10 nA in the run of this section.

Records too long for CI ran on the model by make model-records at commit
ff6c6de, with parameters fitted at typical, and were not repeated after the
reset loop was drawn into the core. The ON and OFF thresholds of the model
are +19.28 % and -19.96 % from 10 pA to 10 nA (-20.06 % at 10 pA), flat by
construction because the model has one log slope, fitted near 1 nA. Its
64-code DAC transfer has an INL of 0.0014 LSB, because the bit weights are
fitted without mismatch. The sequencer against the model found both codes
from every even base code of 8 to 52 within half an LSB of the step
threshold. The ON error exceeded 2.5 % at bases of 10 (4.28 %) and 16
(2.60 %), where half an LSB is 5 and 3.1 % of contrast, and was at most
1.88 % from a base of 18 up, so the test mode needs a base of 18 or more
(about 0.45 nA).

4.3 Sequencer
-------------

gulpix_seq synthesises to 348 kit cells (69 flip-flops, 6034 um2 of cells)
and is placed and routed by the kit's stock OpenROAD flow on a die of
166 x 166 um (flow/). Its worst setup slack is +78.1 ns at the slow library
corner and its worst hold slack +0.114 ns at the fast one, with a 5 %
derate, and detailed routing leaves no violation. The flow took 222 s in
the run of this section. The routed block is shown in seq_routed.png.

.. image:: seq_routed.png
   :width: 50 %

5 Test mode
===========

A tester measures both thresholds without light by running gulpix_seq at
10 MHz with a base code of 40, which gives 1 nA. The sequencer works through
the steps below, and its timing parameters are listed in the table after
them.

#. On start it raises test, applies the base code and asserts channel_reset.
   The reset is held for RESET_CYCLES, longer than the photoreceptor's
   settling plus eight differencer time constants at every corner.
#. It releases channel_reset with the base still applied and waits
   SETTLE_CYCLES. The reset loop ends a forced reset only after its own
   timer has expired and a slew-limited release edge, so the differencer
   stores the base level before anything moves. Events are not captured
   during this time.
#. It steps the code up one LSB every DWELL_CYCLES until an ON event is
   captured or the code has dwelt at 63, and records that code as on_code.
#. It asserts channel_reset LEAD_CYCLES before it returns the code to the
   base, so the return step lands on a differencer held in reset, holds
   the reset for RESET_CYCLES, releases it and waits SETTLE_CYCLES.
#. It steps the code down one LSB every DWELL_CYCLES until an OFF event is
   captured or the code has dwelt at 0, and records off_code.
#. It asserts channel_reset, drops test and the code under reset, releases
   the channel in normal mode and raises done.

An event is taken from its two-flop synchroniser on its rising edge, and is
judged against the code and the search window of the cycle in which it
arrived. start is sampled only while the sequencer is idle, so it should be
a pulse. Held high, it starts a new search as soon as done rises.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 48

   * - Parameter
     - Cycles
     - Time
     - Bound
   * - RESET_CYCLES
     - 1000
     - 100 us
     - eight differencer time constants take at most 41 us (fast_hot,
       section 4.2), which leaves the photoreceptor over 50 us to settle
   * - SETTLE_CYCLES
     - 1000
     - 100 us
     - the release ends at most 2.2 us after channel_reset falls
       (section 4.2)
   * - DWELL_CYCLES
     - 1000
     - 100 us
     - the channel bench reads the codes of the step thresholds with it,
       within one code, at every corner (section 4.1)
   * - LEAD_CYCLES
     - 20
     - 2 us
     - channel_reset closes the reset switch before the code moves

scripts/thresholds.py turns the codes into thresholds. The ON code is the
first code that tripped, so the staircase's threshold lies within the LSB
below it, and the OFF threshold within the LSB above the OFF code. The
thresholds from the codes of the channel bench lay within 1.40 % of
contrast of the step thresholds (section 4.1). The script reports the
middle of the LSB, which bounds its error against the staircase's threshold
to half an LSB (1.25 % at a base of 40)::

    T_on  = (on_code  - 0.5) / base - 1
    T_off = (off_code + 0.5) / base - 1

    python3 scripts/thresholds.py --base 40 --on 48 --off 31
    on_pct = 18.750
    off_pct = -21.250

6 Curves
========

The curves below are drawn by doc/plots.py (make curves) from the run
folder of the run of section 4.

The thresholds over the corners, on the extracted core, are shown in the
following figure, with the limits dashed.

.. image:: thresholds_corners.png

The change of VPR and VDIFF over a +50 % step at 1 nA, from the latency
bench at each corner, is shown in the following figure. ON fires as VDIFF
falls through its trip, and the event's reset brings VDIFF back to its
reset level.

.. image:: step_response.png

The DAC's transfer and endpoint INL at 70 C over 30 mismatch samples, from
the dac bench (schematic), are shown in the following figure.

.. image:: dac_inl.png

The sequencer's trace in the channel bench at typical is shown in the
following figure: the code steps from the base of 40 until ON fires at 48,
returns to the base under reset, and steps down until OFF fires at 31.

.. image:: sequencer_trace.png
