===========================================
IF offset, attempt 1: the revision 2 design
===========================================

1. Change
=========

Against the release before it, the core was re-drawn with one LO net on
each row and the ce columns in p n n p order, which brings the nominal
offset (no mismatch) from 5.8 mV to at most 0.70 mV at every corner. The LO
step-up network was tuned above the LO and then set to the least swing that
holds 25 dB of in-phase rejection, 0.34 and 0.30 V a side at tt (lower and
upper level) against 0.39 V. The switches keep four instances each
(Rusqa design failures, sections 1.30, 1.31 and 1.33).

2. Run
======

The offset bench of ``signoff run signoff/rusqa.toml``, 30 fixed seeds at
tt, on the design as committed with the RF match at 46 pH, 2026-12-20. The
bench drives the receiver as the mixer bench does, with the RF source at
zero amplitude, and averages the differential IF over the last 23 LO
periods of a 0.8 ns run.

3. Result
=========

The table gives the 30 samples against the release before this one.

.. list-table::
   :header-rows: 1

   * - Design
     - Worst of 60 draws
     - rms, I
     - rms, Q
     - Mean, I / Q
   * - release before
     - 37.7 mV
     - 21.7 mV
     - 18.1 mV
     - -5.5 / -4.8 mV
   * - attempt 1
     - 37.5 mV
     - 15.3 mV
     - 13.6 mV
     - 7.3 / -2.1 mV

4. Analysis
===========

The kit gives each npn13G2 instance one area factor with a 10 % spread,
which scales its saturation current, its junction capacitances and its
resistances together. Two offset terms follow. The first is capacitive LO
feedthrough: a switch whose junction capacitance differs from its
partner's puts an LO-rate differential current into its common-emitter
node, which the quads rectify. It grows with the LO swing and with the
spread of the switches' capacitance, which grows as the square root of the
instance count n. The second is the spread of each switch's switching
point, (Vt + I RE1 / n) x 0.1 / sqrt(n) with RE1 = 28.5 ohm, which is
2.2 mV at n = 4, 4.5 mV at n = 2 and 10 mV at n = 1.

The worst of 30 samples is the worst of 60 draws over the two channels,
about 2.4 standard deviations, so the 10 mV row needs an rms of about
4 mV. The layout's share is now under 1 mV and the lower swing took the
rms down by about 30 %, but the capacitive term still sets 14 to 15 mV.
Scaling the whole core to k times its current at the same gain (k times
the instances, the load divided by k) lowers both terms by sqrt(k), about
3 dB per doubling. Bringing 15 mV to 4 mV would take k of about 14: the
transconductors and quads alone would then draw about 480 mW (34 mW
today), against the 200 mW row, and the RF match and the LO buffers would
drive fourteen times today's capacitance.
