=================================================
IF offset, attempt 3: two instances a quad switch
=================================================

1. Change
=========

Each quad switch was cut from four npn13G2 instances to two, in the
schematic core (cells/rusqa_core.sp on a copy of the design), so that each
switch carries half the junction capacitance and its capacitive spread
falls by the square root of two. The transconductor keeps four instances a
side, so each switch instance carries twice the current. The design is
otherwise that of attempt 1, with the RF match at 43 pH, an intermediate
value that does not reach the quad bases. The drawn core was not changed,
so both sides of the comparison below run the schematic core.

2. Run
======

``signoff sim signoff/rusqa.toml offset --schematic --corner tt --samples
8`` on the copy with two-instance switches and on the design with four,
seeds 1 to 8, 2026-12-20. Sample 8 of the four-instance run stopped on the
bench's time-out while the machine was held for the CI run, so the table
compares seeds 1 to 7.

3. Result
=========

The table gives both runs on seeds 1 to 7.

.. list-table::
   :header-rows: 1

   * - Schematic core
     - Worst of the draws
     - rms, I
     - rms, Q
   * - four instances a switch
     - 38.2 mV
     - 16.6 mV
     - 11.2 mV
   * - two instances a switch
     - 23.3 mV
     - 11.0 mV
     - 14.3 mV

4. Analysis
===========

Two instances lower the capacitive term, as its square-root dependence on
the instance count predicts, but the switching-point term rises from about
2.2 to 4.5 mV rms a switch. Over seven seeds the I channel fell from 16.6
to 11.0 mV rms and the Q channel rose from 11.2 to 14.3 mV, about 10 % less
over both, far from the factor of three or more that the row needs. A single instance would take the switching-point term alone to
10 mV rms, past the row by itself. Two-instance switches also raise each
switch's Vbe by about 34 mV at 2.2 mA and -40 C, which closes the vbu
window at 3.135 V, and double its base resistance, which costs about 12 %
of the junction swing (third design review, finding T1). Neither the
instance count nor the swing (attempt 2) reaches the 4 mV rms that the
10 mV row needs, and scaling the core does so only at several times the
power row (attempt 1). The attempt was not kept.
