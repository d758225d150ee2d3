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

Each block's shortest bench ran once at each of these corners, by
``make crossings`` at commit 5a5bd1c (before the fix of section 1.1), with
the core extracted and the other blocks as schematics. The benches were
stability (photoreceptor, differencer and DUMP loops), startup, dac_startup,
disturbance, latency (comparators and reset loop), forced_reset, dac (one
nominal sample at 70 C), mismatch (the ON threshold without mismatch) and
channel (the whole channel, with the level shifters at crossed supplies).
The threshold bench (OFF threshold) was not run there, because the channel
bench already checks that OFF trips at codes 34 to 30. The results are listed
in the following table.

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
     - 20.36
     - 19.85
     - 18.68
     - 19.51
     - 19.78
     - 20.12
     - 20.66
   * - latency ON, us
     - 11.2
     - 10.2
     - 8.4
     - 8.6
     - 10.9
     - 8.5
     - 11.7
   * - latency OFF, us
     - 17.0
     - 15.9
     - 15.3
     - 13.5
     - 18.8
     - 13.7
     - 18.3
   * - reset offset, mV
     - -5.7
     - -8.6
     - -9.4
     - -6.1
     - -8.9
     - -5.8
     - -2.4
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
     - 0.008
     - 0.002
     - 0.002
     - 0.003
     - 0.007
     - 0.002
     - 0.009
   * - differencer gain
     - -20.14
     - -19.60
     - -19.71
     - -19.92
     - -19.97
     - -19.75
     - -20.06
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
     - 108
     - 95
   * - DAC test current ready, us
     - 370
     - 262
     - 250
     - 321
     - 261
     - 335
     - 273
   * - DAC INL (nominal, 70 C), LSB
     - 0.002
     - 0.007
     - 0.001
     - 0.001
     - 0.004
     - 0.001
     - 0.007

No block stopped working and no row was missed at a crossed corner. The
differencer margin was 111 deg or more everywhere, and the photoreceptor
margin at 10 pA and 1 nA was above 82 deg.

1.1 What failed
---------------

The mismatch bench's post-processing failed at sf_cold: it read the rate of
the fast ramp as 3959 /s against the 4000 /s of the deck and stopped. The
ramp is a behavioural source without a breakpoint at its start, so one time
step straddled the start, and the light interpolated there was 0.16 % high.
The rate is now fitted to the samples inside the ramp only, and
tests/test_ramps.py keeps a case with time steps across every ramp start.
The same run's data, read again by the fixed post, give the ON threshold of
19.51 % in the table. No circuit was changed for a crossed corner.
