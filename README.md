# Rusqa

Rusqa is a subharmonic I/Q down-conversion mixer for a 150 to 162 GHz radar
and imaging receiver on IHP SG13G2. It takes differential RF, pumps from a
76 to 80 GHz LO, and delivers I and Q at a 200 MHz IF. The circuit is a
stacked-quad Gilbert mixer on npn13G2 HBTs with its quadrature split on the
RF side, simulated in ngspice. Its distinguishing feature is a phase-aligned
LO drive: the upper quad's own delay at 78 GHz is cancelled inside the IP, so
that the external LO phase nulls at 0 and 180 degrees and peaks at 90 and
270.

## 1. Block diagram

Blocks in brackets are lumped models outside the IP's transistors.

```
 rf  -> [RF 90° coupler] -+-> rfi -> [match] -> gm_I -> quad_lo_I -> quad_up_I -> load_I -> ifbuf_I -> ifi
                          +-> rfq -> [match] -> gm_Q -> quad_lo_Q -> quad_up_Q -> load_Q -> ifbuf_Q -> ifq
 lo  -> [LO 90° coupler] -+-> lo0  ---------------> lobuf (lower) -> both lower quads
                          +-> lo90 -> [LO align] -> lobuf (upper) -> both upper quads
 rusqa_ref -> transconductor mirrors, LO-buffer bias (lotrim), follower sinks, vbl, vbu
```

## 2. Blocks and ports

Each leaf block is one subcircuit in cells/. The table lists them.

| Cell | Contents | Rail |
|---|---|---|
| rusqa_ref | delta-Vbe reference with start-up, PMOS mirrors, vbl and vbu Vbe multipliers, lotrim switches | vdd |
| rusqa_core | two degenerated transconductors, four quads of four-instance switches, 204 ohm loads, IF filter caps | vdd |
| rusqa_lobuf | LC-loaded pair with resistor tail, input attenuator, step-up, centre-tapped quad bias feed with common-mode damping, 2f trap | vlo |
| rusqa_ifbuf | two twelve-instance emitter followers with HV NMOS sinks | vdd |

The IP ports of top/rusqa.sp are listed below. top/rusqa_rx.sp adds the two
couplers in front and has the ports rf and lo in place of rfi, rfq, lo0 and
lo90.

| Port | Direction | Description |
|---|---|---|
| vdd, gnd | supply | 3.3 V core rail, within 5 % |
| vlo | supply | 1.3 V LO-buffer rail, within 5 % |
| rfi_p, rfi_n | input | I-channel RF, 100 ohm differential, through a DC block |
| rfq_p, rfq_n | input | Q-channel RF, 100 ohm differential, through a DC block |
| lo0_p, lo0_n | input | 0-degree LO, 100 ohm differential, through a DC block |
| lo90_p, lo90_n | input | 90-degree LO, 100 ohm differential, through a DC block |
| ifi_p, ifi_n, ifq_p, ifq_n | output | IF, into 2 kohm and 0.2 pF differential |
| lotrim0, lotrim1 | static input | LO-buffer bias code, tied to gnd or vdd |

The core differs from the plan's port list by four ports, cei_p, cei_n,
ceq_p and ceq_n. They bring out the upper quads' common-emitter nodes, so
that peaking inductors can be added outside the drawn core and so that the
cepole block run can reach the node. In top/rusqa.sp they are left
unconnected. The LO ports, like the RF ports, must be driven through a DC
block, because the LO buffer's input attenuator returns to its bias node.

The LO trim pins select the LO-buffer bias. Every row is run at the default
code.

| lotrim1 | lotrim0 | LO-buffer bias | Note |
|---|---|---|---|
| gnd | gnd | 0.8 of nominal | |
| gnd | vdd | 0.9 of nominal | |
| vdd | gnd | nominal, 0.5 mA into each buffer's replica | default |
| vdd | vdd | 1.1 of nominal | highest current |

## 3. Results

Every figure below comes from the schematic (no layout is drawn yet), from
the run `signoff run signoff/rusqa.toml` made on 2026-12-19 by .ci/run on a
clean clone. Conditions are those of the specification: RF 156.2 GHz at
-40 dBm available at each transconductor input, LO 78 GHz at 0 dBm per phase,
IF 200 MHz into 2 kohm and 0.2 pF. Gain is the peak differential IF voltage
over 4.47 mV, ahead of the RF match.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| I conversion gain (dB) | 3 at tt, 0 at every corner | 6.61 | 5.41 | 0.55 | 9.57 | 7.24 | met |
| Q conversion gain (dB) | 3 at tt, 0 at every corner | 6.48 | 5.71 | 0.89 | 9.43 | 7.20 | met |
| I/Q gain imbalance (dB) | at most 1 | 0.14 | 0.30 | 0.34 | 0.14 | 0.05 | met |
| I/Q phase error (degrees) | at most 5 | 0.75 | 3.38 | 3.84 | 2.43 | 1.91 | met |
| in-phase rejection (dB) | at least 20, tt | 19.2 | | | | | unmet, pending |
| power (mW) | at most 200, tt | 90.1 | | | | | met |
| highest Vce, corner rails (V) | at most 1.5 | 1.29 | 1.28 | 1.11 | 1.38 | 1.35 | see the row at the top rails below |
| highest Vce at 3.465 V and 1.365 V (V) | at most 1.5 | 1.35 | 1.30 | 1.36 | 1.38 | 1.35 | met |
| upper-quad load drop at 3.135 V, -40 C (V) | at least 0.4 | 0.428 | 0.404 | | 0.445 | | met |
| upper-quad lowest Vcb at 3.135 V, -40 C (V) | at least -0.3 | -0.327 | -0.169 | | -0.380 | | unmet, pending |
| IF offset, worst of 30 samples (mV) | at most 10, tt | 72.0 | | | | | unmet, pending |
| bias settle error 2 us after the ramp (%) | at most 10 | 0 | 0 | 0 | 0 | 0 | met |
| reference loop gain margin (dB) | at least 6 | 10.2 | 10.0 | 10.2 | 10.1 | 10.4 | met |
| input P1dB (dBm), model | at least -25 | | | | | | model not built, pending |
| model agreement (dB) | at most 1 | | | | | | model not built, pending |
| DSB noise figure (dB), stretch | at most 22 | | | | | | no bench yet |

The planted fault startup_open (the start-up kick left open) fails the
startup row, as it must. The last line of that run is SIGNOFF FAIL only
because the offset and vcb_upper rows were not yet on the pending list;
with them listed every failure is on it.

The LO swing at the quad bases, a side, is 0.41 V (lower) and 0.38 V
(upper) at tt, 0.26 and 0.25 V at ss_cold, 0.19 V at ss_hot and 0.45 and
0.42 V at ff_cold. The LO buffers' lowest Vcb is -0.18 V at tt and -0.21 V
at ff_cold. The in-phase rejection figure is from the inphase bench.

The figure below, from `make phase` at tt on the schematic
(doc/phase_tt.csv), shows the conversion gain against the phase by which
the upper LO lags the lower one. The gain is lowest at 0 and 180 degrees
(-12.4 dB I, -12.7 dB Q) and highest at 90 and 270 degrees (6.75 dB I,
6.61 dB Q), and the 2-degree fine sweep puts the null at -1.03 degrees.

![Conversion gain against LO phase](doc/phase_tt.png)

P1dB and the model's agreement need the real-number model, which is not
built yet, and the stretch noise row has no bench yet. All three are listed
in signoff/pending.

## 4. Set-up and commands

Two commands set up and check a fresh machine. `make typ` runs the whole
mixer at tt and prints the I and Q conversion gain. `make test` runs the
project's own tests of its measurement code and netlist probes.

| Command | What it does |
|---|---|
| make typ | whole mixer at tt through `signoff sim`, prints I and Q gain |
| make phase | gain against the lower-to-upper LO phase, 0 to 360 degrees in 30-degree steps and a 2-degree fine sweep around 0, writes doc/phase_tt.csv and doc/phase_tt.png |
| make corners | `signoff run` on signoff/rusqa.toml, every row at every corner |
| make test | tests of the measurement code |
| make gds | draws the core, build/layout/rusqa_core.gds |
| make layout | draws the core and runs the kit's KLayout DRC on one thread, fails on any error |
| make lvs | `signoff run` on signoff/rusqa_core.toml, LVS alone |
| make pex | `signoff extract` of the core, then `signoff run` on signoff/rusqa.toml |
| make picture | doc/layout_core.png from the drawn core |
| make model, datasheet | not built yet, listed in signoff/pending |

## 5. Sign-off

The project needs the sign-off tool `signoff`, installed on this machine
(`signoff help`). It runs the benches in signoff/rusqa.toml at every corner
and holds each figure to the limits in signoff/rusqa.limits.toml, an exact
copy of the locked limits. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
which CI prints.

## 6. Block runs

The block runs below were made at tt on the schematic while the first cut
was built. Each is a deck in benches/ that `signoff sim signoff/rusqa.toml
NAME --corner tt` runs; none of them is a row of the specification.

| Run | Deck | Result |
|---|---|---|
| pole of the upper quad's common-emitter node | cepole | 296 GHz, a lag of 17.7 degrees at 78 GHz and 41.2 degrees at 234 GHz |
| static switching curve of one quad, in-phase rejection against LO swing | switching | 12.1, 13.3, 14.2 and 15.1 dB at 0.31, 0.36, 0.40 and 0.45 V a side |
| LO swing at the quad bases through the step-up network | mixer (lo_swing_lower_v, lo_swing_upper_v) | see section 3 |
| gain after 3 ns and after 15 ns of settling | settle | I 6.61 and 6.64 dB, Q 6.48 and 6.51 dB, a shift of 0.03 dB |

The settling comparison was a one-off run of the tt mixer deck extended to
20 ns, with both windows read from the same run. benches/settle.sp repeats
it; it was written after that run and has not been run itself. The 3 ns
settle of the benches is kept, because self-heating moves the gain by only
0.03 dB.

## 7. Run time

One mixer transient (8 ns at a 0.1 ps step, the whole receiver with 164
HBTs) takes about 7.3 CPU-minutes, read from the process time of the tt run
of the mixer bench. One offset sample (3 ns) takes 3 to 7 CPU-minutes. The
whole of .ci/run took 42 minutes of wall time on this 8-core machine, most
of it the 13 mixer runs and the 30 offset samples, about 340 CPU-minutes
in all. On a 2-core machine that is near 170 minutes, beyond the 120
minutes that CI may take, so the plan's budget of 110 CPU-minutes is not
met yet and the benches must be made cheaper before CI moves to such a
machine.

## 8. Drawn core

The core (rusqa_core) is drawn by layout/core.py, a klayout.db script that
places the kit's npn13G2 cell and one rppd or cmim PCell at a time. It is
224.8 um by 67.1 um (15080 um^2). The Q channel is the mirror image of the
I channel about the LO spine at the centre.

![Drawn core](doc/layout_core.png)

Each channel stacks, from the bottom, the degeneration and bias resistors,
the transconductor row, the lower quad and the upper quad, and above them the
loads and the IF filter capacitors. Every quad is one row of sixteen HBTs in
the order abcddcba abcddcba, so the four instances of each switch share one
centroid, and each upper switch sits over the lower switch of the same
letter. The transconductor halves are interdigitated (pnnppnnp), and the
degeneration and load resistors are each drawn as two parallel halves in
the order pnnp. The LO pairs run on Metal4 under the bases of their quad and
swap places at the middle of each row, so that lol_p and lol_n (and lou_p
and lou_n) pass every ce and cg net alike. The lower and upper LO tracks
are drawn alike. The estimated wire loads are gone from cells/rusqa_core.sp.

### 8.1 Checks

The table lists the checks of signoff/rusqa_core.toml from `signoff run
signoff/rusqa_core.toml`. The load drop is read on the extracted core with
the LO on at 0.25 V a side, averaged from 3 to 8 ns as in the mixer bench.
The same bench gives 0.4218, 0.4029 and 0.4352 V on the schematic when cut
to 1.5 ns, and the extracted core read 0.3998 V at ss_cold with that
shorter window.

| Check | Result |
|---|---|
| DRC, kit KLayout decks | 0 errors |
| LVS | 102 devices and 20 ports match |
| core_load_drop at tt, ss_cold, ff_cold (3.135 V, -40 C) | 0.4189, 0.4007, 0.4314 V, at least 0.4 asked, met |
| planted fault lo_crossed (upper LO pair crossed) | caught by lvs |

### 8.2 What the drawing changes

The figures below are unjudged and come from `signoff sim
signoff/rusqa_core.toml corepole --corner tt` and the core bench's post step
(wiring capacitance read from the extracted netlist), extracted against
`--schematic`. The schematic carries no wire capacitance now.

| Figure | Schematic | Extracted |
|---|---|---|
| ce node pole, I channel | 410.8 GHz | 125.6 GHz |
| lag of the ce node at 78 and 234 GHz (cepole bench of signoff/rusqa.toml) | 16.0 and 38.4 degrees | 31.9 and 58.9 degrees |
| cg node pole, Q channel, with the transconductor's alpha | 116.7 GHz | 96.6 GHz |
| wiring capacitance of each LO net | 0 | 34.2 to 34.4 fF, 13.3 fF of it to its partner |
| largest difference between lo_p and lo_n to any ce or cg net | 0 | 0.15 fF |
| largest difference between a lower and an upper LO net | 0 | 0.15 fF |

Each ce net joins sixteen HBTs spread over the row and carries 23.7 fF
(ce_p) or 26.6 fF (ce_n) of wiring, and each cg net 21.2 or 23.7 fF, against
the 3 fF that the schematic once estimated, so the poles fall far below the
schematic's. The whole mixer with this core
extracted (`signoff sim signoff/rusqa.toml mixer --corner tt`) gave 1.56 dB
of I and 2.01 dB of Q gain, against 6.61 and 6.48 dB on the schematic,
because the LO swing at the quad bases fell to 0.17 V a side from 0.41 V.
Those figures were computed from the run's waveform file, since the run
itself was voided (section 8.3). The LO step-up network is not retuned yet.

### 8.3 Probes of inner core nets

signoff renames a probe such as v(xcore.xchi.cg_p) to the extracted net
v(xcore.xchi_cg_p) only when the core's instance begins the path. The
mixer decks reach the core as xrx.xmix.xcore, so the generated probes in
benches/probes.inc and benches/probes_ctl.inc keep their schematic names,
the .save lines find nothing, and the let lines of the stress probes make
ngspice report errors, which void every mixer run on the extracted core.
