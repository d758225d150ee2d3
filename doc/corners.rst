.. ===========================================================================
.. corners.rst   crossed corners and mismatch at the extreme corners
.. ===========================================================================

==========================================
gulpix crossed corners and corner mismatch
==========================================

1 Crossed corners
=================

The sign-off corners move process, supply and temperature together. The
crossed corners of benches/crossed.toml cross them within the ranges of the
specification: slow transistors hot, fast transistors hot at low supply and
cold at high supply, the skewed processes with the two supplies crossed
(VDDA low with VDDD high and the reverse), and each transistor corner against
the opposite MIM corner. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10

   * - Corner
     - Process
     - VDDA
     - VDDD
     - Temperature
     - MIM
   * - ss_hot
     - ss
     - 1.62 V
     - 1.08 V
     - 70 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.62 V
     - 1.08 V
     - 70 C
     - bcs
   * - ff_cold
     - ff
     - 1.98 V
     - 1.32 V
     - 0 C
     - bcs
   * - sf_cold
     - sf
     - 1.62 V
     - 1.32 V
     - 0 C
     - typical
   * - fs_hot
     - fs
     - 1.98 V
     - 1.08 V
     - 70 C
     - typical
   * - ss_small_cap
     - ss
     - 1.62 V
     - 1.08 V
     - 0 C
     - bcs
   * - ff_large_cap
     - ff
     - 1.98 V
     - 1.32 V
     - 70 C
     - wcs

Each block's shortest bench ran at each of these corners by ``make
crossings``, with the core extracted and the other blocks as schematics. The
benches were stability (photoreceptor, differencer and DUMP loops), startup,
dac_startup, disturbance, latency (comparators and reset loop), forced_reset,
dac (one nominal sample at 70 C), mismatch (the ON threshold without
mismatch) and channel (the whole channel, with the level shifters at crossed
supplies). The threshold bench (OFF threshold) was not run there, because the
channel bench already checks that OFF trips at codes 34 to 30.

The crossings ran twice. The first run, at commit 5a5bd1c, found the failure
of section 1.1. The circuit then changed (the 1 pF on VBN_DIFF and the OFF
pFET of 16 units, note 1.31 of the failure notes) and the benches gained a
node shunt (note 1.32). The second run, at commit 06a88ba, is the one whose
results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11 11

   * - Figure
     - ss_hot
     - ff_hot_low
     - ff_cold
     - sf_cold
     - fs_hot
     - ss_small_cap
     - ff_large_cap
   * - channel event_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ON threshold (ramps), %
     - 20.29
     - 19.52
     - 18.23
     - 19.24
     - 19.47
     - 20.13
     - 19.08
   * - latency ON, us
     - 11.1
     - 10.0
     - 8.2
     - 8.5
     - 10.7
     - 8.4
     - 11.0
   * - latency OFF, us
     - 16.5
     - 15.4
     - 14.8
     - 13.1
     - 18.2
     - 13.2
     - 18.1
   * - reset offset, mV
     - -6.7
     - -10.5
     - -11.6
     - -7.2
     - -11.0
     - -6.1
     - -10.5
   * - reset width, us
     - 21.2
     - 18.0
     - 22.9
     - 19.5
     - 24.9
     - 18.1
     - 26.7
   * - forced_reset event_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - disturbance, %
     - 0.019
     - 0.027
     - 0.045
     - 0.030
     - 0.027
     - 0.031
     - 0.027
   * - differencer gain
     - -19.97
     - -19.43
     - -19.46
     - -19.72
     - -19.75
     - -19.58
     - -19.84
   * - photoreceptor margin at 10 nA, deg
     - 57.6
     - 55.3
     - 54.7
     - 56.1
     - 56.5
     - 54.7
     - 57.7
   * - DUMP loop margin, deg
     - 57.6
     - 55.7
     - 54.6
     - 55.8
     - 56.7
     - 55.4
     - 57.1
   * - startup, us
     - 106
     - 65
     - 88
     - 112
     - 75
     - 105
     - 101
   * - DAC test current ready, us
     - 370
     - 261
     - 250
     - 320
     - 260
     - 334
     - 273
   * - DAC INL (nominal, 70 C), LSB
     - 0.002
     - 0.007
     - 0.001
     - 0.001
     - 0.004
     - 0.001
     - 0.007

No block stopped working and no row was missed at a crossed corner in
either run. The differencer margin was 111 deg or more everywhere, and the
photoreceptor margin was above 90 deg at 10 pA and above 82 deg at 1 nA. The
disturbance figures are five to ten times those of the first run (0.002 to
0.009 %); between the two runs the 1 pF on VBN_DIFF, the OFF pFET of 16
units and the 1e15 ohm node shunt came in, and the runs do not tell which of
them moved it. They stay more than 100 times inside the 5 % limit.

1.1 What failed
---------------

The mismatch bench's post-processing failed at sf_cold: it read the rate of
the fast ramp as 3959 /s against the 4000 /s of the deck and stopped. The
ramp is a behavioural source without a breakpoint at its start, so one time
step straddled the start, and the light interpolated there was 0.16 % high.
The rate is now fitted to the samples inside the ramp only, and
tests/test_ramps.py keeps a case with time steps across every ramp start.
The same run's data, read again by the fixed post, gave an ON threshold of
19.51 % at sf_cold. No circuit was changed for a crossed corner, and the
second run failed nowhere.

2 Mismatch at the extreme corners
=================================

The on_mismatch row is judged with 30 fixed-seed samples at typical in every
sign-off run. ``make mismatch-corners`` (outside CI) runs the same 30 samples
of the mismatch bench at slow_cold and fast_hot. The figures below come from
that target at commit 06a88ba, with the core extracted, and the nominal
figures from ``signoff sim signoff/gulpix.toml mismatch --samples 0`` at the
same commit.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 20 20 12 12

   * - Corner
     - Sigma
     - Mean
     - Lowest sample
     - Highest sample
     - Nominal
     - Mean to the nearer limit
   * - slow_cold
     - 0.676 %
     - +20.463 %
     - +19.181 % (sample 26)
     - +22.172 % (sample 14)
     - +19.936 %
     - 6.7 sigma (+25 %)
   * - fast_hot
     - 0.653 %
     - +19.596 %
     - +18.194 % (sample 25)
     - +21.010 % (sample 15)
     - +19.084 %
     - 7.0 sigma (+15 %)

Every sample at both corners lies inside the 15 to 25 % of the ON threshold
row. The first run of this target after the 1 pF on VBN_DIFF lost sample 28
at fast_hot to a time step too small (note 1.32 of the failure notes); the
run above is the one after the fix.
