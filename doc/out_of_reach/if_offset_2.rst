======================================
IF offset, attempt 2: the least swing
======================================

1. Change
=========

The LO step-up inductors were shortened from 11 and 9 pH to 8 and 6 pH
(lower and upper level), and the upper LO alignment moved from 68.5 to
73.5 degrees to keep the in-phase null at 0 degrees. The swing at the quad
bases at tt falls from 0.34 and 0.30 V a side (lower and upper) to about
0.28 V (lobuf bench at 8 pH), one step below the least swing that holds
25 dB of in-phase rejection (23.5 dB at this swing, 20 dB asked). Everything else is the
design of attempt 1, with the RF match at 43 pH, an intermediate value that
does not reach the quad bases.

2. Run
======

``signoff sim signoff/rusqa.toml offset --corner tt --samples 8`` on a copy
of the design with the change, seeds 1 to 8, 2026-12-20. The offset bench
is unchanged: LO on, RF source at zero amplitude, the differential IF
averaged over the last 23 LO periods of a 0.8 ns run.

3. Result
=========

The table compares the same eight seeds with attempt 1.

.. list-table::
   :header-rows: 1

   * - Design
     - Worst of 16 draws
     - rms, I
     - rms, Q
   * - attempt 1, seeds 1 to 8
     - 37.5 mV
     - 17.8 mV
     - 11.8 mV
   * - attempt 2, seeds 1 to 8
     - 26.4 mV
     - 13.5 mV
     - 8.6 mV

4. Analysis
===========

The least swing lowers the rms by about a quarter on both channels and the
worst draw from 37.5 to 26.4 mV, as the capacitive term predicts, since it
grows with the swing. The in-phase row bounds this lever: at 0.28 V a side
the rejection is 23.5 dB, and the capacitive term would have to fall by
another factor of three or more before the worst of 60 draws reached
10 mV. The swing that would take it there, well under 0.2 V a side at tt,
leaves the in-phase null near 14 dB (14.4 dB in the core-alone runs of the
third design review, finding T12) and ss_hot without the 0.2 V that its
gain needs. The attempt was not kept.
