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

All five attempts were made on the schematic. On the drawn core the null
deepens to 34.6 dB and the row is met (section 1.23).

1.8 IF offset far above its budget
----------------------------------

The offset row asks for at most 10 mV, the worst of 30 fixed-seed mismatch
samples at tt. The offset bench (run by ``signoff run``, see the README)
gave 4.8 to 72.0 mV for the worse channel of each sample, 26 of the 30
above 10 mV. The plan budgets 3 mV sigma (2.0 mV from the upper quads,
1.3 mV from the followers, 1.5 mV from the loads), and the followers alone
were measured at 1.23 mV sigma, so most of the offset comes from elsewhere.
The breakdown by device group (``make offset-breakdown``) and the block
runs of the core in 1.18 name the cause: LO-rate current from mismatched
junction capacitance in the switching quads, which the upper quad
rectifies. The attempts to reduce it are in 1.19. The row stays on the
pending list with its worst figure.

1.9 Upper-quad collector-base forward bias at the low rail and cold
-------------------------------------------------------------------

Row vcb_upper asks that no upper-quad HBT sees its collector more than
0.3 V below its base at 3.135 V and -40 C, LO swing included. The mixer
bench gave -0.380 V at ff_cold, -0.327 V at tt and -0.169 V at ss_cold.
Cause: vbu is a Vbe multiplier referenced to ground, so at -40 C it rises
with Vbe while the load node falls with the 3.135 V rail. The fast corner
adds the largest LO swing (0.45 V a side).

Fix: both base nodes of the Vbe multipliers sink a current led by vdd, through
mirrors weighted by each multiplier's top resistor, so that vbl and vbu each
rise 0.18 V per volt of vdd and their spacing stays fixed. The multiplier
ratios were cut to 1.23 and 2.16 Vbe, which lowers both biases by 0.11 to
0.13 V at 3.135 V and -40 C and by about 0.05 V at tt. A share on vbu alone
would have narrowed the spacing at the low rail and widened it at the top
rail. With the LO-buffer changes of section 1.11 in place, the mixer bench
at 3.135 V and -40 C (``signoff sim signoff/rusqa.toml mixer --corner CORNER
--at vdd=3.135 --at temp=-40``, vlo at the corner's value) gives the
figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Upper-quad lowest Vcb
     - Load drop
   * - tt
     - -0.220 V
     - 0.424 V
   * - ss_cold
     - -0.057 V
     - 0.402 V
   * - ff_cold
     - -0.275 V
     - 0.442 V

1.10 Load drop margin taken by the lower quad bias
--------------------------------------------------

Lowering vbl by 0.11 V at 3.135 V and -40 C (section 1.9) cut the upper-quad
load drop at ss_cold from 0.404 V to 0.4015 V against the 0.4 V row. Cause:
the transconductor's collector sits one Vbe below vbl, so at the cold, slow
corner its collector-base junction is about 0.3 V forward and the lower vbl
pushes it further, which takes part of the mirror current out through the
base. Fix: none needed for the row, which is met. Note that the load drop
and the upper-quad Vcb pull vbl and vbu in opposite directions at the same
condition. By hand estimate, 2 % more transconductor current would add
8 mV of drop and take 8 mV of upper-quad Vcb.

1.11 LO swing at the slow corners
---------------------------------

The LO swing at the quad bases, a side, is 0.41 V at tt, 0.26 V at ss_cold,
0.19 V at ss_hot and 0.45 V at ff_cold, against a wish of 15 % about the tt
value. The short runs below (the mixer for 1.6 ns at ss_hot, LO read over the
last 0.4 ns, schematic) looked for the cause.

.. list-table::
   :header-rows: 1

   * - Change in the LO buffer
     - Base, a side
     - Collector, a side
     - Quad bases, a side
   * - none (tt for reference)
     - 0.128 V
     - 0.241 V
     - 0.406 V
   * - none
     - 0.121 V
     - 0.097 V
     - 0.186 V
   * - attenuator shunt 1.3 to 2.2 um, more drive
     - 0.143 V
     - 0.115 V
     - 0.218 V
   * - replica resistor 1.85 to 2.4 um, tail current up 19 %
     - 0.118 V
     - 0.107 V
     - 0.205 V
   * - tank inductors 22.5 to 19 pH
     - 0.122 V
     - 0.097 V
     - 0.185 V

Cause: at ss_hot the pair's collector swing is smaller than its base swing,
and it follows the drive in proportion, while the tail current moves it by
half its own change and the tank tuning not at all. The pair is therefore
not switching fully. It is limited by the base current that the attenuator
can supply at 78 GHz, so its output follows the HBT's current gain at the LO
frequency, about fT / f, which falls with the slow HBT corner and with
temperature. The same drive increase gave +10 % at ff_cold with the top
rails (0.49 V) and +13 % at ss_cold (0.29 V), so it levels the corners only
slightly.

Fix kept: the attenuator's shunt resistors at 2.2 um (0.14 V a side at the
bases) and the LO-buffer bias copied from the PTAT core instead of the bias
sum, which gives the tail 17 % more current at 125 C and 9 % less at -40 C.
Together they raised the swing at ss_hot to 0.24 V and moved ff_cold at
3.135 V and -40 C from 0.443 to 0.462 V (short runs), which the vdd share of
section 1.9 absorbs. The swing still spans about 2:1 over the corners.
Holding it within 15 % needs a buffer whose gain at 78 GHz does not rest on
fT, for example a second stage or a swing-sensing loop that sets the tail
current.

1.12 Highest Vce at the top rails
---------------------------------

The second-stage design review took the lower quad, at the upper LO peak, as the device
that sets vce_max at ff_cold (1.38 V). The per-device probes of a short run
at ff_cold with 3.465 V and 1.365 V show otherwise: the LO-buffer pairs reach
1.384 V and the reference's xq2a 1.358 V, while the lower quads reach
1.137 V, the upper quads 1.11 V and the transconductors 1.14 V. The vbu-vbl
spacing therefore has about 0.36 V of Vce margin, and the top-rail limit
rests on the LO buffers, whose Vce rises with the LO drive.

1.13 Conversion gain at ss_hot
------------------------------

The gain at ss_hot is 0.55 dB (I) and 0.89 dB (Q) on the first cut, against
a design target of 3 dB at the worst corner. Raising the LO swing there from
0.19 to 0.24 V a side (section 1.11) gave only 0.75 and 1.08 dB
(``signoff sim signoff/rusqa.toml mixer --corner ss_hot --at vdd=3.135
--at vlo=1.235 --at temp=125``). ss_cold reaches 5.4 dB with 0.26 V of
swing, so most of the 4.6 dB lost at ss_hot does not come from the LO drive.
It points to the core at 125 C and wcs (the transconductor's roll-off at
156 GHz and the common-emitter pole). Not fixed. These figures are of the
schematic core. On the drawn core the clean-clone sign-off run of
2026-12-20 reads -3.17 dB (I) and -2.67 dB (Q) at ss_hot, so the row of
0 dB is unmet there and stands on the pending list.

1.14 Upper-quad Vcb at the highest LO trim code
-----------------------------------------------

``make trimcode`` runs a copy of the mixer bench with both trim pins on vdd
(code 11, 1.1 of nominal LO-buffer bias). A short run of that copy at
ff_cold, 3.135 V and -40 C (3 ns, stress read over the last 1 ns) gave
-0.306 V on the upper quad, with 0.486 V of LO a side at the lower quads,
where the default code gives -0.285 V in the same short run and -0.275 V in
the mixer bench. Cause: the code raises the swing at ff_cold by about 5 %,
and the upper-quad Vcb follows the swing one for one. At the top rails
(3.465 V, 1.365 V) the same copy of the mixer bench gave 1.398 V highest
Vce at ff_cold. These runs were made on the schematic core. On the drawn
core the default code already misses both rows at ff_cold, with -0.530 V
upper-quad Vcb at 3.135 V and -40 C and 1.529 V highest Vce at the top
rails (clean-clone sign-off run, 2026-12-20), and both stand on the pending
list (section 1.22).

1.15 CI beyond its processor budget
-----------------------------------

A whole CI run took about 340 CPU-minutes, near 170 minutes of wall time on
a 2-core machine, against CI's 120 minutes. Cause: every mixer-type run was
8 ns long at a 0.1 ps step cap with gear integration, about 7.3
CPU-minutes, and the configuration asks for ten of them, two in the
in-phase bench and thirty 3 ns offset samples.

Fix, each step checked at tt on the schematic against the 8 ns bench. The
IF is fitted (offset, cosine and sine) over 130 LO periods, a third of the
IF period, after 1.8 ns of settling, so a run is 3.47 ns long. The in-phase
bench settles 2.5 ns, because its null settles more slowly (19.19 dB
against 19.13 dB over the IF period from 3 to 8 ns). A larger
step cap with gear integration damps the 156 GHz RF: at 0.2 ps the gain
read 0.2 dB low. Trapezoidal integration at 0.2 ps agreed with gear at
0.1 ps within 0.02 dB and 0.1 mV of stress, at about 60 % of the processor
time, so the RF benches use it. Against the 8 ns bench the shortened mixer
bench read I 0.01 dB and Q 0.01 dB low, the highest Vce and the LO
buffers' lowest Vcb within 1 mV, and the upper quads' lowest Vcb 5.7 mV
lower (-0.0647 V against -0.0589 V), which is the safe side of that row's
lower limit. The upper-quad Vcb needs about 2.5 ns to settle within 1 mV,
because vbu and the IF load nodes drift as the LO turns on, and 0.7 ns more
on every mixer run did not fit the budget. The offset is averaged over the
last 23 LO periods of a 0.8 ns run, within 3.3 % of the 2 to 3 ns average on
four of five fixed seeds and 9.5 % low on the smallest (4.9 against
5.4 mV). make typ pins the tt conditions so that it makes one run, not
three. The whole .ci/run then comes to about 100 CPU-minutes (README,
section 7).

1.16 make typ failed on a fresh clone
-------------------------------------

make typ ended with "1 of 1 runs printed no cg_i_db". Cause: the mixer deck
printed about 160 per-device stress values, signoff sim shortens a run's
figure line after the first few, and the project's parser of that line
found no gain. Fix: the generated probes fold into the stress figures
inside the deck's control block (vce_max_v, vcb_min_v, vcb_lower_min_v,
lobuf_vcb_min_v), and make typ prints signoff's own row lines with no
parser of its output. CI runs make typ.

1.17 Start-up compared against a run at the same instant
--------------------------------------------------------

The startup bench read a ramped run and a forced-on run, both at 3 us, and
gave exactly 0 % at every corner, so a drift common to both would have
passed, and it ran the reference alone with one-device loads. Fix: the
bench ramps the whole receiver with the LO off and reads each block's
current (both transconductors through their loads, both LO buffers through
their tail resistors, both followers through their collector resistors) at
3 us, against the operating point with the rails at their final value. An
operating point with under 50 mV across any of those resistors is not an
on state, and the figure is then 100 %. With the start-up kick left open
(the startup_open fault) the operating point is still the on state, the
ramped run stalls at a quarter of it and the bench gives 77.8 % at tt
(``signoff sim signoff/rusqa.toml startup --corner tt`` on a patched copy).

1.18 IF offset from LO feedthrough in the quads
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

1.19 Offset reduction attempts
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

Attempts 1 and 2 leave the offset where it was, as 1.18 predicts. The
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

1.20 Gain lost on the first drawing of the core
-----------------------------------------------

The first drawing placed each quad as one row of sixteen HBTs. On its
extraction (C only) each ce net carried 23.7 to 26.6 fF of wiring, each cg
net 21 to 24 fF and each LO net 34 fF, 13.3 fF of it to its partner, against
the 3 and 8 fF that the schematic had estimated. The ce pole fell from 411
to 126 GHz (``signoff sim signoff/rusqa_core.toml corepole --corner tt``),
the LO swing at the quad bases from 0.41 to 0.17 V a side, and the gain at
tt from 6.61 and 6.48 dB to 1.57 and 2.02 dB (``make typ``). Retuning the
quad-base shunt inductor alone brought the swing back to 0.40 V but the gain
down to 0.36 and 0.87 dB, because the 2f common-mode trap shares that
inductor.

Fixes, each run with ``signoff sim signoff/rusqa.toml mixer --corner tt``
on the extracted core:

.. list-table::
   :header-rows: 1

   * - Change
     - Gain I, Q at tt
   * - compact floorplan: each quad a 4 by 8 array of alternating lower and
       upper rows beside the LO spine, ce 18.7 to 19.1 fF, cg 19 to 19.8 fF,
       LO 21.4 to 22.0 fF with 1.7 to 3.1 fF to the partner, ce pole
       160 GHz
     - 2.54, 2.84 dB
   * - one more Gm mirror unit (26, 4 % more transconductor current) and
       loads of 214 ohm in place of 204 ohm
     - 3.28, 3.58 dB
   * - quad-base shunt inductor 200 to 140 pH and 2f trap capacitors 20 to
       28 fF, which puts the LO swing's peak at tt (not kept, section 1.21)
     - 3.66, 3.95 dB

The extra current and load were also needed for the core's own row: the
first drawing met core_load_drop at ss_cold by 0.3 mV, and the changes give
0.4315 V there (``signoff run signoff/rusqa_core.toml``). The floorplan is
close to what the kit's cell allows, because the npn13G2 cell's own metal
and pin pads already put about 10 fF on each ce net.

1.21 Highest Vce at ff_cold on the drawn core
---------------------------------------------

The extracted core gives 0.63 V of LO a side at the quad bases at ff_cold
and a highest Vce of 1.529 V against the 1.5 V row (``signoff run
signoff/rusqa.toml``, 2026-12-20, in the project). Cause: the quad-base
network is tuned below the LO at tt, so the fast corner's smaller
capacitances bring it onto resonance. A retune that puts the peak at tt
(shunt inductor 140 pH, trap capacitors 28 fF) gave 1.481 V at ff_cold and
3.66 and 3.95 dB at tt, but it moved the in-phase null from 1 degree to
about -42 degrees, and the in-phase rejection fell from 34.6 to 9.1 dB
(same run with the retune, and ``signoff sim signoff/rusqa.toml phase
--corner tt --at lo_phase=-40,-25,-10,5,20,35``). Near resonance the phase
at each level's quad bases follows its load, and the lower and upper quads
load their networks differently. Moving the LO alignment section from 50 to
8 degrees put the null back near 5 degrees but cut the gain at 90 degrees to
-6.7 dB (``--at lo_phase=-10,0,10,90`` on a copy). The network that holds
the alignment is kept, and vce_max stayed on the pending list with 1.529 V, until the network of section 1.30 met it.
Holding the swing across corners (section 1.11) would mend both.

1.22 I/Q imbalance and upper-quad Vcb at the fast corners
---------------------------------------------------------

On the drawn core Q gains more than I, 0.30 dB at tt, 0.97 dB at ff_cold
and 1.10 dB at ff_hot against the 1 dB row, while the schematic gives 0.15,
0.01 and 0.02 dB (``make schematic``). The difference grows with the LO
swing, which the fast corners raise to 0.63 V a side. The cause is not
found; the ce and cg nets of the two channels carry the same wiring within
0.4 fF. The same LO swing takes the upper quad's collector 0.51 V below its
base at ff_cold, 3.135 V and -40 C (0.41 V with the retune of section 1.21),
past the -0.3 V row. Both stayed on the pending list until revision 2 (section 1.30).

1.23 In-phase rejection on the drawn core
-----------------------------------------

On the extracted core the in-phase null deepens: the inphase bench gives
34.6 dB at tt (``signoff run signoff/rusqa.toml``, 2026-12-20, in the
project), against 19.2 dB on the schematic, and the fine sweep puts the null
near +1 degree (``signoff sim signoff/rusqa.toml phase --corner tt --at
lo_phase=-8,0,8,75,90,105,120`` before the loads went to 214 ohm: -19.0,
-36.6 and -23.7 dB of I gain at -8, 0 and 8 degrees). The ce node's
larger capacitance (section 1.20) lowers its pole to 160 GHz, which shifts
the 78 GHz and 234 GHz products so that the null fills in less. The row is
met on the drawn core, so the out-of-reach route of section 1.7 is not
taken.

1.24 Switching functions from a DC-stepped LO-only transient
-------------------------------------------------------------

The first block runs for the model took each quad's switching function from
a short LO-only transient with 20 mV of DC across the transconductor bases
and the quad's output nodes pinned, dividing the pinned current by the held
quad's current at the same input. The lower quad's "switching function"
came out at 2.4 times its held value, spiking at each LO crossing and
decaying within half a period, and the model read 9.2 dB at tt against the
transistors' 3.28 dB (``signoff sim signoff/rusqa.toml model --corner tt``
on that version). With no DC input the pinned current was 0.07 mA, with
40 mV twice that of 20 mV, so the excess is the DC input's own
modulation of the cg nodes' charge, which swings 0.3 V at 2 f_LO, and not a
steering that an RF current sees. Each quad's switching function is now its
swept switching curve (a DC sweep of its base voltage with the other quad
held) taken at the LO waveform that the short transient puts on its bases.
A first version pinned the nodes with voltage sources set from a separate
operating point, which did not converge with the loads pinned; the
transient pins are now 1 nF to a 0 V source, open at the operating point.

1.25 Model agreement over the corners
-------------------------------------

Three ways of giving the model the upper quad's lag were run against the
transistor mixer. The figures of the kept one come from the agree bench in a
clean-clone CI run (2026-12-20, build/signoff/rusqa), and those of the
second from the same run's block data read again by the model with the
pole from the lag. The transistor gains are the agree bench's own (65 LO
periods after 1.2 ns).

1. A pole from the phase of the ce node's impedance with both quads held
   (161 GHz at tt): 4.78 and 5.08 dB at tt against 3.28 and 3.58 dB, with a
   factor of 2 in the IF transimpedance mended on the way (a test current
   between the two load nodes is a differential current of twice its value).
   Not run at the other corners.
2. A pole from the lag of the current through the ce node and the held
   upper quad at f_rf - f_lo (81 GHz at tt): errors of 0.10 dB at tt,
   0.97 dB at ss_cold, 3.6 dB at ss_hot, 1.9 dB at ff_cold and 0.71 dB at
   ff_hot. The pole that matches the lag overstates the loss where the lag
   is large (at ss_hot 62 degrees, a pole at 42 GHz and a magnitude of 0.47,
   against 0.71 measured).
3. A pole from that transfer's magnitude and a delay for the rest of its
   lag (134 GHz and 0.49 ps at tt, 79 GHz and 0.61 ps at ss_hot, 210 GHz and
   0.38 ps at ff_cold): errors of 2.16 dB at tt, 1.51 dB at ss_cold,
   0.47 dB at ss_hot, 3.12 dB at ff_cold and 2.40 dB at ff_hot.

The third is kept, because it holds the measured transfer in magnitude and
phase and its worst corner is the lower (3.12 against 3.6 dB). Its model
stands above the transistors at every corner, more where the LO swing is
wide: 0.47 dB at 0.17 V a side, 2.16 dB at 0.39 V and 3.12 dB at 0.63 V.
That is the part that the static switching curve cannot hold, because at
78 GHz a quad with a wide swing spends its transitions in charge that the
DC sweep does not see (finding S4 of the design review). Taking the
switching itself from a transient without the cg-node artefact of section
1.24 would need an RF probe at 2 f_LO and two runs of opposite RF phase,
which the CI budget does not hold. model_agreement stays on the pending
list with its worst figure.

The kept model also misplaces the phase curve. At tt its phase table (model
bench, last clean-clone CI run) peaks at 5.76 dB at an external LO phase of
75 degrees and nulls at 160 and 340 degrees, only 9.5 dB down, while the
transistors null at -0.9 degrees, 37 dB down, and peak near 90 degrees
(make phase on the drawn core). With square switching functions the model
nulls at 0 and 180 degrees as it must (its tests), so the fault lies in the
measured inputs: the static switching curves at the transient's LO
waveforms carry none of the quads' own switching delay, and one pole and
one delay fitted at 78.2 GHz do not give the upper quad's lag at the other
products. The datasheet's phase plot shows both curves. This stands on the
pending list as model_phase_shape.

1.26 A slip that moves the model's P1dB
---------------------------------------

The model's P1dB is about -6 dBm, and it comes from the transconductor: the
output curve, read at the IF port, stays linear past 0.6 V. Five slips in
the circuit netlists were tried at tt before one was planted.

- Gm mirrors at a tenth of their width (w=13e-6): no 1 dB compression up to
  -1.5 dBm, where the input leaves the swept range; with a tenth of the
  current the pseudo-differential pair is nearly exponential and expands.
- vbu divider top resistor 242.7 um for 142.7 um: -6.81 dBm, the upper quad
  nearer saturation and the load curve down 1.6 dB at 0.56 V.
- vbl divider top resistor 26.2 um for 66.2 um: -5.39 dBm.
- Gm mirrors ten times wide (w=1300e-6), vbl divider bottom resistor
  29.11 um, or the followers' collector resistors 13 um for 1.3 um: the
  stack saturates and the LO-only transient stops at its first time point,
  so the model is never reached.
- The I channel's followers fed from a misspelt bias net: the block runs
  finish, and the output curve at the IF port spans +-52 nV, less than the
  IF at -40 dBm.

The last is planted as follower_bias_open. At first the model stopped on an
output beyond its curve, and signoff's fault check, which wants a figure
that moves from pass to fail, found p1db failing without a figure
(clean-clone CI run, 2026-12-20). The model now holds an output beyond its
swept curve at the curve's end, the furthest that the swept drive took it,
and says so in a note, while an input beyond the transconductor's sweep
still stops it. Under the slip the I channel is compressed by more than
1 dB at -40 dBm and p1db reads -40 dBm, the start of the power sweep
(``signoff sim signoff/rusqa.toml model --corner tt`` on a patched copy).
By hand estimate the transconductor's own compression cannot fall below
about -14 dBm, because its linear range stays near 2 Vt a side however
little current it carries, so only an output that cannot swing moves the
figure that far.

1.27 CI time with the model benches
-----------------------------------

The model and agree benches at every corner, the model fault at every
corner and the noise bench took a clean-clone CI run to 173 CPU-minutes
(34 minutes of wall time, 2026-12-20), with other simulations beside it,
against the 100 CPU-minutes that a two-core machine allows. Measured alone
at tt, the model bench took 54 CPU-seconds after its sweeps were sized (the
quad sweep to 1.1 times the LO's peak, the transconductor sweep to the end
of the compression table) and the agree bench 180, of which the transistor
mixer is 125 (65 LO periods after 1.2 ns, reading the gains within 0.03 dB
of 130 periods). The mixer bench, run 13 times, now settles 1.2 ns instead
of 1.8 ns. At tt that moved the gains by +0.02 and -0.01 dB, the upper and
lower quads' lowest Vcb by -3.1 and -3.7 mV and the load drop by +3.5 mV
(``signoff sim`` run folder rerun by hand with the shorter transient). At
the fast corners the shorter settling reads more: in the clean-clone CI runs
of 2026-12-20 the I/Q imbalance went from 0.97 to 1.13 dB at ff_cold and
from 1.10 to 1.29 dB at ff_hot, and the phase error from 3.60 to 4.48
degrees and from 3.70 to 4.31 degrees. The imbalance row was already
pending at ff_hot and now misses at ff_cold too; the phase error row is
still met. The load drop is the one figure that moved towards its limit
where it is met, and it keeps 32 mV of margin at ss_cold. Even so the last
clean-clone CI run took 173.5 CPU-minutes (README, section 9), and that
stays on the pending list as ci_time. CI no longer runs make typ, whose row the whole
sign-off run judges.

1.28 Gain lost in the core's RF path at ss_hot
----------------------------------------------

The drawn core gave -3.17 dB (I) at ss_hot against 3.30 dB at tt. The
core-alone block run (benches/corealone.sp: the extracted core biased by
the reference, ideal LO sources from 50 ohm a side at the quad bases with
the upper LO 60 degrees beyond quadrature, RF through the match, gain read
at the load nodes) confirmed that the loss is in the core and not in the
LO drive. The table gives its I gain on the core of the last release
(``signoff sim signoff/rusqa.toml corealone --corner C --at
swing=0.2,0.3,0.4,0.5``, 2026-12-20).

.. list-table::
   :header-rows: 1

   * - Swing a side (V)
     - 0.2
     - 0.3
     - 0.4
     - 0.5
   * - tt (dB)
     - 4.00
     - 3.97
     - 3.59
     - 3.08
   * - ss_hot (dB)
     - -1.87
     - -2.17
     - -2.96
     - -3.86

The same bench on the schematic core at tt and 0.4 V, with one group of the
extracted wiring capacitance added at a time (benches/corealone_wiring.inc,
written by rusqa/wiring.py from signoff's extraction), split the 3.2 dB
lost on extraction. The RF input nets after the match cost 2.17 dB, the cg
nets 1.11 dB, the LO nets and transconductor emitters 0.19 dB each, while
the ce and load nets read 0.25 and 0.17 dB higher. With every capacitance
added the schematic reads 3.60 dB against 3.59 dB extracted, so the wiring
accounts for the whole loss.

Each lever below was run on the extracted core with the mixer bench at
ss_hot (3.135 V, 1.235 V, 125 C).

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - Gain I / Q at ss_hot
   * - 1
     - external degeneration 10 to 5 ohm, mirror resistor halved
     - -3.21 / -2.67 dB against -3.17 / -2.67 dB. Rejected, because at
       156 GHz the input is set by base resistance and fT, not by the
       degeneration.
   * - 2
     - transconductor current rising 0.2 %/K (each mirror 19 units of the
       bias sum and 8 of the PTAT core, the -40 C current held: 587, 681
       and 814 uA at -40, 27 and 125 C)
     - -2.49 / -1.98 dB, +0.69 dB. Kept. The load drop at 3.135 V and
       -40 C is unchanged (0.436 V at ss_cold).
   * - 3
     - cg pair tuned at 156 GHz by a lumped inductor between cg_p and
       cg_n outside the drawn core (the core brings out cgi_p, cgi_n,
       cgq_p and cgq_n), 35 pH
     - -1.34 / -0.71 dB, +1.9 dB, but the in-phase null is lost (section
       1.29). Removed.
   * - 4
     - RF match retuned to the transconductor input as drawn (5.7 - j23
       ohm a side at tt and 8.5 - j22 ohm at ss_hot, from an .ac run of the
       extracted core with the match removed), 43 pH series and 42 fF
       shunt in place of 64 pH and 20 fF
     - with attempt 2, the LO network of section 1.30 and no cg tuning:
       -2.19 / -2.49 dB at ss_hot and 3.85 / 3.42 dB at tt, but the I/Q
       phase error rose to 6.51 degrees at ff_cold and 5.63 degrees at
       ff_hot, because the match's reflection reached 0.28 at ff_cold and
       the RF coupler left quadrature.
   * - 5
     - match swept over 37 to 49 pH and 4.5 to 6 um of shunt cmim side at
       every corner (.ac, reflection at each coupler port); 46 pH and 42 fF
       keep the reflection at or under 0.22 at every corner
     - -2.62 / -2.67 dB at ss_hot, 3.62 / 3.31 dB at tt, phase error 4.62
       and 3.89 degrees at ff_cold and ff_hot. Kept.

The row stays short at ss_hot. The cg tuning was the one lever worth
more than a decibel there, and it cannot be kept beside the in-phase row.

1.29 cg tuning against the in-phase null
----------------------------------------

With a 35 pH inductor across each cg pair the in-phase rejection at tt fell
from 34.6 to -2.0 dB (``signoff sim signoff/rusqa.toml inphase --corner
tt``). The inductor shorts the pair at the IF, where the switches' emitter
impedance, modulated at twice the LO, turns the RF into an IF current that
both quads pass whatever the LO phase. A capacitor in series with the
inductor, split in two halves, blocks the IF, and the null came back only
part of the way. The table gives the phase bench at tt
(``signoff sim signoff/rusqa.toml phase --corner tt --at lo_phase=P``),
gain at 90 degrees over the lowest gain of a sweep around the null.

.. list-table::
   :header-rows: 1

   * - cg network
     - Gain at 90 degrees (I)
     - Null (I)
     - Rejection
   * - none
     - 4.00 dB
     - -24.7 dB near 5 degrees
     - 28.7 dB
   * - 2 x 18 pH with 1 pF between
     - 7.62 dB
     - -5.66 dB near 10 degrees
     - 13.3 dB
   * - 2 x 20.6 pH with 0.2 pF between
     - 7.38 dB
     - -9.48 dB near 28 degrees
     - 16.9 dB
   * - 2 x 23.1 pH with 0.1 pF between
     - 7.28 dB
     - -9.80 dB or lower beyond 24 degrees
     - at least 17.1 dB
   * - as 0.1 pF, inductors of Q = 5
     - 5.88 dB
     - -10.25 dB near 28 degrees
     - 16.1 dB

A smaller block deepens the null by less than 4 dB, and a lossier network
gives up gain without deepening it, so the residual is not the IF path
alone. No tuned cg network reached the 20 dB row, so the cg ports stay
brought out and unconnected in top/rusqa.sp.

1.30 LO swing peaking at the fast corners
-----------------------------------------

The LO buffer block run (benches/lobuf.sp: both LO buffers of the receiver
driven at 0 dBm from 100 ohm differential through 1 pF DC blocks, loaded by
the extracted core with the RF coupler terminated, fundamental read a side)
showed why the swing at the quad bases spread from 0.17 V (ss_hot) to
0.65 V (ff_cold). The step-up network was tuned below the LO, at 66, 68 and
71 GHz at ss_hot, tt and ff_cold, so the fast corners' smaller
capacitances brought it onto resonance while ss_hot fell off it, and the
buffer's own pair reached 1.534 V of Vce at ff_cold. The table gives the
run at each corner's own rails, lower level, on the buffer as it was and
as it is (``signoff sim signoff/rusqa.toml lobuf --corner C``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Base drive, before / after (V)
     - Collector, before / after (V)
     - Quad bases, before / after (V)
     - Pair Vce, before / after (V)
   * - tt
     - 0.150 / 0.157
     - 0.202 / 0.308
     - 0.381 / 0.397
     - 1.261 / 1.303
   * - ss_hot
     - 0.151 / 0.136
     - 0.083 / 0.215
     - 0.180 / 0.290
     - 1.053 / 1.147
   * - ff_cold
     - 0.160 / 0.181
     - 0.367 / 0.300
     - 0.610 / 0.369
     - 1.534 / 1.381

The "after" column is the network with the step-up at 14 pH, tuned above
the LO, and the tail node raised from 0.245 to 0.288 V by scaling the
replica and tail resistors alike, which keeps the tail current and takes
0.035 V off the pair's Vce. The upper level's step-up is 2 pH shorter, which
holds the upper level's phase against the lower within 3.3 degrees from
ss_hot to ff_cold (8.4 degrees with equal inductors). A tail proportional
to 1/R was not used, because the swing is not set by a resistor and a
flatter tail would raise ff_cold, where the upper quad's Vcb is tightest.
The step-up sets the tt swing at about 0.02 V per pH with almost no change
at ss_hot, and was set last to 11 and 9 pH (section 1.33). With the LO off
and a -39 dBm seed the quad bases settle to 19 mV peak to peak at ff_cold,
so no oscillation grows.

1.31 Nominal offset of the drawn core
-------------------------------------

With no mismatch the first drawing gave -5.8 mV (I) and -5.3 mV (Q) at tt
and -8.9 mV at ff_cold. A core-alone deck with ideal LO and one capacitor
added to the extracted netlist at a time gave the coefficients: about
20 mV per femtofarad of p-to-n difference in the upper LO's coupling to a
ce net, -24 mV/fF for the lower LO's, and -2.2 mV/fF for a cg net. The
largest difference was 0.225 fF, from cei_n to lou_p and lou_n. The
re-drawn core (layout/core.py) runs one LO net on each row's Metal4 track,
with the ce columns in p n n p order, so that the two halves of a pair never
run side by side. The ce lines and cg risers run past the end rows' LO
tracks, grounded Metal3 and Metal5 lines shield the spine from column 0, and
the transconductor's RF and emitter tracks run under the rows. The worst
p-to-n difference is now 0.013 fF to a ce net and 0.030 fF to a cg net,
and the nominal offset is -0.24 and +0.08 mV at tt and +0.57 and +0.74 mV
at ff_cold (3.135 V, -40 C). The cost is wiring: each ce net carries 20.2 to
22.8 fF and each cg net 29.5 fF, against 19 and 19.5 fF before, above the
10 fF aimed for. A cg net with 12 or 16 instances across a 4 by 10 array
cannot be shorter in this floorplan. The ce pole is 150 GHz and the cg pole
89 GHz at tt (corepole bench), against 160 and 110 GHz.

1.32 IF window of the mixer bench
---------------------------------

The mixer bench fits the IF over 130 LO periods (a third of the IF
period) after 1.2 ns. benches/window.sp runs the same receiver to 8 ns and
reads the IF in the mixer bench's window, in the agree bench's window (65
periods ending at 2.034 ns) and over the whole IF period from 3 to 8 ns.
On the core of the last release the short windows read the fast-corner
imbalance 0.22 dB (ff_cold) and 0.39 dB (ff_hot) high, so the imbalance
misses of the last release (1.13 and 1.29 dB) were 0.91 and 0.90 dB over a
whole IF period. There vbu fell 5.5 mV after the LO started, with a time
constant of about 1 ns, and the gain followed it. A drift term in the fit
moved the phase error by about 3 degrees and was not used.
On revision 2 with the 43 pH match, at ff_hot, the mixer window read the
gains within 0.05 dB and the imbalance 0.06 dB low, but the phase error
0.79 degrees high (5.63 against 4.84 degrees over the whole period). With
vbl and vbu on 0.35 pF in place of 1.35 pF the readings moved by under
0.01 degrees, so vbu no longer sets the error. A mixer bench run to
5.2 ns met the check on the core of the last release, at 1.8 times the
processor time, about 29 CPU-minutes more in CI, which the budget does not
hold. On the committed design the mixer window reads the gains within
0.04 dB of the whole period at ff_cold and ff_hot, the imbalance 0.07 dB
high and 0.03 dB low, and the phase error 0.61 and 0.86 degrees high (4.62
against 4.02 and 3.89 against 3.03 degrees), so it errs on the safe side
of the phase-error row (``signoff sim signoff/rusqa.toml window --corner
C`` at each corner's own rails). The window stays as it is, and the check
stays open on the pending list.

1.33 LO swing at tt from the in-phase null
------------------------------------------

The tt swing was set last, from phase-bench sweeps of the whole receiver
around the null (``signoff sim signoff/rusqa.toml phase --corner tt --at
lo_phase=P``, three phases around the null and one at 90 degrees, the null
from a parabola through the three). The table gives the I channel; Q is
within 1.4 dB.

.. list-table::
   :header-rows: 1

   * - Step-up, lower / upper
     - Swing a side at tt
     - Null
     - Gain at 90 degrees
     - Rejection
   * - 14 / 12 pH
     - about 0.40 / 0.37 V
     - -24.7 dB at 5.2 degrees
     - 4.00 dB
     - 28.7 dB
   * - 11 / 9 pH
     - 0.34 / 0.30 V (lower / upper)
     - -21.9 dB at 8.7 degrees
     - 4.34 dB
     - 26.3 dB
   * - 8 / 6 pH
     - about 0.28 V
     - -19.0 dB at 13.7 degrees
     - 4.47 dB
     - 23.5 dB

11 and 9 pH is the least swing that holds 25 dB. The upper LO alignment
went from 60 to 68.5 degrees to put that null at 0, and the inphase bench
then reads 25.3 dB (``signoff sim signoff/rusqa.toml inphase --corner
tt``), with 4.04 and 3.50 dB of quadrature gain on I and Q.

1.34 Operating points that did not converge at the fast corners
---------------------------------------------------------------

On the revision 2 design the model and agree benches stopped at ff_hot on
their .ac block run of the upper quad's transfer (singular matrix at an
IF follower HBT's substrate node, after gmin and source stepping failed),
so p1db and model_agreement had no value there, and the noise bench's
operating point failed at ff_cold. A 1 Gohm shunt on every node (ngspice
option rshunt) in the block runs' .ac decks lets them converge, and moves
the upper transfer at tt by under 0.05 %. In the noise bench the same
1 Gohm shunt mended ff_cold but failed at ss_cold in the clean-clone CI
run, and 100 Mohm converges at all five corners and moves the estimate by
under 0.005 dB (``ngspice`` on the CI run's noise decks with each value).
