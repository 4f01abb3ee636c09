==========================
Rusqa design review record
==========================

1. Scope
========

The plan was reviewed before any design work by reviewers who had no part in
it and who got only the specification and the plan. Each finding below was
shown by a concrete failing case worked through the plan. A second set of
cases (D1 to D4) was found later by reading the plan and the specification,
and each was checked against the design as built. No limit was eased for any
finding.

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
       19.2 dB after three recorded attempts (doc/failures.rst, 1.7). It
       stays pending with that figure.
     - open: inphase bench at tt; cepole and switching block runs; make
       phase
   * - R2
     - HBT mismatch was missing from the offset budget, so the worst of 30
       samples would exceed 10 mV.
     - blocking
     - Every HBT is an Nx = 1 instance. Followers use twelve instances a side
       (eight gave 1.59 mV sigma against the 1.3 mV share), quad switches
       four, loads 48 um^2. The row is still far off (72 mV worst of 30),
       from a source outside the plan's budget that is not yet found.
     - open: offset bench, 30 fixed-seed samples
   * - R3
     - A one-instance transconductor left the gain near 2 dB at tt.
     - serious
     - Four instances a side with 10 ohm degeneration.
     - mixer bench, rows cg_i_typ and cg_q_typ
   * - R4
     - Stack windows used Vbe at too low a current.
     - serious
     - vbl and vbu follow Vbe through Vbe multipliers in the reference, set to
       the windows recomputed at the switch currents. load_drop and
       vce_max are met. vcb_upper is not (-0.38 V at ff_cold, 3.135 V,
       -40 C), because vbu does not follow vdd.
     - open: mixer bench, row vcb_upper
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
     - A second configuration of kind analog for the drawn core. The core is
       not drawn yet, so this stays on the pending list.
     - open: rusqa_core layout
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
     - The transient was measured (7.3 CPU-minutes) and the CI wall time is
       recorded in the README: 42 minutes on 8 cores, about 340
       CPU-minutes, well over the 110 planned. Open until the benches are
       made cheaper.
     - open: README, section 7
   * - R9
     - A shorted degeneration resistor moves P1dB too little for the planned
       model fault.
     - minor
     - The model is not built yet. Its fault must move the model's P1dB
       below -25 dBm, confirmed when planted.
     - open: model and model fault
   * - R10
     - Each femtofarad of difference between the LO nets moves the
       alignment by 2 to 4 degrees.
     - minor
     - Equal estimated wire loads on both LO nets in the schematic. The
       drawn core must keep them equal and be realigned after extraction.
     - open: rusqa_core layout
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
     - Compared once at 3 ns and 15 ns of settling (doc/failures.rst).
     - one-off run, recorded in doc/failures.rst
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
       code. The highest-current code is not yet run for vce_max and
       vcb_upper (vcb_upper already fails at the default code).
     - open: trim-code stress rows
   * - D3
     - The resonant LO path was only checked at 78 GHz.
     - serious
     - Not built yet. A recorded target at 76 and 80 GHz at every corner is
       on the pending list.
     - open: band-edge runs
   * - D4
     - Peaking inductors at the upper common-emitter nodes could not be
       connected once the core was drawn.
     - serious
     - Those nodes are core ports (cei, ceq) with their wiring estimated in
       the schematic, so peaking can be added outside the drawn core.
     - cepole block run through the cei ports
