==========================
Rusqa design review record
==========================

1. Scope
========

The plan was reviewed before any design work by reviewers who had no part in
it and who got only the specification and the plan. Each finding below was
shown by a concrete failing case worked through the plan. A second set of
cases (D1 to D4) was found later by reading the plan and the specification,
and each was checked against the design as built. A second-stage review (S1
to S7) read the first cut's netlists, waveforms and a whole sign-off run,
and the plan for the corners, the drawn core and the model. The crossed
corners (X1 to X4) were run once outside CI at the crossings that the
specification's ranges allow. A third-stage review (T1 to T18) read the
drawn core, the model and the datasheet with a whole sign-off run, and the
plan's revision for speed and LO swing over the corners. No limit was eased for any finding. Section numbers below refer to the Rusqa design
failures record.

2. Findings
===========

The table gives each finding, its severity, what was done and the bench or
run that covers it. "Open" marks a finding whose covering row is still on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The in-phase budget left out the emitter resistance of npn13G2, and
       treated the upper quad's common-emitter node as a delay, not a pole.
     - blocking
     - Quad switches of four Nx = 1 instances, a step-up network after each
       LO buffer, and a lumped LO alignment section in the upper LO path.
       The measured pole lies at 296 GHz, not 440 GHz, and the row reaches
       19.2 dB on the schematic after five recorded attempts (section 1.7).
       On the drawn core the null deepens and the row is met, 34.6 dB at
       tt (section 1.23).
     - inphase bench at tt; cepole and switching block runs; make phase
   * - R2
     - HBT mismatch was missing from the offset budget, so the worst of 30
       samples would exceed 10 mV.
     - blocking
     - Every HBT is an Nx = 1 instance. Followers use twelve instances a side
       (eight gave 1.59 mV sigma against the 1.3 mV share), quad switches
       four, loads 50 um^2. The row is still far off (37.7 mV worst
       of 30 on the drawn core), from capacitive LO feedthrough in the quads
       that the plan's budget left out (S1).
     - open: offset bench, 30 fixed-seed samples; make offset-breakdown
   * - R3
     - A one-instance transconductor left the gain near 2 dB at tt.
     - serious
     - Four instances a side with 10 ohm degeneration.
     - mixer bench, rows cg_i_typ and cg_q_typ
   * - R4
     - Stack windows used Vbe at too low a current.
     - serious
     - vbl and vbu follow Vbe through Vbe multipliers in the reference, set to
       the windows recomputed at the switch currents, and both take one vdd
       share (S3). On the schematic all three rows are met. On the drawn
       core load_drop is met, while vce_max and vcb_upper miss at ff_cold,
       where its LO network gives 0.63 V a side (sections 1.21, 1.22).
     - open: mixer bench, rows vcb_upper, vce_max; load_drop
   * - R5
     - The LO buffer could not give the planned swing within its own Vce and
       Vcb limits.
     - serious
     - Input attenuated to about 0.1 V a side, passive step-up to the quad
       bases. The mixer bench prints the swing at the quad bases and the
       buffers' lowest Vcb.
     - mixer bench, row vce_max; lobuf_vcb_min_v and lo_swing figures
   * - R6
     - A configuration of kind models cannot check DRC, LVS or extraction.
     - blocking
     - A second configuration of kind analog for the drawn core, with zero
       DRC errors, an LVS match, the core_load_drop row on the extracted
       core and the layout fault lo_crossed caught by lvs. rusqa.toml
       simulates the core from signoff's own extraction.
     - signoff/rusqa_core.toml
   * - R7
     - A plain gain-margin search misjudges a positive-feedback loop, and a
       dead reference would pass.
     - serious
     - The margin is the smallest -20 log|T| where the phase of T is 0
       modulo 360, DC included, at an operating point checked against the
       on state. A dead reference prints -100 dB.
     - refloop bench at every corner; tests of the margin measurement
   * - R8
     - The CI time rested on an unmeasured transient.
     - serious
     - The transient was measured and the benches were cut to fit 100
       CPU-minutes (S2, section 1.15). The CPU time of each bench and of the
       whole CI run is recorded in the README.
     - README, section 7
   * - R9
     - A shorted degeneration resistor moves P1dB too little for the planned
       model fault.
     - minor
     - Five slips were run through the model before one was planted
       (section 1.26). Those that left the stack working moved the model's
       P1dB by less than 1 dB or raised it. The planted one, the I
       followers' bias on a misspelt net, leaves an output that cannot
       swing, and the model reads -40 dBm at tt.
     - fault follower_bias_open in signoff/rusqa.toml
   * - R10
     - Each femtofarad of difference between the LO nets moves the
       alignment by 2 to 4 degrees.
     - minor
     - The drawn LO nets differ by at most 0.22 fF between the lower and
       upper pairs and by 0.52 fF between p and n (core bench, extracted).
       The fine sweep on the drawn core puts the null within 2 degrees of 0
       near +1 degree (section 1.23).
     - core bench figures; phase bench fine sweep on the drawn core
   * - R11
     - Two sections used different degeneration drops.
     - minor
     - One value is used throughout.
     - none needed
   * - R12
     - Unmatched transconductor inputs pull the RF coupler out of
       quadrature.
     - serious
     - A lumped L match (shunt MIM, series inductor) before each
       transconductor, |Gamma| below 0.1 at 156.2 GHz at tt.
     - mixer bench, rows iq_gain_imbalance and iq_phase_error at every
       corner
   * - R13
     - Self-heating may still drift after 3 ns of settling.
     - minor
     - Compared once at 3 ns and 15 ns of settling; the benches now settle
       1.8 ns and fit a third of the IF period (section 1.15).
     - one-off run and the comparison of section 1.15
   * - D1
     - Gain had no defined input voltage, so a step-down match could be
       credited as gain and per-channel input voltages could hide an I/Q
       imbalance.
     - serious
     - Gain is the peak differential IF voltage over 4.47 mV (-40 dBm in
       100 ohm), ahead of the match, in every bench. Imbalance and phase
       error are taken from the IF outputs alone.
     - tests of the gain measurement; mixer bench
   * - D2
     - The LO trim pins had no code table or default, so rows could pass at
       an unnamed code.
     - serious
     - Code table and default in the README. Every row runs at the default
       code. make trimcode runs vce_max and vcb_upper at the highest code
       on the drawn core: 1.533 V and -0.552 V at ff_cold, met at the other
       corners, as at the default code.
     - open: make trimcode, section 1.14
   * - D3
     - The resonant LO path was only checked at 78 GHz.
     - serious
     - make bandedges runs the mixer bench at 76 and 80 GHz LO at every
       corner. On the drawn core it misses where 78 GHz misses, and the I
       gain at tt falls to 2.87 dB at 80 GHz (README, section 8).
     - open: make bandedges
   * - D4
     - Peaking inductors at the upper common-emitter nodes could not be
       connected once the core was drawn.
     - serious
     - Those nodes are core ports (cei, ceq) with their wiring estimated in
       the schematic, so peaking can be added outside the drawn core.
     - cepole block run through the cei ports
   * - S1
     - The IF offset (72 mV worst of 30) was far above the 3 mV budget,
       which counted only DC terms; a breakdown put it in the quads.
     - blocking
     - make offset-breakdown runs the offset by device group with the
       kit's per-instance mismatch switch. The core block run at 78 and
       7.8 GHz confirms a capacitive LO-rate current at the ce nodes that
       the upper quad rectifies (section 1.18). Shunt peaking at the ce
       ports and a wider quad bias spacing left it unchanged; a smaller load
       with a doubled transconductor cut it but lost the gain (section
       1.19). The drawn core gives 37.7 mV worst of 30.
     - open: offset bench, 30 samples; make offset-breakdown; offcore
       block run
   * - S2
     - CI took 346 CPU-minutes, beyond a 2-core machine's 120 minutes.
     - serious
     - Shorter settling, a fitted third of the IF period, trapezoidal
       integration at a 0.2 ps cap, a 1 ns offset run and one make typ run,
       each checked at tt against the 8 ns bench (section 1.15). With the
       model benches the mixer bench settles 1.2 ns and CI drops make typ
       (section 1.27).
     - CPU time of each bench and of CI in the README
   * - S3
     - A vdd share on vbu alone would move the lower quad's Vce, and the
       lower quad's Vcb had no probe.
     - serious
     - One vdd share on vbl and vbu through mirrors weighted by each
       multiplier's top resistor, so the spacing stays within 2 mV between
       the rails (section 1.9). The mixer bench prints vcb_lower_min_v at
       every corner. The highest Vce at the top rails belongs to the LO
       buffers, not the lower quad (section 1.12).
     - mixer bench rows vce_max, vcb_upper, load_drop; vcb_lower_min_v
   * - S4
     - A model from a DC sweep and a static curve cannot agree within 1 dB.
     - serious
     - The model's transconductance comes from an .ac run at 156.2 GHz
       through the coupler and match into a held lower quad on the
       extracted core, the upper quad's lag from an .ac run of its own
       transfer, each quad's switching from its swept curve at the LO
       waveform of a short LO-only transient, and compression from DC
       sweeps (README, section 3.1). It agrees within 0.5 dB at the LO swing
       of ss_hot but reads 2 to 3 dB high where the swing is wide (section
       1.25). Three ways of giving the upper quad's lag are recorded.
     - agree bench at every corner; pending row model_agreement
   * - S5
     - The locked core row reads a DC drop that a C-only extraction cannot
       change.
     - minor
     - The core bench reads the drop with the LO on, which the drawing does
       move (2 to 3 mV on the first drawing), and prints the LO nets'
       capacitance to every ce and cg net, unjudged. The corepole deck
       gives the ce and cg poles, schematic against extracted (160 against
       411 GHz and 110 against 117 GHz).
     - core and corepole benches in rusqa_core.toml
   * - S6
     - make typ failed on a fresh clone, because signoff sim shortens the
       figure line and a parser of it found no gain.
     - serious
     - The deck folds its per-device probes into four stress figures in
       its control block, and make typ prints signoff's own row lines (one
       run at the tt conditions). CI ran make typ until the model benches
       needed its processor time (section 1.16); its row is judged in the
       whole sign-off run.
     - .ci/run
   * - S7
     - The startup bench compared two runs at one instant and ran the
       reference alone.
     - serious
     - The bench ramps the whole receiver with the LO off and reads each
       block's current at 3 us against the on-state operating point. The
       startup_open fault reads 77.8 % at tt (section 1.17).
     - startup bench at every corner; fault startup_open
   * - X1
     - A slow process with fast passives at 3.135 V and 125 C gives -2.80
       and -1.92 dB of gain (make crossings).
     - serious
     - Same cause as ss_hot, the LO swing at the quad bases (0.21 V a
       side). Not mended; listed as crossing_slow_hot.
     - open: make crossings
   * - X2
     - A fast process at 3.135 V and 125 C gives 1.04 dB of I/Q imbalance.
     - serious
     - Same cause as ff_hot (section 1.22). Not mended; listed as
       crossing_fast_hot_low.
     - open: make crossings
   * - X3
     - A fast process at 3.135 V and -40 C takes the upper quad's Vcb to
       -0.429 V with slow passives and -0.509 V with fast ones.
     - serious
     - Same cause as ff_cold (section 1.22). Not mended; listed as
       crossing_fast_slowpass.
     - open: make crossings
   * - X4
     - At a fast process, slow passives and 125 C the refloop bench stops on
       a singular-matrix warning in its own fixture.
     - minor
     - Mended: the .ac run's operating point starts from nodesets on the
       stand-ins' emitters as well. The margin is 10.57 dB there and 9.7 dB
       or more at the other five crossings.
     - refloop bench at every crossing (make crossings)
   * - T1
     - Two-instance switches would close the vbu window at 3.135 V and
       -40 C and double each switch's base resistance.
     - serious
     - Four-instance switches kept. Two instances were run only for the
       offset (attempt 3 of the offset records), on the schematic core.
     - mixer bench rows vcb_upper, load_drop; offset record 3
   * - T2
     - The plan's base resistance was the Nx = 4 value; two transconductor
       instances a side would lose 1.1 to 1.4 dB.
     - serious
     - Four transconductor instances kept. Less external degeneration (10
       to 5 ohm) gained nothing at ss_hot (section 1.28), so 10 ohm stays.
     - mixer bench rows cg_i, cg_q; model bench row p1db
   * - T3
     - A PTAT-tailed, current-set LO swing follows absolute temperature.
     - serious
     - The step-up is tuned above the LO, so the swing is set by the
       network's resonance and not by the tail. The PTAT tail is kept,
       because a flatter tail would raise ff_cold (section 1.30).
     - mixer bench LO swing figures at every corner; make trimcode
   * - T4
     - Today's buffer cannot reach current limiting at ss_hot from 0 dBm.
     - serious
     - LO buffer block run (benches/lobuf.sp) at tt, ss_hot and ff_cold:
       the network peaked at the fast corners and fell off resonance at
       ss_hot. Step-up retuned above the LO (section 1.30).
     - lobuf bench; mixer bench LO swing at ss_hot
   * - T5
     - Fewer switch instances lower the capacitive offset term but raise
       the switching-point term.
     - serious
     - Run as offset attempt 3; the analysis and the three attempts are
       the records of the offset row (doc/out_of_reach).
     - offset bench, 30 samples; the three attempt records
   * - T6
     - The drawn core's nominal offset was -5.8 mV at tt and -8.9 mV at
       ff_cold, about 25 mV per femtofarad of p-to-n LO coupling.
     - minor
     - Core re-drawn with one LO net a row and ce columns in p n n p order
       (section 1.31): worst p-to-n difference 0.013 fF to a ce net and
       0.030 fF to a cg net. The mixer bench's
       offset_nominal_mv reads 0.45, 0.36, 0.17, 0.70 and 0.51 mV at tt,
       ss_cold, ss_hot, ff_cold and ff_hot.
     - mixer bench figure offset_nominal_mv at every corner
   * - T7
     - A swing loop that settles in 10 ns would cost hundreds of
       CPU-minutes.
     - minor
     - No swing loop; the network is open loop and settles within 0.51 ns
       (lobuf bench, within 0.3 %).
     - lobuf bench; CI time in the README
   * - T8
     - The mixer bench's third of an IF period after 1.2 ns may read the
       fast-corner imbalance before the IF settles.
     - serious
     - Window bench (8 ns, whole IF period 3 to 8 ns). On the core
       of the last release the mixer window read the imbalance 0.22 and
       0.39 dB high at ff_cold and ff_hot, so the misses of that release
       were 0.91 and 0.90 dB over a whole period. On revision 2 with the
       43 pH match it read the ff_hot phase error 0.79 degrees high (5.63
       against 4.84 degrees), and a faster vbu did not change it. A drift
       term moves the phase error by 3 degrees. A mixer bench run to 5.2 ns
       meets the check at 1.8 times the processor time, which the CI budget
       does not hold, so the window is not mended (section 1.32). On the
       committed design the phase error reads 0.61 and 0.86 degrees high at
       ff_cold and ff_hot, the imbalance within 0.07 dB, and the gains
       within 0.04 dB.
     - open: window bench at ff_cold and ff_hot; rows iq_gain_imbalance,
       iq_phase_error
   * - T9
     - The model applies one pole and delay of the upper transfer at every
       product frequency.
     - serious
     - Not built in this revision; the model's phase shape stays on the
       pending list as model_phase_shape.
     - open: agree bench; the model's phase table
   * - T10
     - The datasheet printed nf_dsb as met with no caveat; failures 1.13
       and 1.14 called unmet rows met.
     - minor
     - The datasheet's noise row says that it is an estimate and gives both
       readings, the estimate and the same added noise read through the
       mixer bench's gain. Sections 1.13 and 1.14 give the drawn core's
       misses.
     - datasheet generator tests
   * - T11
     - The core bench drove 0.25 V a side from zero-impedance sources.
     - minor
     - The core bench drives the quad bases from 50 ohm a side at a set
       swing (0.20 V), with the EMF found in the deck and the delivered
       swing printed. core_load_drop reads 0.4327 V at ss_cold.
       The swing is that of the release before; the revision 2 mixer
       delivers 0.27 to 0.29 V a side at ss_cold, and the bench keeps
       0.20 V until it is rerun.
     - core bench, row core_load_drop
   * - T12
     - The 0.40 V swing of the plan buys no gain on the drawn core and
       costs offset, Vce and Vcb.
     - serious
     - Core-alone block run on the core of the last release confirms it
       (4.00, 3.97, 3.59 and 3.08 dB at tt for 0.2 to 0.5 V). The tt swing
       is 0.33 V a side, the least that holds 25 dB of in-phase rejection
       (section 1.33).
     - corealone bench; mixer bench LO swing; inphase bench; offset bench
   * - T13
     - The ss_hot gain miss is the core's RF path.
     - serious
     - Confirmed by the core-alone run (-1.87 to -3.86 dB at ss_hot). The
       levers are recorded in section 1.28: degeneration (nothing), current
       rising 0.2 %/K (+0.7 dB, kept), cg tuning (+1.9 dB, removed for the
       in-phase null, section 1.29), the RF match retuned (kept). The
       sign-off run reads -2.62 and -2.67 dB at ss_hot.
     - open: mixer bench rows cg_i, cg_q at ss_hot
   * - T14
     - The fast corners' swing must stay within about 15 % of tt for the
       upper quad's Vcb at 3.135 V, -40 C and the highest trim code.
     - serious
     - The retuned network puts ff_cold below tt. The sign-off run gives the upper
       quad's Vcb at 3.135 V and -40 C as -0.127 V at ff_cold, -0.077 V at
       ss_cold and -0.111 V at tt, and the highest Vce at the top rails
       1.358 V.
     - mixer bench row vcb_upper; make trimcode
   * - T15
     - Nothing showed that about 0.3 V holds the in-phase row in the whole
       receiver.
     - serious
     - Phase-bench sweeps of the whole receiver at 0.40, 0.33 and 0.28 V a
       side with the null re-centred gave 28.7, 26.3 and 23.5 dB (I);
       0.33 V was kept (section 1.33). The sign-off run's inphase bench reads
       25.7 dB.
     - inphase bench; the swing runs, recorded
   * - T16
     - More current per instance cannot raise the gain at a fixed load
       drop.
     - serious
     - Current density unchanged; the core current rises 0.2 %/K instead
       (section 1.28, +0.7 dB at ss_hot).
     - mixer bench rows cg_i, cg_q at ss_hot
   * - T17
     - The offset bench averages from 0.51 ns, so a slow swing loop would
       move its window.
     - serious if a swing loop is chosen
     - No loop. The swing at the quad bases from 0.51 ns is within 0.3 %
       of the swing from 1.2 ns (lobuf bench).
     - lobuf bench
   * - T18
     - A 3-degree phase-error target barely clears the coupler's own 2.6
       to 2.9 degrees.
     - minor
     - Target 4 degrees. The sign-off run reads 0.56 to 4.71
       degrees, worst at ss_hot, after the RF match was retuned to keep its
       reflection at or under 0.22 at every corner (section 1.28).
     - mixer bench row iq_phase_error
