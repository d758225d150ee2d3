.. ===========================================================================
.. failures.rst   design failures met on the way, with cause and fix
.. ===========================================================================

=========================
gulpix design failures
=========================

1 Failures
==========

Each note gives what failed, the cause and the fix. The runs are hand runs of
the benches at one corner unless a note says otherwise.

1.1 Bias pins below 0.4 V at fast_hot
-------------------------------------

The IB_ON and IB_OFF diodes were first ten 1/10 um units. At fast_hot their
pins sat at 0.36 V, below the 0.4 V that a real bias generator needs. The
units are now 0.4/25 um (still 10 um2), which lifts the pins by about 65 mV.

1.2 Differencer open-loop gain near 300
---------------------------------------

With MDP at 12/1 um the differencer's open-loop gain was about 280, so the
closed-loop gain hung on a loop gain near 5 and moved with the corner. MDP
is now 18/1.5 um (same W/L, IC near 0.02), and the OFF pFET follows it to
16.5/1.5 um so that both keep one length. Its overlap of about 3.7 fF stays a
fifth of C2.

1.3 Closed-loop gain of 18.9 after the longer MDP
-------------------------------------------------

The larger gate of MDP added to the capacitance on FG and the gain fell from
19.7 to 18.9 at typical. C1 went from 384 fF to 408 fF.

1.4 Stability bench gave no loop gain for the differencer
---------------------------------------------------------

With the reset switch open, the operating point of FG was set by junction
leakage, which pulled FG tens of millivolts from VDIFF and left the loop gain
meaningless at some corners. A gate drive of a few hundred millivolts on the
switch held FG at one corner and lost it at the next. FG is now a port of the
differencer, and the stability bench holds it to VDIFF through 1 Tohm, which
is open above 10 Hz. Both injections had also been active in one AC run, so
the photoreceptor's response reached FG through C1. The bench now runs one
loop at a time.

1.5 Schmitt trigger on the reset timer stopped ngspice
------------------------------------------------------

The first reset timer fed its slow ramp into a Schmitt trigger, and ngspice
stopped with "timestep too small" as the ramp crossed the threshold. The
timer now drives a plain long inverter. The loop recharges the timer at
once, so the threshold is crossed only once per reset.

1.6 Reset latch stuck at mid-rail at fast_hot
---------------------------------------------

Gating the set with a ready signal, with a lockout between the two polarity
latches, let a latch end its own set pulse. At fast_hot it stayed at
mid-rail and the reset never ended. The clear (timer expiry or RESET_A) is
now held until RST has fallen near ground, and the lockout is gone.

1.7 Timer mirror kicked VBN_DIFF
--------------------------------

The timer mirror's drain collapsed while the reset switch was opening and
kicked VBN_DIFF by 3.6 mV, so VDIFF settled 12 mV low. The timer is now
started and stopped by RST, which leaves 0.4 mV.

1.8 Both event polarities at one trip
-------------------------------------

With the first solver options the channel fired ON and OFF at the same
instant at code 48 at slow_cold, and stopped with "timestep too small" near
a reset release at typical. Both were ngspice's charge tolerance on the
femtofarad nodes of the reset loop. chgtol=1e-16 is now in the sign-off
options and every corner runs clean.

1.9 Level shifter held the wrong state in DC runs
-------------------------------------------------

With 1 um pull-downs the level shifter failed its operating point in about a
tenth of the DAC codes at some mismatch seeds. The pull-downs are now 2 um.

1.10 DAC units of 11 um2 were not monotonic
-------------------------------------------

One of eleven mismatch seeds at 70 C gave a negative step. The units are now
0.75/33 um (25 um2), and no instance holds more than four units, because the
kit applies its width and length error once per instance and not divided by
the square root of m.

1.11 Steering switches put 0.1 to 0.4 fC onto PD
------------------------------------------------

Plain 0.3/0.45 um steering switches with half-size dummies put -126 aC onto
PD at the step from 40 to 39 and +396 aC at the step back, because a switch
sends a different share of its channel charge to OUT when it turns on and
when it turns off. The steering gates now swing between VSS and a local line
VH, so the conducting device stays saturated with little channel charge.

1.12 A diode could not hold DUMP at the PD level
------------------------------------------------

A diode-connected replica within the power budget moved about 25 mV with
the 1.6 nA of dumped current. DUMP is now a regulated replica of the
photoreceptor input. Its first Miller capacitor of 20 fF let the loop ring at
full dump current, and 100 fF damps it. A stack of ten pFETs as its load
stopped the slow_cold supply ramp with "timestep too small", and one 1/36 um
pFET replaced it.

1.13 Timestep too small on a slow comparator edge
-------------------------------------------------

One mismatch sample stopped with "timestep too small" at 273 us of a trial
whose step lay just above the threshold, while the ON comparator output was
still rising slowly into the reset loop. The failure time did not move with
reltol, abstol, gmin or chgtol. A tighter truncation-error control
(trtol=1) runs the trial through, at no measurable cost in run time, and is
now in the sign-off options.

1.14 Gate spacing in the pFET unit column
-----------------------------------------

The first column put the units 0.21 um apart, the minimum Activ space, with
one poly stripe over each group. The kit's maximal deck flagged every pair
under Gat.b1, which asks 0.25 um between 3.3 V gates over Activ even where
they share one stripe. The units are now 0.25 um apart (a 1.0 um pitch).

1.15 Dummy ring lost its plates
-------------------------------

The first layout had 44 MIM.c violations, one on every dummy, because the
Metal5 and TopMetal1 rings were never written. gdstk's boolean takes its
fourth positional argument as the precision, not the layer, and returned
nothing. The script now passes layer and datatype by keyword.

1.16 FG loaded by 79 fF of wiring
---------------------------------

A continuous Metal5 sheet for FG under a TopMetal1 sheet for VSF, over a
Metal4 VSS plane under the whole array, gave 79 fF from FG to VSS and 25 fF
from FG to VSF in the first extraction, the latter adding 6 % to C1 alone.
Each unit now has its own bottom plate joined by narrow necks, the C1 top
plates are joined by strips, and Metal4 lies only under the dummy ring. FG
then carried 24 fF to VSS, and 39 fF once the pitch went from 4.3 to 3.8 um
to save 11 % of the area. What remains towards VSF is Magic's MIM perimeter
term, which is common to C1 and C2.

1.17 No operating point for the loop bench at typical
-----------------------------------------------------

With the reset released and FG held only through 1 Tohm, as in the
stability bench, the extracted core found no operating point at typical
(gmin and source stepping failed) and the loop gain came out near zero. The
core loop bench now holds the differencer in reset, which ties FG to VDIFF
and leaves the photoreceptor loop unchanged.

1.18 A short RESET ended the reset before the channel settled
-------------------------------------------------------------

RESET bypassed the timer and cleared the event latches, so a forced reset
lasted only as long as RESET. In the forced_reset bench a 100 ns RESET after
ON at code 48 cut the ON pulse to 0.21 us and the reset to 1.2 us, and OFF
fired 17 us later as the photoreceptor returned to code 40. RESET now sets a
latch that only timer expiry clears, blocks new events while it is set, and
recharges the timer for about the first microsecond, so the reset lasts a
full width from the RESET edge and a running event pulse keeps its width.

1.19 XSPICE bridges stopped the operating point
-----------------------------------------------

The first sequencer stand-in of the forced_reset bench used adc_bridge,
digital gates and dac_bridge. With them in the deck the operating point
failed in gmin and source stepping even with one bridge alone, while the
same deck with plain sources converged. The stand-in is now made of
behavioural sources and a capacitor ramp.

1.20 The DAC took 3 ms to reach its test current
------------------------------------------------

The 0.5 nA of the 20-unit reference charged about 3 pF of unit gates, and
VH charged its 2 pF at the same 0.5 nA. At typical the current at code 40
came within 1 LSB 3.06 ms after power-up. A follower now drives the unit
gate line, with the reference as the loop's input device and 0.5 pF on its
gate node USET, and VH is charged at 40 nA until its stack conducts.

1.21 A start-up charge of USET overshot or stalled
--------------------------------------------------

USET was first pulled up by a follower from a node coupled to VDDA, until
four units on the line sank more than their reference. The detector reacted
only after the line had passed it by up to 190 mV at fast_hot, the
reference then discharged USET far below its level, and the current took
700 us to return. At slow_cold the same follower stopped short and the
current took 576 us. USET is now held at VH while VH is charged. It settles
0.1 to 0.2 V above VH at every corner, so the loop finishes from below.

1.22 An operating point gave a wrong final test current
-------------------------------------------------------

The first dac_startup deck took the final current from an operating point
in test mode. ngspice fell back to a transient operating point that left a
level shifter in the wrong state, and the final current read 0.9 fA. The
final value is now the mean of the last tenth of the transient, which must
be flat and lie within 20 % of 1 nA.

1.23 The DAC bench slowed sixfold
---------------------------------

With the unit gate line regulated, source stepping failed at 49 of the 64
codes of a sample, and each of those codes fell back to a transient
operating point and a second solution, so a sample took 307 s. Gmin stepping
now solves every code first, in 49 s a sample with the same figures, and
source stepping is the retry.

1.24 Photoreceptor margin of 34 deg at 10 nA
--------------------------------------------

With Cm of 20 fF the photoreceptor loop held 64 deg at 1 nA but 33.6 deg at
10 nA (typical), because the damping falls as the photocurrent approaches
the amplifier current. A sweep of Cm in the stability bench gave 44 deg at
10 nA with 38 fF and 56 deg with 85 fF. Cm is now 85 fF (7.5 um square),
which also removes the 8 % overshoot that a +50 % step had at 1 nA.

1.25 ON threshold did not track MDP over corners
------------------------------------------------

The ON pFET of 0.45/8 um moved the ON threshold from +18.8 to +22.7 % over
the corners, against 0.6 % for OFF, whose pFET had MDP's length. The kit's
hv pFET scales its threshold and its temperature drift with W and L. MDP
and both comparator pFETs are now one 0.75/1.5 um unit, in parallel for
MDP and OFF and in series for ON.

1.26 ON threshold of +22.4 % once the overshoot had gone
--------------------------------------------------------

With the larger Cm a step no longer overshoots, so the step threshold rose
by about 1.5 %, and the unit-built ON pFET added about 0.6 %. ON read
+22.4 % at typical and +24.0 % at fast_hot on the schematic. The ON stack
went from nine units to seven, and back to nine once the core was extracted
and C1 trimmed (1.28).

1.27 Reset offset spread of 9 mV from the reset dummy
-----------------------------------------------------

On the extracted core the reset offset read +0.9, +3.3 and +9.8 mV at
slow_cold, typical and fast_hot, which moved ON by 1.7 % of contrast over
the corners. The release edge is slow, so the switch gives most of its
channel charge to MDP while it still conducts, but the half-size dummy took
a whole channel charge from FG, and that charge grows with VDDA. Hand runs
of the extracted core without the dummy gave -1.5, -3.7 and -3.7 mV. The
dummy is removed, and RST no longer enters the core.

1.28 Closed-loop gain of 21.2 on the extracted core
---------------------------------------------------

The first extraction gave a differencer gain of -21.2 against -19.9 on the
schematic, and ON fell to +18.2 %. The kit's post-layout MOS model has less
overlap and no fringe term, which the C-only extraction does not give back,
so C2 is about 1.3 fF smaller. C1 is now 46 units (a 16 by 3 array), which
gives -19.95 at typical. The two C2 units then sat next to each other, and
their TopMetal2 straps broke the 2 um space rule (TM2.b), so one strap now
covers both.

1.29 Ramp rate misread at sf_cold
---------------------------------

The crossed-corner run stopped the mismatch bench's post at sf_cold, which
read the fast ramp as rising at 3959 /s against 4000 /s. One time step
straddled the start of the ramp, which has no breakpoint, so the light
interpolated at the start was 0.16 % high. The rate is now fitted to the
samples inside each ramp.

1.30 No operating point for three mismatch samples at slow_cold
---------------------------------------------------------------

With the extracted core and the follower-driven DAC unit line, 3 of 30
mismatch samples at slow_cold found no operating point: gmin and source
stepping failed, and so did the transient operating point. With KLU in
place of Sparse, dynamic gmin stepping converged on the same netlist, and a
sample ran in 147 s against 239 s. Every whole-channel transient now uses
KLU (benches/fixture.sp). The loop-gain benches keep Sparse, because KLU
gave a loop gain near zero at 10 Hz there.

1.31 ON sigma of 1.7 % at fast_hot
----------------------------------

make mismatch-corners on the extracted core gave an ON sigma of 0.85 % at
slow_cold but 1.70 % at fast_hot, with samples from +18.2 to +24.1 %. Hand
runs of the two extreme samples showed reset offsets of +8.1 and -12.0 mV
after a long forced reset. When such a reset ends, the timer is recharged
from ground and its mirror kicks VBN_DIFF by about 3 mV while the reset
switch is opening, and where the switch stops conducting within that kick
depends on mismatch. A 1 pF cap_cmim on VBN_DIFF (in gulpix_bias) cut the
kick to 0.2 mV and the difference between the two samples from 20 to 6 mV.
The offset moved to about -9 mV at typical, and the OFF pFET went from 17
to 16 units to keep OFF centred.

1.32 A time step too small at one fast_hot sample
-------------------------------------------------

make mismatch-corners after the change of note 1.31 lost sample 28 at
fast_hot: ngspice stopped 3 ns into the RESET edge at the end of the first
ramp with a time step too small on IB_PR. The same deck ran through with
Sparse in place of KLU, with a 100 ns RESET edge, with gmin raised to
1e-14, with a maximum step of 1 us, and with a 1e15 ohm shunt on every node,
and these five runs gave ON thresholds from 19.01 to 19.28 %. Newton had
stalled on a high-impedance bias node, not on a fault of the circuit.
benches/fixture.sp now sets rshunt=1e15 for every whole-channel transient,
which leaks 1 fA per volt from each node.

1.33 Events recorded against the wrong code
-------------------------------------------

The first cut of gulpix_seq took an event's edge from its two-flop
synchroniser and judged it against the state and code of the same cycle.
An edge leaves the synchroniser two cycles after the event, so an event in
the last two cycles of SETTLE was taken as a trip at the first step, and
one in the last two cycles of a dwell was recorded against the next code.
The logic testbench injects both cases and counted 10 failures. The code
and the stepping window are now delayed by the same two cycles, and each
edge is judged against those.

1.34 Code wrap from a base at the end of the range
--------------------------------------------------

A base code of 63 wrapped to code 0 at the first up step, and a base of 0
to code 63 at the first down step. The tester uses a base of 40, so no run
of the channel met it, and the testbench found it with bases of 63 and 0
(4 failures). The sequencer now ends that search when SETTLE ends, with the
found flag low and the base as the code.

1.35 The sequencer's edges stop the channel transient
-----------------------------------------------------

With d_cosim's default output delay of 1 ns, the channel bench printed
"time reversal" errors from the Icarus shim at typical. With a delay of
1 us, longer than the 0.5 us maximum step, those were gone, but an output
edge that the bridge met inside one long analog step stopped the solver
with a time step too small on IB_PR. Slower bridge edges (100 ns) and an RC
filter on each line each failed at some corner, while the same edges from
PWL sources ran. The wrapper now toggles a marker output 20 ns before every
change of the other outputs, and the marker's bridge gives the solver a
breakpoint just ahead of each edge.

1.36 An event after the power-up reset
--------------------------------------

With RESET held through a 10 us supply ramp, the startup bench fired OFF at
41.5 us at typical. The timer had never been charged, so the forced reset
ended as soon as RESET fell, and the 1 pF on VBN_DIFF held the differencer's
sink off for some 30 us more. The timer capacitor is now referred to VDDR, so
TIMER rises with the rail and the first reset gets a whole timer width.
With that alone the reset ended at about 26 us, while VSF was still coming
down. During the ramp FG rises with VDDA and lifts VSF through C1, and the
follower's 10 nA then takes about 20 us to pull the 0.7 V back across C1. OFF
still fired at 34.8 us at typical. A power-on latch (PON), set as VDDR rises
and cleared by the first expiry, now holds the channel in reset with both
event latches clear, and runs the timer on a fifth of its current, so the
first reset lasts about 90 us on the schematic. Hand runs of the startup
bench on the schematic gave no event at the three corners (see note 1.41 for
the drawn core).

1.37 Reset width of 15.8 us on the new bias line
------------------------------------------------

The first diode of IB_RST (0.5/8 um at 5 nA) was meant to put VBN_RST at the
VBN_DIFF level, but the narrow device sat higher, and the reset width fell
from 22 us to 15.8 us at typical, under eight differencer time constants. A
0.7/8 um diode gave 23.9 us (latency bench on the schematic at typical).

1.38 KLU found no operating point without the shunt
---------------------------------------------------

Without the 1e15 ohm shunt on every node, the operating point of the
forced_reset bench ended in NaN with KLU at typical. Sparse found it there,
but at slow_cold, in the first whole CI run, gmin and source stepping failed
and the transient operating point left the reset loop unsettled, so the
bench read three wrong events. The cause was the DAC's start-up detector
HSTART, whose loop through VH has a high gain. A nodeset of HSTART at 0 V,
its settled level, in benches/fixture.sp lets KLU find the operating point
at every corner, and every whole-channel bench keeps KLU.

1.39 The loop-gain benches lost their operating point
-----------------------------------------------------

Once the reset loop was inside the core, gmin and source stepping failed in
the stability bench, and the transient operating point left the channel in
reset (RST_B at 0 V), so the differencer's loop gain was that of a closed
switch. With CON and COFF held at their idle levels by 1 TH inductors,
which are open in the AC runs, the operating point converged at typical. At
slow_cold the core_loop and stability benches still failed until the DAC's
start-up detector HSTART was given a nodeset at 0 V, its settled level.

1.40 The DAC's start-up charge kicked VBP_PR
--------------------------------------------

The 40 nA that charges VH at power-up came from a 2/4 um copy of VBP_PR,
and when the charge stopped its drain jumped 0.7 V and kicked VBP_PR by
1 mV. A charge switch that faded out over 30 us cut the kick to 0.14 mV,
but with a 0.5/1 um copy, faded the same way, VH went on charging for those
30 us and overshot its level by 0.35 V. The 0.5/1 um copy cut off at once
still kicked the line by 0.6 mV.
VH is now charged through a long pFET switch from VDDR, which copies no
bias line. The same hand runs showed that VDDR reached VBP_PR through the
170 fF gate of the DUMP replica's load, whose source was on VDDR, by
0.12 mV at the release of the power-up reset, so that load now sits on
VDDA with the IB_PR diode.

1.41 The power-on latch came up clear on the drawn core
-------------------------------------------------------

In the first whole CI run the startup bench gave an OFF event at 60.9 us at
fast_hot on the extracted core, where the schematic had none. The power-on
latch never set: PON had 3.8 fF to VDDR through its cap_cmim against about
30 fF of wiring, 13 fF of it to EXPIRED, which stays low as the rail comes
up, so the first reset lasted one normal width. The capacitor is now 24 fF,
the latch devices that pull PON down and PON_B up are weak (2 um long), and
the layout gives PON its own track between VDDR shields (note 1.42). A hand
run of the startup bench on the extracted core then set PON at the three
corners.

1.42 The reset loop's long lines coupled into VBN_RST and PON
-------------------------------------------------------------

The first drawing of the reset loop ran the nets that leave its routing
channels on Metal3 lines at the minimum pitch across the whole loop. The
extraction gave 8.5 fF from FORCE_B to VBN_RST, 5.6 fF from FORCE, 2.1 fF
from VBN_RST to COFF, and 13.4 fF from EXPIRED to PON. VBN_RST is a bias
line that an array shares, so every forced reset would have kicked it in
every pixel at once. VBN_RST, CON, COFF and PON now have tracks of their own
beside each lane, between grounded shields (VDDR for PON), and the other
long lines are ordered and shielded so that no two run side by side for
long. VBN_RST now sees at most 0.14 fF from any switching net, and the core
grew by 9.7 % to 85.6 x 75.2 um.

1.43 The input stage's outputs reached VBN_RST across event_left
----------------------------------------------------------------

With the reset loop's input stage drawn beside the comparator loads, the
first extraction gave 0.18 fF from SET_OFF_B and 0.15 fF from SET_ON_B to
VBN_RST, above the 0.14 fF that any switching net gave before. Moving the
entry line of SET_OFF_B up by about 9 um raised it to 0.32 fF, so the
coupling came from the Metal2 output columns of the stage, which faced the
VBN_RST track of channel A across event_left with no Metal2 between them.
A VSS column on Metal2 now runs over the event_left tie strap, and both
outputs give VBN_RST 0.07 fF or less.

1.44 COFF still slewed too far at fast_hot
------------------------------------------

With CON and COFF short (2.2 and 3.5 fF of wiring), the latency bench on
the extracted core gave 10.24 and 16.92 us at typical but 11.29 and
19.02 us at fast_hot, against 11 and 18 us. Both input inverters were
0.15/1 um nFETs against 0.4/1 um pFETs, which trip at 46 % of VDDR
(0.91 V at fast_hot), so COFF had to fall 1.07 V from its idle level at
about 0.1 V/us (1 nA on about 10 fF of drains, gates and wiring), and the
inverters' own gate-drain coupling stalled CON and COFF at the trip. Hand
runs of the extracted core at fast_hot gave 10.05 and 14.93 us with no
wiring on CON and COFF, and 10.97 and 18.23 us with only the two couplings
to SET_ON_B and TRIP_OFF removed, so no layout of these wires alone
brought OFF under 18 us. The OFF inverter's pFET is now 0.3/0.4 um, which
trips at 0.84 to 1.05 V over the corners, and the ON inverter is a
0.15/0.45 um nFET against a 0.15/1 um pFET, which trips at 0.68 to 0.79 V.
Each has half or less of its former gate area. A hand run with these sizes on
the same extraction gave 10.26 and 17.00 us at fast_hot.

1.45 ON sigma of 0.93 % after the reset loop got its own line
-------------------------------------------------------------

The CI run of 93cd90c gave an ON sigma of 0.93 % at typical over the 30
samples of the mismatch bench, where make mismatch-corners at 06a88ba had
given 0.60 %. Between the two, the reset loop moved to its own line VBN_RST,
the 1 pF on VBN_DIFF was removed and the loop was drawn into the core. Hand
runs of the mismatch bench at typical on the extracted core of 93cd90c, and
on that of d7b6c8c (the circuits of 06a88ba), found no cause in that change.
Both figures are draws of one spread of about 0.8 %, which the channel's own
sink, load and pFET units set.

The candidates moved the ON threshold of seeds 15 and 23, the extreme
samples, and of seed 1 as listed in the following table. The capacitors were
ideal ones added to the deck, and the holds were those of the second and
third ramps.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Run
     - Seed 15
     - Seed 23
     - Seed 1
   * - As built
     - 22.48 %
     - 17.87 %
     - 21.04 %
   * - 1 pF on VBN_DIFF
     - 22.36 %
     - 17.60 %
     - 20.95 %
   * - 1 pF on VBN_RST
     - 22.60 %
     - 17.94 %
     - 21.12 %
   * - Holds of 100 us
     - 22.67 %
     - 17.93 %
     - 21.05 %

No run narrowed the 4.6 % between seeds 15 and 23. The reset offset at
VDIFF, read 9 us after each release against the level just before it, was
-5.4 and -5.2 mV for seeds 15 and 23 and -5.6 to -6.0 mV for seeds 4 to 6,
whose thresholds span 19.4 to 21.2 %, so the release does not set the
spread.

Runs without mismatch, each with the VT of one device shifted by one sigma
through the delvto of the kit's model, moved the ON event of the slow ramp
(1000 per second) as listed in the following table. The bench's zero-rate
figure followed it within 0.16 % rms at 93cd90c and 0.04 % at d7b6c8c,
whose comparator lag was smaller.

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 14 14

   * - Device
     - Size
     - Sigma of VT
     - 93cd90c
     - d7b6c8c
   * - Differencer sink
     - 2/8 um
     - 1.75 mV
     - +0.39 %
     - +0.37 %
   * - ON comparator load
     - 0.4/25 um
     - 2.21 mV
     - -0.42 %
     - -0.48 %
   * - IB_DIFF diode
     - 2/8 um
     - 1.75 mV
     - -0.34 %
     - -0.39 %
   * - IB_ON diode
     - ten 0.4/25 um
     - 0.70 mV
     - +0.14 %
     - +0.15 %
   * - ON pFET stack, all 9 units
     - 0.75/1.5 um
     - 4.24 mV
     - +1.04 %
     - +1.03 %
   * - MDP, all 24 units
     - 0.75/1.5 um
     - 4.24 mV
     - -1.06 %
     - -1.02 %

Of the reset loop, the release bias sink mpb1 moved it by +0.12 % and its
diode mpb3 by -0.07 %. The RST sink mrs3, the RST_B driver mrb2 and its
source mrb3, the reset switch, the IB_RST diode and the ON input inverter
each moved it by less than 0.05 %.

The sensitivities are the same in both designs. Taken as independent, with
the stack's shift divided by 3 and MDP's by the square root of 24, they add
up to an expected sigma of 0.81 % for 93cd90c and 0.84 % for d7b6c8c.
ngspice draws the mismatch in netlist order, so each extracted netlist gives
a seed's numbers to other devices. With the draws of each netlist, read from
the sample decks, these devices predict the slow ramp of seeds 1 to 6, 15
and 23 of 93cd90c within 0.21 % rms. Over seeds 1 to 30 they predict a sigma
of 0.79 % for 93cd90c (0.93 % measured) and 0.64 % for d7b6c8c (0.60 %
measured). They also pick seeds 15 and 23 as the highest and lowest samples
of 93cd90c and seed 14 as the highest of d7b6c8c, as measured. Seed 15 draws
the sink and the mean of the stack 1.3 sigma high, and seed 23 the mean of
the stack 3.3 sigma low and the load 1.7 sigma high.

A sigma near 0.6 % needs four times the area in the differencer sink (4/16
um) and in the ON load (0.8/50 um), with the IB_DIFF diode and the IB_ON
units at the same sizes so that each mirror keeps its geometry. A hand copy
of the extracted netlist of 93cd90c with those four sizes keeps every draw
on its device. It gave an ON sigma of 0.63 % over seeds 1 to 30 (mean +20.31
%, +18.59 % at seed 23 to +21.57 % at seed 15) and +19.85 % without
mismatch, against 0.93 % and +19.92 % as built. The latency and forced_reset
benches at typical on the same copy gave ON and OFF latencies of 13.20 and
28.08 us (13.01 and 28.02 us as built), a reset offset of -7.3 mV (-6.5 mV),
the same reset widths of 26.2 and 31.7 us, and no wrong event. Commit
4a823a3 made that change in the schematics and in the drawn core, where the
ON load has a column of its own (README section 2.3). On its extracted core,
``signoff sim signoff/gulpix.toml mismatch --corner typical -j 3`` gave an
ON sigma of 0.57 % over the 30 samples (mean +19.41 %, +18.08 % at sample 10
to +20.53 % at sample 22), and the latency and forced_reset benches at
typical gave ON and OFF latencies of 9.83 and 15.84 us, a reset offset of
-8.3 mV, reset widths of 26.2 and 31.9 us and no wrong event.

A change that adds an instance ahead of the core, or redraws the core, deals
every seed new numbers, so a sigma over 30 samples can move by its standard
error of about 13 % (0.1 % here) with no change in the circuit.

1.46 Mismatch ramps read under two start conditions
---------------------------------------------------

When each ramp of the mismatch bench became a run of its own from the
operating point, samples 2 and 4 at typical moved by -0.40 and -0.39 % and
the other four by less than 0.07 %. In those two samples the middle and fast
ramps had read 0.095 % of contrast lower in the single run, where they
followed a forced reset after the slow ramp's event, while the slow ramp had
started from the operating point. A probe of sample 2 put VDIFF 0.23 mV lower
just after such a release than after the first release from the operating
point, and a hand run that gave the middle ramp a forced reset 60 us after a
first release matched the single run within 0.01 % of contrast. The
extrapolation weighs the three contrasts by about +5.4, -6.0 and +1.7, so it
turned that difference into 0.4 %. Every ramp now starts from the operating
point, as every trial of the threshold bench does (README section 4.2).

1.47 A DC sweep could not step the DAC codes
--------------------------------------------

A DC sweep of the code, each point starting from the solution of the last,
was meant to replace the gmin stepping that solves every code of the dac
bench from scratch. Newton failed at every code step and ngspice fell back on
gmin stepping at each point, also with an iteration limit of 500, with ideal
drivers in place of the level-up shifters, and with each bit moved over six
points of the sweep. The codes are still solved one at a time, about 400
Newton iterations each.

1.48 The default trtol failed two benches at slow_cold
------------------------------------------------------

With the mismatch bench at the default trtol of 7, six samples at typical
ran through in a third less time and moved by -0.10 to +0.17 %, but at
slow_cold three of four samples stopped with a time step too small on VDDA,
each at the ON event of the middle or fast ramp, as in note 1.13. The same
four samples ran through at the sign-off trtol of 1. The forced_reset bench
at trtol 7 kept its figures at typical and fast_hot, but at slow_cold it
counted an ON event in the window of the step to code 24, where the CI run
of section 2 of the README counted none at 1. Both benches keep the sign-off
trtol.

1.49 A Gray-order transient cost more than the DAC's operating points
---------------------------------------------------------------------

A transient that stepped the dac bench through the 64 codes in Gray order,
40 us a code, read seed 1 at 70 C within 0.012 LSB of its operating points
(the mean of the last 10 us of each code), but it took 163 CPU seconds
against 62 s. Each code step cost about 250 time points in the first 100 ns,
where the buffer and level shifter switch, which is 83 % of all points, and
the run still took 122 s at a trtol of 7. Each operating point takes about
450 Newton iterations of dynamic gmin stepping, two or three of whose steps
fail near 1e-9 S. A DC sweep of one bit over 20 points, each from the last
solution, converged at every point but the one where the bit switched,
which fell back on gmin stepping from scratch. A pull of B and B_B towards
their new levels around the switch gave four such fallbacks in 20 points. Ideal sources on B and B_B, with the shifters and buffers left in
the netlist so that the mismatch draws stay, read the same currents in as
many iterations (29 700 against 29 400 for the 65 operating points), so the
level shifters are not what makes the operating point slow. A gmin factor of
100 in place of 10 cut the iterations of seed 1 by 10 % and raised those of
seed 2 by 15 %, and KLU saved about 3 %. The bench keeps one operating point
a code.

1.50 A snapshot of the release could not be loaded
--------------------------------------------------

The three ramps of a mismatch sample repeat the same 51 us of hold, RESET
edge, release and light step, which take about 1100 of the 1460 time points
of each ramp at typical. ngspice's snsave wrote the state at the end of the
light step, but snload of that snapshot stopped with a segmentation fault
whenever the deck set KLU, also for a single inverter, and ran only with
Sparse, which the whole-channel transients do not use (note 1.30). A stop
and resume within one run also moved the slow ramp's event by 37 ns, from
rounding alone. Each ramp still runs its own release, and the hold, release
and light step now run at the default trtol of 7 (README section 4.3).

1.51 linearize padded a stopped run with zeros
----------------------------------------------

When the fit's channel run was made to stop just after the ON pulse,
ngspice's linearize still filled its sample grid up to the analysis end of
400 us, with zeros after the stop. The fit reads nothing there, so no
parameter moved, but channel.txt held 473 rows of false data. Writing the
run at its own time points and putting it on the grid in model/fit.py moved
diff_tau_us from 4.3194 to 4.3195 and reset_offset_mv from -6.7357 to
-6.7358, because wrdata keeps ten digits, so the grid stays ngspice's. The
deck now prints the run's last time point, and the fit reads the grid up to
one sample short of it.

1.52 An option line before resume kept the old trtol
----------------------------------------------------

The mismatch ramps were to run their hold, release and light step at the
default trtol of 7 and resume at the sign-off trtol of 1 once the light had
stepped (commit 6aa3eb3). ngspice takes the tolerances of an analysis when it
starts, and an option line changes only the analyses that start after it, so
the resumed ramp kept trtol 7. A small RC and diode deck showed it: a run at
7 that resumed after `option trtol=1` took 143 time points, as one at 7
throughout, against 167 at 1 throughout. The ramps have therefore run at 7
from 6aa3eb3 on, which is the bench that the comparison of README section
4.3 ran and that ran 30 samples through at typical, slow_cold and fast_hot.
The ineffective lines are gone, and the nominal run at typical wrote ramp
files identical to those of the former deck, byte for byte (+19.293 %). The
time steps too small of note 1.48 came from an earlier form of the deck, and
none came in the 30 samples at slow_cold or at fast_hot of README section
2.4.

1.53 Coarse and fine comparator sweeps saved no time
----------------------------------------------------

The fit's 801-point comparator sweep was split into a sweep at 10 mV steps
that finds both trips and a 31-point sweep at 0.5 mV on the same grid about
each. The parameter files stayed identical, but each DC sweep starts from an
operating point that takes 908 Newton iterations of dynamic gmin stepping on
the extracted core at typical, a 10 mV step takes about 35 iterations, and
one of them fell back on gmin stepping. The two runs took 2310 and 2907
iterations against 5357 for the single sweep, and steps of 5 mV gave 1533
and 2907. The photoreceptor run spends 0.3 s of its 15 s in its two AC
analyses, so their range was left as it is. The fit keeps its single sweep.

1.54 A 2 us maximum step stopped the channel bench at a code step
------------------------------------------------------------------

The channel bench's maximum step of 2 us, with the co-simulation's output
delay raised to 2.5 us to stay above it (commit 6c3e125), had run through at
all three corners on the channel of commit 6545147. On the channel with the
larger differencer sink and ON load it stopped with a time step too small at
typical (1402.67 us) and at fast_hot (1102.67 us), each at a code step of
test mode, in a run of the sign-off rows at 9e18c0c (`signoff run
signoff/gulpix.toml --only spec`), so both function rows failed; the spec
check of CI's run of that commit failed as well. The bench is back at its maximum step of 0.5 us and delay of
1 us, which ran through at every corner on the same channel with the same
codes as before (ON 48, 49 and 48, OFF 31, 32 and 31), in 328 to 350 CPU
seconds a corner. It saved only 2 to 8 % of the bench's time.

1.55 KLU gave the leak bench a drift of its own at slow_cold
------------------------------------------------------------

In the run of the sign-off rows at 9e18c0c the leak bench read +2.16 mV/ms
at slow_cold, 20.0 Hz of unprovoked OFF events, against +0.020 mV/ms before
the differencer sink and ON load were enlarged. At reltol 1e-5 no operating
point converged at slow_cold with KLU, neither by gmin nor by source
stepping, and the run went on from ngspice's transient operating point. At
reltol 2e-5 dynamic gmin stepping converged, but the drift read +3.05 mV/ms.
With Sparse the operating point converged at 1e-5 and the drift read
+0.0012 mV/ms, in hand runs of the deck that signoff wrote (356 CPU seconds
at slow_cold, 170 and 174 s at typical and fast_hot, which read -0.016 and
-0.237 mV/ms against -0.038 and -0.267 with KLU). The trip distances moved by
less than 0.03 mV at typical and fast_hot and by 0.06 and 0.12 mV at
slow_cold. The leak bench now uses Sparse.

The deck's trip runs were meant to go back to the sign-off reltol of 1e-4
after the drift run (commit da22e38), by an option line before `reset`. A
reset reloads the circuit with the deck's own options, so they ran at 1e-5,
as a small RC and diode deck showed (507 time points at 1e-5 before and
after `option reltol=1e-2` and `reset`, 254 without the reset). The
ineffective line is gone. The figures of README section 4.3 for commit
da22e38 are of trip runs at 1e-5.

1.56 The reset loop locked after a dip of its supplies
------------------------------------------------------

After a 20 us dip of VDDA and VDDR to 0 V, or a 140 us cycle of all
supplies, with RESET never asserted, the channel gave no event at all: the
power-on state was set, but the forced-reset latch came back clear. While
the rails were down FORCE sat a few hundred millivolts below FORCE_B, so
FORCE_B won as VDDR rose, and the latch's own pull-down (two series
0.3/0.45 um nFETs on RESET_B and FORCE_B) held FORCE below its inverter's
trip against the single 0.3/0.4 um pFET on PON_B. With FORCE_B high no reset
was requested, so the timer never ran, expiry never cleared PON, and PON
held both event latches clear; only RESET left that state. The power_return
bench at typical, cycle 0, on the extracted core found no ON edge after the
step (commit be53aa5). The startup bench missed it because RESET, held
through its ramp, sets FORCE through RESET_B.

A third nFET in the latch's pull-down, gated by PON_B, opens the pull-down
while the power-on state is set, so the power-on state sets the latch
whatever charge FORCE kept. The same bench then read ON 9.80 us after the
step at typical, cycle 0, and 9.71 us at slow_cold, cycle 1. FORCE now
clears only after PON does, at the same expiry.

1.57 A mismatch sample's operating point powered the channel up
----------------------------------------------------------------

In the clean-clone CI run of 3200dd5, sample 12 of the mismatch bench at
typical gave no ON event in its slow ramp, so the sigma row had no value.
Its operating point failed (a singular matrix at TRIP_OFF, then gmin and
source stepping), and ngspice fell back on its transient operating point,
which ramps the sources from zero like a power-up. That set the power-on
latch, and the channel stayed in its power-on reset through the ramp. The
sample was new: Magic numbers the extracted core's devices afresh, and with
the device added in 3200dd5 most of them moved in that order, so each seed
drew a different set of offsets. A nodeset of PON at 0 V in the mismatch
decks gives the idle state that the bench assumes, and the operating point
of sample 12 then converged by gmin stepping. The bench at typical ran its
30 samples through, with a sigma of 0.662 %; the other 29 samples moved by
up to 0.34 % (0.14 % rms) against the CI run, since the nodeset changes
the path to each operating point.

1.58 Four mismatch samples at slow_cold stopped at the fast ramp's event
-------------------------------------------------------------------------

`make mismatch-corners JOBS=8` at 2cdf30c did not run through at slow_cold.
In samples 5 and 14 the fast ramp stopped with a time step too small at
VDDA, at 107 and 112 us, and in samples 7 and 13 its last time point had ON
and OFF high together, which the post reads as an OFF event. Each failed at
the ON edge of the fast ramp, and all three ramps run at the default trtol
of 7 (failure note 1.48). It is numerical and moves from sample to
sample: a hand run of sample 5 without the nodeset of PON ran through, and
the same hand run of sample 7 stopped with a time step too small. The 26
samples that ran through are given in README section 2.4 as such. The
ramps were not changed, since the row's own samples at typical ran through
and a change of trtol moves every sample (README section 4.3).

1.59 Vmim cuts of the power-on latch's cap lay outside TopMetal1
----------------------------------------------------------------

The power-on latch's 4 um cap_cmim was drawn without its TopMetal1 pad, and
only the strip to its TopVia1 tab ran over it, so 10 of its 16 Vmim cuts had
no TopMetal1 above them. The dummies of the cap array had 0.32 um of the
ring's TopMetal1 band around their cuts, against the 0.42 um of TV1.d that
the kit's cmim PCell keeps around its own. The kit's KLayout decks check
TV1.d on TopVia1 only, and none of their rules checks the TopMetal1 over
Vmim, so DRC passed. The cap now has its
pad, the band is 2.1 um wide, and the VSF via stack moved 0.1 um left to keep
1.64 um (TM1.b) from the band. tests/test_layout.py checks every Vmim cut of
the core against TV1.d, read from the kit's rule table. The extraction added
0.3 fF to VSF and took 0.2 fF from PON, and in the CI run of 6ded272 every
row held. The ON sigma at typical read 0.622 % on the same draws against
0.662 % before, and its highest sample (7) moved by -0.29 %, inside the
0.35 % to which one sample reproduces (README section 4.2). The leak rate
at fast_hot read 2.33 Hz against 2.22 Hz, a move that was not traced.
