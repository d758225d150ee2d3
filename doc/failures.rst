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
