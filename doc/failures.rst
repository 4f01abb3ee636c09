======================
Rusqa design failures
======================

1. Record
=========

Each design failure met while building the mixer is kept here with its cause
and its fix. Figures name the run that gave them. Schematic runs at tt unless
stated.

1.1 Conversion peak at the wrong LO phase
-----------------------------------------

The first core run (ideal LO sources at the quad bases, 0.45 V a side) gave
-13.9 dB at the 90-degree LO phase and +0.9 dB at 0 degrees, the reverse of
the intended response. A sweep of the upper LO phase put the null near 60
degrees and the peak near 150 degrees. Cause: the current reaching the upper
quad lags the upper quad's own switching instant by about 60 degrees at
78 GHz, far more than the 10 degrees planned. The cepole block run
(``signoff sim signoff/rusqa.toml cepole --corner tt``) puts the
common-emitter node's pole at 296 GHz, a lag of 17.7 degrees at 78 GHz and
41 degrees at 234 GHz. The rest is the difference between the lower and
upper switching delays, because the lower quad's emitters hang on the
transconductor's collector. Fix: a lumped LO alignment section
(models/loalign.sp) in the upper LO path, with the step-up inductor of each
LO buffer as the fine trim.

1.2 Quad base biases below the planned values
---------------------------------------------

The reference was asked for vbl near 1.75 V and vbu near 2.70 V at tt.
Those values are plain 2 Vbe and cannot meet the windows at 3.135 V (vbu at
most 2.68 V cold and 2.40 V hot with vbu about 0.95 V above vbl). Fix: the
Vbe multipliers follow the windows, giving 1.54 V and 2.50 V at tt, and the
core was checked at those levels.

1.3 Follower offset with eight instances
----------------------------------------

Eight follower instances a side gave 1.59 mV sigma over 200 mismatch
samples of the IF follower block alone, against a share of 1.3 mV. Cause:
the kit's 10 % area draw also scales each instance's emitter resistance, so
an instance moves by (Vt + I RE) x 10 %, not Vt x 10 %. Fix: twelve
instances a side, 1.23 mV sigma.

1.4 Reference current above its budget
--------------------------------------

The plan gave the reference 1.5 mA. Its outputs alone sum to 2.85 mA, and
vdd draws about 3.8 mA at tt with the vbl and vbu generators. The power row
keeps ample margin, so no change was made.

1.5 LO buffer bias pulled down by a DC-coupled LO source
--------------------------------------------------------

The first in-phase bench drove lo0 and lo90 straight from 50-ohm sources.
The LO buffers' attenuators then tied each ibias node to ground through
about 56 ohm, so ibias sat at 28 mV and both buffers were off (0.18 mA from
vlo). Cause: the buffer input has a DC path to its bias node and relies on
the LO coupler's DC blocks. Fix: the two-source benches feed the LO through
1 pF kit MIM blocks, as the coupler does. The IP's LO ports must be driven
through a DC block, like its RF ports.

1.6 Common-mode oscillation of the LO buffers and quads
-------------------------------------------------------

With the whole mixer assembled, the LO nets oscillated in common mode near
78 GHz with the LO off (0.92 V peak to peak at the quad bases). The block
fixture of the LO buffer had not shown it, because its quad emitters were
ideal sinks. Cause: for common-mode LO each quad is an emitter follower into
a capacitive emitter node (the lower quad's collectors for the upper quad,
the transconductor's collector for the lower), and its input resistance is
negative, -19 ohm a side for the upper quad at 80 GHz (small-signal run of
the core alone). The inductive step-up network closes the loop.

Three fixes were tried in 1.2 ns runs of the whole mixer at tt. A resistor
in the buffer's common-mode trap only halved the swing. Base stoppers of
300 ohm on every quad instance stopped it, but cut the LO swing at the quad
bases to 0.15 V, and with 150 ohm on the upper quad alone it went on. The
fix kept is in the LO buffer: the quad bias is fed through a centre-tapped
200 pH shunt inductor whose centre is damped to ground by 20 ohm in series
with 42 fF, resonant at 78 GHz. The differential LO sees only the shunt
inductor, which resonates the quad bases and raised the swing to 0.40 V a
side, and the common mode sees the damping resistor. No oscillation remains
with the LO off.

1.7 In-phase rejection short of 20 dB
-------------------------------------

The in-phase row asks for at least 20 dB at tt. Each attempt below was run
on the whole mixer at tt, schematic, with the phase bench
(``signoff sim signoff/rusqa.toml phase --corner tt --at lo_phase=...``);
the rejection is the gain at the quadrature phase over the gain at the
aligned null.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - LO at quad bases
     - Rejection
   * - 1
     - quad base stoppers of 300 ohm an instance against the common-mode
       oscillation, no LO alignment section
     - 0.15 V a side
     - about 5.5 dB (peak 4.2 dB, lowest -1.2 dB over an 8-point sweep)
   * - 2
     - stoppers removed, centre-tapped damped bias feed in the LO buffer,
       50-degree LO alignment section in the upper path
     - 0.40 V a side
     - 19.2 dB (I), 19.3 dB (Q): 6.75 dB at 90 degrees, -12.41 dB at the
       null near -1 degree
   * - 3
     - as attempt 2 with the LO-buffer bias code raised to 11 (1.1 of
       nominal), a test of more LO swing
     - not printed by the phase bench
     - 19.2 dB (I), 19.3 dB (Q): 6.68 dB at 90 degrees, -12.49 dB at 0
       degrees, so more LO-buffer current does not deepen the null
   * - 4
     - as attempt 2 with a 270 pH inductor (models/ind.sp) between cei_p
       and cei_n and another between ceq_p and ceq_n, resonating the
       differential common-emitter capacitance (about 15 fF) at 78 GHz,
       and the LO alignment section cut from 50 to 32 degrees for the
       17.7 degrees of lag that it removes
     - 0.40 V a side (unchanged path)
     - 9.8 dB (I), gain 5.40 dB (I) and 5.25 dB (Q) at 90 degrees
   * - 5
     - as attempt 2 with the lower-quad collector-base margin raised by
       60 mV: vbl lowered by 60 mV at tt (xrla in the reference from
       l=66.2e-6 to l=60.8e-6, 17.2 to 15.8 kohm), so the spacing vbu - vbl
       grows from 0.96 to 1.02 V
     - 0.40 V a side (unchanged path)
     - 19.2 dB (I), gain 6.67 dB (I) and 6.53 dB (Q) at 90 degrees, so
       the margin does not deepen the null

Attempts 4 and 5 were run with the inphase bench on copies of the
netlists under build/scratch (``signoff sim CONFIG inphase --corner tt``,
with CONFIG the copied configuration), gain at 90 degrees over gain at 0
degrees. Neither null was re-centred with the fine sweep, because one phase
run takes about 20 minutes on the shared machine, so each figure is the
rejection at the unchanged 0-degree point.

The change of attempt 5 was checked for vce_max at ff_cold (3.465 V and
1.365 V) with a 2 ns copy of the mixer bench whose stress probes read 1 to
2 ns. The spacing grew from 0.974 to 1.036 V (vbl 1.641 to 1.578 V, vbu
2.614 V). The highest Vce stayed at 1.384 V, in the LO buffers, the lower
quad's highest rose from 1.137 to 1.199 V and the transconductor's fell
from 1.144 to 1.081 V, all under the 1.5 V limit.

Analysis. With soft switching each quad multiplies by a near-sinusoid, and
the 2 f_LO term of sin(x) sin(x - phi) does not depend on phi, so the null
at the in-phase LO fills in. The depth rises with the swing at the
switching junctions, which the LO buffer cannot raise much further inside
its own Vce limit at the ff corners. The static switching curve of one quad
(``signoff sim signoff/rusqa.toml switching --corner tt``) gives 12.1, 13.3,
14.2 and 15.1 dB at 0.31, 0.36, 0.40 and 0.45 V, well under the plan's
figures, because the lower switch's collector-base junction is forward
biased at the top of the swing in this stack. The transient reaches
19.2 dB because the upper quad sees the lower quad's current as a square
wave. The common-emitter node is a pole at 296 GHz (cepole run), so the
234 and 390 GHz products reach the upper quad 41 degrees and more late,
which bounds the null's depth, as the plan's section 3.2 foresaw. The row
stays on the pending list with its best figure, 19.2 dB.

Neither of the two levers named by the plan deepens the null. The shunt
inductors of attempt 4 lead the 78 GHz product and leave most of the lag
at 234 and 390 GHz. The cepole block run with a differential inductor
across the cei ports (``signoff sim`` on a copied configuration, tt,
``--at lpk=30p,50p,80p,120p,200p``) gives, at 200 pH, -6.6, 36.6 and 46.1
degrees of lag at 78, 234 and 390 GHz, against 17.7 and 41.2 degrees at 78
and 234 GHz without it. The LO alignment corrects a pure delay, a lag in
proportion to frequency, and the lag at 234 GHz departs from three times
the lag at 78 GHz by -12 degrees without the inductor and by +56 degrees
with it. Shunt peaking therefore moves the node further from a delay, and
it cost 1.2 dB of gain. Only a series element between the lower quad's
collectors and the upper quad's emitters could take the node capacitance
out of the path, and it would have to be drawn inside the core.

The larger spacing of attempt 5 does not sharpen the switching either. The
switching block run at vbu of 2.50, 2.56, 2.62 and 2.68 V with vbl at
1.54 V (``signoff sim signoff/rusqa.toml switching --corner tt --at
vbu=2.50,2.56,2.62,2.68``) gives 14.18, 14.23, 14.27 and 14.31 dB at 0.40 V,
so a wider spacing hardly sharpens the curve, and the transient of
attempt 5 agrees. The collector-base forward bias of the lower switch is
therefore not what softens the switching. The switches' emitter and base
resistance remain as the cause, and the depth rises only with the swing at
the switching junctions.

1.8 IF offset far above its budget
----------------------------------

The offset row asks for at most 10 mV, the worst of 30 fixed-seed mismatch
samples at tt. The offset bench (run by ``signoff run``, see the README)
gave 4.8 to 72.0 mV for the worse channel of each sample, 26 of the 30
above 10 mV. The plan budgets 3 mV sigma (2.0 mV from the upper quads,
1.3 mV from the followers, 1.5 mV from the loads), and the followers alone
were measured at 1.23 mV sigma, so most of the offset comes from elsewhere.
The breakdown by device group (``make offset-breakdown``) and the block
runs of the core in 1.10 name the cause: LO-rate current from mismatched
junction capacitance in the switching quads, which the upper quad
rectifies. The attempts to reduce it are in 1.11. The row stays on the
pending list with its worst figure.

1.9 Upper-quad collector-base forward bias at the low rail and cold
-------------------------------------------------------------------

Row vcb_upper asks that no upper-quad HBT sees its collector more than
0.3 V below its base at 3.135 V and -40 C, LO swing included. The mixer
bench gave -0.380 V at ff_cold, -0.327 V at tt and -0.169 V at ss_cold.
Cause: vbu is a Vbe multiplier referenced to ground, so at -40 C it rises
with Vbe while the load node falls with the 3.135 V rail. The fast corner
adds the largest LO swing (0.45 V a side). Fix, not made yet: take a share
of vbu from vdd, as the plan's section 3.1 suggests, so that the upper base
and the collector loads move together, and then recheck vce_max at the top
rail, where the same share raises the lower quad's Vce.

1.10 IF offset from LO feedthrough in the quads
-----------------------------------------------

The offset is made in the switching quads. ``make offset-breakdown`` runs
the offset bench on copies of the netlists under build/breakdown, in which
the kit's per-instance mismatch switch (mm_ok = 0) is set on every device
except one group, so that each group's spread is seen alone. It uses
benches/offset_short.sp, which stops at 1.2 ns and averages over the last
31 LO periods. On seeds 1 and 2 with full mismatch it gave -1.62 and
-19.08 mV, and -26.08 and -17.67 mV, against -1.20 and -18.89 mV, and
-25.96 and -18.13 mV from the 3 ns offset bench
(``signoff sim signoff/rusqa.toml offset_short --corner tt --samples 3``
and ``signoff sim signoff/rusqa.toml offset --corner tt --samples 2``).
Note that the kit draws no random number for an instance whose switch is
off, so a seed draws different values for a group alone than in the whole
mixer. The groups' rms values add as variances, while the values of one
seed do not add.

The table below is from ``make offset-breakdown SAMPLES=5 JOBS=1`` (seeds 1
to 5, tt, schematic). A group's line count is the number of kit instance
lines in the netlists, each of the core's lines being used by both channels.

.. list-table::
   :header-rows: 1

   * - Group
     - Instance lines
     - rms I (mV)
     - rms Q (mV)
     - Worst (mV)
   * - lower-quad HBTs
     - 16
     - 19.3
     - 7.3
     - 36.2
   * - upper-quad HBTs
     - 16
     - 6.6
     - 12.2
     - 18.7
   * - transconductor HBTs
     - 8
     - 1.4
     - 0.6
     - 2.3
   * - load resistors
     - 2
     - 1.2
     - 1.2
     - 2.0
   * - IF followers (HBTs, resistors, sinks)
     - 37
     - 1.5
     - 0.7
     - 2.1
   * - LO buffers
     - 24
     - 0.0
     - 0.0
     - 0.0
   * - reference
     - 58
     - 0.0
     - 0.0
     - 0.0
   * - everything else (mirrors, degeneration, IF caps, couplers, matches, alignment)
     - 22
     - 0.1
     - 0.2
     - 0.3
   * - all devices
     - 183
     - 13.7
     - 16.7
     - 26.1
   * - root sum of squares of the single groups
     - 
     - 20.5
     - 14.3
     - 

The two quads carry the offset, as the first breakdown on 8 seeds had
found. The LO buffers and the reference add nothing, because with matched
quads an LO or bias error is the same on both sides. Five seeds give each
rms to about 30 %. The run took 81 CPU-minutes (1.8 a sample on the
shared machine), so the default of 30 seeds for every group takes about
8 CPU-hours.

The core alone was then run with its bias from the reference and ideal LO
sources at the quad bases (the offcore block run, benches/offset_core.sp,
``signoff sim signoff/rusqa.toml offcore --corner tt --samples 8 --at
flo=...``), at 78 GHz and at 7.8 GHz on seeds 1 to 8. The upper LO keeps a
quarter period plus a fixed 2.14 ps behind the lower one, which is the
conversion peak of the core at 78 GHz (150 degrees) and 96 degrees at
7.8 GHz. The run also reads the differential LO-rate current into the
upper quads' emitters at the cei and ceq ports, split into its part in
phase with the lower LO voltage and its part 90 degrees ahead of it.
Values are rms over the 8 seeds and both channels, the offset per channel.
The third row comes from an earlier form of the deck that held the upper
LO 150 degrees behind at both frequencies.

.. list-table::
   :header-rows: 1

   * - LO
     - Offset rms, I and Q (mV)
     - Worst (mV)
     - ce current ahead of the LO (uA rms)
     - ce current in phase (uA rms)
   * - 78 GHz, upper 150 degrees behind
     - 28.8, 27.2
     - 54.7
     - 169
     - 199
   * - 7.8 GHz, upper 96 degrees behind
     - 5.5, 4.6
     - 10.1
     - 24
     - 151
   * - 7.8 GHz, upper 150 degrees behind
     - 18.0, 15.7
     - 31.8
     - 25
     - 150

The current ahead of the LO falls by a factor of 7 for a tenth of the
frequency, so it is a capacitive current, from the spread of the
switches' junction capacitances (the kit's 10 % area draw scales them).
The current in phase with the LO hardly changes with frequency. It comes
from the spread of the switching curves and of the transconductor
currents. Most of the offset at 78 GHz depends on frequency: at 7.8 GHz,
with the same switching phases, only 5 mV rms is left.

A least-squares fit of the 78 GHz offsets against the two parts gives
-0.065 mV per uA of the part ahead of the LO and -0.115 mV per uA of the
part in phase, with 10.8 mV rms left over (against 27.9 mV). So the upper
quad rectifies the LO-rate current at its emitters along the phase of its
own base LO, 150 degrees behind the lower LO, with close to the full-wave
factor R_L x 2/pi (0.13 mV per uA). A current that follows the lower
switches arrives about 60 degrees late, as the signal does, and is
rejected because the upper LO is aligned in quadrature with it. A
capacitive current from the lower switches' collector-base junctions leads
the lower LO by 90 degrees less the common-emitter lag, which puts it 222
degrees from the upper LO, so 74 % of it is rectified. Without any lag it
would sit exactly in anti-phase with the upper LO and be rectified
entirely, so a smaller lag at the common-emitter node cannot lower this
term. The third row shows the same projection at 7.8 GHz: moving the upper
LO 54 degrees away from the signal's quadrature raises the offset from 5
to 17 mV rms, because the in-phase current is then rectified too.

A signal current and an LO-rate feedthrough current at the common-emitter
node have the same frequency, so no filter at that node can separate them.
The term scales with the load (and so with the gain), with the LO swing
and with the spread of a switch's collector-base capacitance, which grows
with the square root of its instance count.

1.11 Offset reduction attempts
------------------------------

Each attempt below keeps every row's limit. The figures are the worse
channel's worst and the rms per channel over the seeds named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - Run
     - Offset
   * - 1
     - 270 pH inductor between cei_p and cei_n and between ceq_p and
       ceq_n, upper LO moved 17.7 degrees earlier for the lag that it
       removes
     - offcore block run on a copy of its deck with the inductors across
       the cei and ceq ports, seeds 1 to 8, 78 GHz
     - worst 45.4 mV, rms 26.3 mV (I) and 24.6 mV (Q), against 54.7, 28.8
       and 27.2 mV without them. In the whole mixer (offset_short bench on
       the copied netlists of in-phase attempt 4, seeds 1 to 3): worst
       24.2 mV, rms 14.2 and 18.4 mV, against 26.1, 15.3 and 17.3 mV
   * - 2
     - lower-quad collector-base margin 60 mV larger, vbl lowered (the
       change of attempt 5 in 1.7)
     - offset_short bench on the copied netlists, seeds 1 to 4
     - worst 26.0 mV, rms 15.0 mV (I) and 18.4 mV (Q), against 26.1, 15.1
       and 18.6 mV for the same seeds unchanged (the all line of the
       breakdown run)
   * - 3
     - core only: load halved to 102 ohm (xrlp and xrln w=16e-6), eight
       transconductor instances a side with 5 ohm degeneration (xrep and
       xren w=40e-6), so the side current doubles to 5 mA through the
       unchanged 40 ohm mirror, and IF caps doubled (w=l=25.4e-6)
     - offcore block run on copied netlists, seeds 1 to 8, 78 GHz, upper
       LO still 150 degrees behind
     - worst 13.4 mV, rms 7.8 mV (I) and 6.7 mV (Q), against 54.7, 28.8
       and 27.2 mV. The whole mixer with this core (mixer bench on
       the copied netlists, tt) gave 0.88 dB (I) and 1.26 dB (Q) of gain,
       5.7 dB below the present core and under the 3 dB row, so the
       offset fell by about 6 dB at equal gain, close to the halved load

Attempts 1 and 2 leave the offset where it was, as 1.10 predicts. The
lower quad's capacitive feedthrough is rectified whatever the lag at the
common-emitter node, and a wider spacing barely changes the collector-base
capacitance. The offset falls only where the same gain is reached with a
smaller load, because the feedthrough current depends on the switches and
the LO and not on the signal current. Attempt 3 does that in the core,
which is reported for the drawn core and not changed in cells/. As tried
it loses 5.7 dB of gain, most likely because eight transconductor instances double
the input capacitance that the RF match was tuned for, so the match and
the LO alignment would have to be redone before its offset can be judged
at the gain rows' limits. The row stays on the pending list with its worst
figure, 72.0 mV.
