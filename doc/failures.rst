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

1.8 IF offset far above its budget
----------------------------------

The offset row asks for at most 10 mV, the worst of 30 fixed-seed mismatch
samples at tt. The offset bench (run by ``signoff run``, see the README)
gave 4.8 to 72.0 mV for the worse channel of each sample, 26 of the 30
above 10 mV. The plan budgets 3 mV sigma (2.0 mV from the upper quads,
1.3 mV from the followers, 1.5 mV from the loads), and the followers alone
were measured at 1.23 mV sigma, so most of the offset comes from elsewhere.
The per-term breakdown run that would name the cause is not made yet. The
suspects are the LO path, where Vbe mismatch in the four-instance upper
switches shifts the duty cycle at a swing of only 0.38 V, and the
rectified 2 f_LO ripple at the transconductor collectors, which mismatch
turns into a differential DC term. The row stays on the pending list with
its worst figure.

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

1.10 CI beyond its processor budget
-----------------------------------

A whole CI run took about 340 CPU-minutes, near 170 minutes of wall time on
a 2-core machine, against CI's 120 minutes. Cause: every mixer-type run was
8 ns long at a 0.1 ps step cap with gear integration, about 7.3
CPU-minutes, and the configuration asks for ten of them, two in the
in-phase bench and thirty 3 ns offset samples.

Fix, each step checked at tt on the schematic against the 8 ns bench. The
IF is fitted (offset, cosine and sine) over 130 LO periods, a third of the
IF period, after 1.8 ns of settling, so a run is 3.47 ns long. A larger
step cap with gear integration damps the 156 GHz RF: at 0.2 ps the gain
read 0.2 dB low. Trapezoidal integration at 0.2 ps agreed with gear at
0.1 ps within 0.02 dB and 0.1 mV of stress, at about 60 % of the processor
time, so the RF benches use it. Against the 8 ns bench the shortened mixer
bench read I 0.01 dB and Q 0.01 dB low, the highest Vce and the LO
buffers' lowest Vcb within 1 mV, and the upper quads' lowest Vcb 5.7 mV
lower (-0.0647 V against -0.0589 V), which is the safe side of that row's
lower limit. The upper-quad Vcb needs about 2.5 ns to settle within 1 mV,
because vbu and the IF load nodes drift as the LO turns on, and 0.7 ns more
on every mixer run did not fit the budget. The offset is averaged over the last 23 LO
periods of a 1 ns run, within 6.3 % of the 2 to 3 ns average on five fixed
seeds. make typ pins the tt conditions so that it makes one run, not
three.

1.11 make typ failed on a fresh clone
-------------------------------------

make typ ended with "1 of 1 runs printed no cg_i_db". Cause: the mixer deck
printed about 160 per-device stress values, signoff sim shortens a run's
figure line after the first few, and the project's parser of that line
found no gain. Fix: the generated probes fold into the stress figures
inside the deck's control block (vce_max_v, vcb_min_v, vcb_lower_min_v,
lobuf_vcb_min_v), and make typ prints signoff's own row lines with no
parser of its output. CI runs make typ.

1.12 Start-up compared against a run at the same instant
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
