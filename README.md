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
| rusqa_core | two degenerated transconductors, four quads of four-instance switches, 214 ohm loads, IF filter caps; drawn | vdd |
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

The LO trim pins select the LO-buffer bias. The sixteen main units of each
buffer's bias copy the reference's PTAT core, so the nominal current rises
about 17 % from 27 C to 125 C, where the buffer's gain at 78 GHz falls.
Every row is run at the default code.

| lotrim1 | lotrim0 | LO-buffer bias | Note |
|---|---|---|---|
| gnd | gnd | 0.8 of nominal | |
| gnd | vdd | 0.9 of nominal | |
| vdd | gnd | nominal, 0.5 mA into each buffer's replica at tt | default |
| vdd | vdd | 1.1 of nominal | highest current |

## 3. Results

Every row of signoff/rusqa.toml runs on the drawn core, extracted (C only)
by signoff from build/layout/rusqa_core.gds, with the reference, LO buffers
and followers as schematics. The extracted column below comes from the run
`signoff run signoff/rusqa.toml` made by .ci/run on a clean clone on
2026-12-20. The schematic column comes from `make schematic`
on the same design, whose schematic carries no estimated wire loads.
Conditions are those of the specification: RF 156.2 GHz at -40 dBm
available at each transconductor input, LO 78 GHz at 0 dBm per phase, IF
200 MHz into 2 kohm and 0.2 pF. Gain is the peak differential IF voltage
over 4.47 mV, ahead of the RF match.

The table gives every row at every corner it names, on the drawn core.
Status names the row's state in that run.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| I conversion gain (dB) | 3 at tt, 0 at every corner | 3.30 | 2.44 | -3.17 | 5.72 | 3.04 | unmet at ss_hot, pending |
| Q conversion gain (dB) | 3 at tt, 0 at every corner | 3.57 | 2.88 | -2.67 | 6.85 | 4.33 | unmet at ss_hot, pending |
| I/Q gain imbalance (dB) | at most 1 | 0.27 | 0.44 | 0.50 | 1.13 | 1.29 | unmet at ff_cold and ff_hot, pending |
| I/Q phase error (degrees) | at most 5 | 1.62 | 3.12 | 1.66 | 4.48 | 4.31 | met |
| in-phase rejection (dB) | at least 20, tt | 34.6 | | | | | met |
| power (mW) | at most 200, tt | 92.9 | | | | | met |
| highest Vce at 3.465 V and 1.365 V (V) | at most 1.5 | 1.331 | 1.281 | 1.319 | 1.529 | 1.422 | unmet at ff_cold, pending |
| upper-quad load drop at 3.135 V, -40 C (V) | at least 0.4 | 0.458 | 0.432 | | 0.481 | | met |
| upper-quad lowest Vcb at 3.135 V, -40 C (V) | at least -0.3 | -0.220 | -0.024 | | -0.530 | | unmet at ff_cold, pending |
| IF offset, worst of 30 samples (mV) | at most 10, tt | 37.7 | | | | | unmet, pending |
| bias settle error 2 us after the ramp (%) | at most 10 | 0.0001 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | met |
| reference loop gain margin (dB) | at least 6 | 10.18 | 9.99 | 10.23 | 10.14 | 10.35 | met |
| input P1dB (dBm), model | at least -25 | -5.96 | -6.93 | -5.82 | -7.06 | -4.14 | met |
| model agreement (dB) | at most 1 | 2.16 | 1.51 | 0.47 | 3.12 | 2.40 | unmet at four corners, pending |
| DSB noise figure (dB), stretch, estimate | at most 22 | 4.38 | 4.17 | 5.99 | 3.20 | 4.85 | met, optimistic estimate |

The mixer bench also prints figures that no row judges. They are given
below at each corner's own rails, on the drawn core (the same run) and on
the schematic (`make schematic`, 2026-12-20).

| Figure | Netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| I / Q gain (dB) | schematic | 7.37 / 7.22 | 6.11 / 6.49 | 1.76 / 2.15 | 9.65 / 9.64 | 7.75 / 7.73 |
| I/Q gain imbalance (dB) | schematic | 0.15 | 0.37 | 0.38 | 0.01 | 0.02 |
| I/Q phase error (degrees) | schematic | 0.45 | 3.14 | 3.94 | 2.53 | 1.86 |
| highest Vce (V) | schematic | 1.278 | 1.283 | 1.111 | 1.364 | 1.321 |
| LO swing at the quad bases, lower / upper (V) | extracted | 0.39 / 0.38 | 0.20 / 0.20 | 0.17 / 0.18 | 0.63 / 0.65 | 0.63 / 0.64 |
| LO swing at the quad bases, lower / upper (V) | schematic | 0.41 / 0.38 | 0.29 / 0.29 | 0.26 / 0.26 | 0.38 / 0.35 | 0.44 / 0.41 |
| lower-quad lowest Vcb (V) | extracted | 0.005 | 0.011 | 0.117 | -0.059 | 0.005 |
| lower-quad lowest Vcb (V) | schematic | -0.034 | -0.020 | 0.087 | -0.085 | -0.040 |
| upper-quad lowest Vcb (V) | schematic | -0.041 | -0.107 | 0.098 | 0.027 | 0.101 |

signoff labels these runs "on the schematic" because the reference, LO
buffers and followers are schematics; the core in them is the extracted
one, as the run folders' netlists show.

The LO swing at the quad bases, a side, runs from 0.17 V (ss_hot) to
0.63 V (ff_cold) on the drawn core, against 0.39 V at tt, and the schematic
spans 0.26 to 0.44 V. Holding it within 15 % over the corners needs an LO
buffer whose gain at 78 GHz does not rest on fT (Rusqa design failures,
section 1.11), and the spread sets the four unmet rows other than the
offset: the gain at ss_hot, the Vce and Vcb at the fast corners and the I/Q
imbalance at ff_hot. The offset comes from capacitive LO feedthrough in the
quads (section 1.18). Every unmet row is on signoff/pending with its figure.

The DSB noise figure is an estimate from benches/noise.sp, because ngspice
has no periodic noise analysis, and its figures come from `signoff sim` of
the bench at each corner on the drawn core (2026-12-20). The quad bases are
held by sources at fixed LO phases, 0.387 V a side (the mixer bench's swing
at tt) at every corner, and at each phase a noise run at 200 MHz gives the
IF noise density and the gain from the RF source EMF, with noiseless source
resistors. The gain at the 2 f_LO sidebands is the mean of
G exp(-j 2 theta) over the period, the added noise is the mean density, and
the noise figure is 1 + mean(S) / (2 4kT R_s |g2|^2) with R_s = 100 ohm and
T = 290 K. The period is sampled at 24 phases, 15 degrees apart and half a
step off the LO crossings, and only the first quarter is simulated, because
the symmetric core repeats it. The checks behind these choices were made at
tt and are given below.

| Check | Result |
|---|---|
| all 36 phases of a 10-degree grid simulated, against the first quarter | same noise figure within 0.001 dB |
| 15-degree grid off the crossings, against 5-degree sweeps on and off them | 0.19 dB lower; the two 5-degree sweeps agree within 0.01 dB |
| phase of the gain over the LO phases, AC runs at the five corners | moves less than 0.3 degrees, so only its magnitude is kept |

The post step prints the figure for I and Q and the worse of the two, and
noise.txt in the run folder holds the per-phase gains and densities.

The table compares the estimate's own conversion gain, read against half
the source EMF as the mixer bench reads it, with the mixer bench's gain. It
also gives the noise figure that the same added noise would give if all of
it were referred through the mixer bench's gain.

| Corner | nf_dsb (dB) | Held-LO gain (dB) | Mixer gain I / Q (dB) | Added noise through the mixer's gain, I / Q (dB) |
|---|---|---|---|---|
| tt | 4.38 | 18.27 | 3.28 / 3.58 | 17.5 / 17.2 |
| ss_cold | 4.17 | 18.39 | 2.43 / 2.87 | 18.1 / 17.7 |
| ss_hot | 5.99 | 16.69 | -3.13 / -2.68 | 24.6 / 24.1 |
| ff_cold | 3.20 | 19.32 | 5.74 / 6.70 | 14.1 / 13.2 |
| ff_hot | 4.85 | 18.05 | 3.02 / 4.12 | 18.2 / 17.1 |

The held-LO gain stands 14 to 20 dB over the mixer's, because the match,
transconductor and quads are taken at 200 MHz, where neither the ce pole
(160 GHz) nor the switching time at 78 GHz costs gain. The noise after the
transconductor is therefore referred through too much gain, so nf_dsb is
optimistic. The last column reads the same noise pessimistically. Neither
column counts the LO buffers' noise or the longer time that the quads spend
balanced at 78 GHz, so neither is a bound.

With the LO held, I and Q are the same circuit and agree within 0.001 dB.
With the drawn core's own swing at the quad bases, 0.17 V at ss_hot and
0.63 V at ff_cold, the estimate is 6.87 and 3.20 dB. The kit's rppd
resistors make their thermal noise in ngspice: benches/rppdnoise.sp reads
4kTR within 0.03 % for one load resistor at every corner, and a resistor
with noisy=0 gives none.

### Model

The real-number model, model/rusqa_model.sv, runs in Verilator. It computes
each channel's conversion gain as a harmonic sum over the LO phase. Each
quad's switching function is sampled at 512 points of one LO period and
turned into Fourier coefficients, and the gain is

  |V_if| = |Z_L| |G_m| E |sum_n c_lower(n) H(f_rf + n f_lo) c_upper(-2 - n)|

summed over n = -101 to 101, with H(f) = exp(-j 2 pi f tau) / (1 + j f / f_ce)
the upper quad's lag. Compression is the product of two describing
functions, one of the transconductor's swept transfer at the input's
amplitude and one of the output's swept transfer at the IF's amplitude.
P1dB comes from a power sweep from -40 dBm upward. With square switching
functions and no pole the model nulls at 0 and 180 degrees and peaks at 90
and 270, and its tests hold it to the closed form within 0.1 dB (a null
45 dB deep).

The parameters come from block runs that the model and agree benches make
at the corner they run, on the same netlists as the mixer bench, with the
receiver opened at its inner nets (benches/blocks.py).

| Parameter | Block run |
|---|---|
| G_m, the transconductance from the source EMF into a held lower quad at 156.2 GHz | .ac, RF source through the coupler and match, both quads held, ce nodes pinned through 1 nF |
| transconductor input amplitude per volt of EMF | the same .ac, across the transconductor bases |
| f_ce and tau | .ac at 78.2 GHz, a test current into the ce nodes, both quads held, load nodes pinned: the pole takes the transfer's magnitude and the delay the rest of its lag |
| Z_L | .ac at 200 MHz, a test current into the load nodes, read at the IF port with the bench's IF load |
| switching functions | DC sweep of each quad's bases with the other quad held, taken at the LO waveform at its bases from a 10-period LO-only transient of the whole receiver |
| transconductor compression | DC sweep of the input, lower quad held, ce nodes pinned |
| output compression | DC sweep of the input, both quads held with the upper bases at the LO's peak, read at the IF port |

The model's gains and the transistors' from the agree bench are given
below, from the same CI run. The model stands above the transistors at
every corner, by more where the LO swing at the quad bases is wide, because
the static switching curves do not hold the quads' loss at 78 GHz (Rusqa
design failures, section 1.25).

| Corner | LO swing a side (V) | Model I / Q (dB) | Transistors I / Q (dB) | Error (dB) |
|---|---|---|---|---|
| tt | 0.39 | 5.45 / 5.75 | 3.30 / 3.59 | 2.16 |
| ss_cold | 0.20 | 4.07 / 4.45 | 2.55 / 2.95 | 1.51 |
| ss_hot | 0.17 | -2.60 / -2.18 | -3.07 / -2.56 | 0.47 |
| ff_cold | 0.63 | 8.76 / 9.87 | 5.64 / 6.78 | 3.12 |
| ff_hot | 0.63 | 5.52 / 6.59 | 3.12 / 4.51 | 2.40 |

The model's P1dB, -4.1 to -7.1 dBm, is set by the transconductor's
compression; the output curve at the IF port stays linear past 0.6 V. The
planted fault follower_bias_open (the I followers' bias on a misspelt net)
must fail p1db at every corner: the block runs see an output that cannot
swing, and the model, which holds an output beyond its swept curve at the
curve's end, reads -40 dBm, compressed already at the start of its power
sweep (section 1.26).

The rows of the drawn core alone, from `signoff run signoff/rusqa_core.toml`
in the same CI run, are given below.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS | 102 devices and 20 ports match |
| core_load_drop at tt, ss_cold, ff_cold (3.135 V, -40 C) | 0.4315 V at ss_cold, the lowest of the three, at least 0.4 V |
| planted fault lo_crossed (upper LO pair crossed) | caught by lvs |

The planted fault startup_open (the start-up kick left open) fails the
startup row in signoff/rusqa.toml, as it must.

The figure below, from `make phase` at tt on the drawn core (extracted,
doc/phase_tt.csv, 2026-12-20), shows the conversion gain against the phase
by which the upper LO lags the lower one. The null falls at -0.92 degrees
(-37.2 dB of I gain at 0 degrees) and the gain at 90 degrees is 3.41 dB on I
and 3.68 dB on Q. The phase bench drives lo0 and lo90 from two sources in
place of the LO coupler, and its gain at 90 degrees stands about 0.1 dB
above the mixer bench's.

![Conversion gain against LO phase](doc/phase_tt.png)

## 4. Set-up and commands

Two commands set up and check a fresh machine. `make typ` draws the core
and runs the whole mixer once at tt, printing signoff's row lines with the
I and Q conversion gain. `make test` runs the project's own tests of its
measurement code and netlist probes.

| Command | What it does |
|---|---|
| make typ | whole mixer at tt through `signoff sim`, one run at the tt conditions |
| make test | tests of the measurement code and probes |
| make corners | `signoff run` on signoff/rusqa.toml, every row at every corner |
| make gds | draws the core, build/layout/rusqa_core.gds |
| make layout | draws the core and runs the kit's KLayout DRC on one thread, fails on any error |
| make lvs | `signoff run` on signoff/rusqa_core.toml, LVS alone |
| make pex | `signoff extract` of the core, then `signoff run` on signoff/rusqa.toml |
| make picture | doc/layout_core.png from the drawn core |
| make phase | gain against the lower-to-upper LO phase, 0 to 360 degrees in 30-degree steps and a 2-degree fine sweep around 0, writes doc/phase_tt.csv and doc/phase_tt.png |
| make schematic | the mixer bench on the schematic at every corner |
| make crossings | the mixer, startup and refloop benches at six crossed corners (benches/crossings.toml) |
| make bandedges | the mixer bench at 76 and 80 GHz LO at every corner |
| make trimcode | vce_max and vcb_upper at the highest-current LO trim code |
| make offset-breakdown | the offset by device group (SAMPLES, default 30; JOBS; GROUPS), about 8 CPU-hours at the default |
| make model-build | builds the real-number model in Verilator into build/model |
| make model | the model and agree benches at tt: the model's gains and P1dB beside the transistor mixer's gains |
| make rfsweep | the mixer bench at tt with the LO tuned over RF 150 to 162 GHz, into build/rfsweep |
| make compression | the mixer bench at tt at -30 and -25 dBm RF, into build/compression |
| make datasheet | doc/datasheet.rst and its plots from the tables of the runs above; simulates nothing |

The recorded targets (schematic, crossings, bandedges, rfsweep,
compression, trimcode, offset-breakdown, phase) and make datasheet are not
part of CI. make datasheet reads build/signoff/rusqa and
build/signoff/rusqa_core from `signoff run` on both configurations,
doc/phase_tt.csv, build/rfsweep, build/compression and the model bench's
tables in the run folder, and stops on any of them that is missing. CI does
not run make typ either, to keep within its processor time; the row that
make typ prints, cg_i_typ, is judged in the whole sign-off run. The model
needs Verilator (5.0 or later) and a C++ compiler, which .ci/run installs
from Debian's packages where they are missing.

## 5. Sign-off

The project needs the sign-off tool `signoff`, installed on this machine
(`signoff help`), and KLayout, Magic and Netgen, which it calls. CI runs it
on both configurations: signoff/rusqa.toml holds every row of the
specification at every corner, and signoff/rusqa_core.toml holds the drawn
core's DRC, LVS, extraction, its own row and the layout fault. Each
includes an exact copy of its locked limits. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending, which CI prints.

signoff renames a probe of an extracted cell's inner net only where the
cell's instance begins the probe's path, and the mixer decks reach the core
as xrx.xmix.xcore. The probe generator therefore writes the extracted names
itself (xcore.xchi_cg_p), and a `--schematic` run of the mixer bench needs
the copy that `make schematic` makes. This stands on the pending list as a
tool row.

## 6. Drawn core

The core is drawn by layout/core.py, a klayout.db script that places the
kit's npn13G2 cell and one rppd, cmim or ptap1 PCell at a time. It is
165.0 um by 113.9 um (18789 um^2), and its RF array is about 60 um by 71 um.
The Q channel is the mirror image of the I channel about the LO spine.

![Drawn core](doc/layout_core.png)

Each channel's quads form one array of four HBT columns and eight rows
beside the spine, lower and upper rows alternating, so that each upper
switch sits on the lower switch that feeds it. Each switch's four instances
sit in diagonal 2 by 2 blocks and share the array's centre. The
transconductor's two rows lie directly under the quads in common-centroid
order, the loads are interdigitated, and the IF filter capacitors sit over
the loads. The LO nets rise on the spine and cross the rows on Metal4 and
Metal5.

The figures below compare the extracted core with its schematic. The poles
come from `signoff sim signoff/rusqa_core.toml corepole --corner tt` with and
without `--schematic`, and the capacitances from the core bench's post step.

| Figure | Schematic | Extracted |
|---|---|---|
| ce node pole | 411 GHz | 160 GHz |
| cg node pole, with the transconductor's alpha | 117 GHz | 110 GHz |
| wiring of each ce net | none | 18.7 to 19.1 fF |
| wiring of each cg net | none | 19.0 to 19.8 fF |
| wiring of each LO net | none | 21.4 to 22.0 fF, 1.7 to 3.1 fF to its partner |
| largest p to n difference of an LO net to any ce or cg net | none | 0.22 fF |
| largest lower to upper LO net difference | none | 0.22 fF |

A first drawing with each quad in one row of sixteen HBTs carried 24 to
27 fF on each ce net and 34 fF on each LO net and lost 5 dB of gain
(section 1.20). The npn13G2 cell's own metal and pin pads put about 10 fF
on each ce net, so the present floorplan is near what the cell allows.

## 7. Block runs

The block runs below are decks in benches/ that `signoff sim
signoff/rusqa.toml NAME --corner tt` runs; none of them is a row of the
specification. The first three were made on the schematic of the first
cut.

| Run | Deck | Result |
|---|---|---|
| pole of the upper quad's common-emitter node | cepole | 296 GHz, a lag of 17.7 degrees at 78 GHz and 41.2 degrees at 234 GHz |
| static switching curve of one quad, in-phase rejection against LO swing | switching | 12.1, 13.3, 14.2 and 15.1 dB at 0.31, 0.36, 0.40 and 0.45 V a side |
| gain after 3 ns and after 15 ns of settling, 8 ns deck | settle | I 6.61 and 6.64 dB, Q 6.48 and 6.51 dB, a shift of 0.03 dB |
| core alone with ideal LO at 78 and 7.8 GHz, 8 seeds | offcore | offset rms 28.8 and 27.2 mV at 78 GHz, 5.5 and 4.6 mV at 7.8 GHz (section 1.18) |

benches/settle.sp repeats the settling comparison in the benches' present
window and has not been run itself. The benches' timing was checked against
the 8 ns bench on the same waveforms (section 1.15).

## 8. Crossed corners, band edges and trim code

`make crossings` ran the mixer, startup and refloop benches on the drawn
core at six corners that the specification's ranges allow beyond the
locked five (benches/crossings.toml, `signoff sim`, 2026-12-20), each with
the rows' own conditions (top rails for vce_max, 3.135 V and -40 C for the
headroom rows). The table gives the figures at each crossing's own
conditions.

| Crossing | Process, passives | Rails, temperature | Gain I / Q (dB) | Imbalance (dB) | Highest Vce (V) | Upper-quad Vcb at 3.135 V, -40 C (V) |
|---|---|---|---|---|---|---|
| slow, fast passives, hot | ss, res and cap bcs | 3.135 V, 125 C | -2.80 / -1.92 | 0.87 | 1.073 | -0.078 |
| slow, fast passives, cold | ss, res and cap bcs | 3.135 V, -40 C | 2.16 / 3.08 | 0.92 | 1.290 | -0.078 |
| fast, slow passives, cold | ff, res and cap wcs | 3.465 V, -40 C | 6.42 / 6.68 | 0.26 | 1.461 | -0.429 |
| fast, slow passives, hot | ff, res and cap wcs | 3.465 V, 125 C | 3.51 / 3.97 | 0.45 | 1.363 | -0.429 |
| fast, hot, low rails | ff, bcs | 3.135 V, 125 C | 3.17 / 4.21 | 1.04 | 1.268 | -0.509 |
| slow, cold, top rails | ss, wcs | 3.465 V, -40 C | 2.60 / 3.04 | 0.44 | 1.281 | -0.024 |

The startup settle error stays under 0.001 % at every crossing, and the
reference's loop gain margin at or above 9.7 dB at five of them. At the
fast process with slow passives and 125 C the refloop bench stops on a
singular-matrix warning in its own fixture (the LO-bias stand-in at nodes
elu and xrlu), so no margin is measured there. The misses are those of the
locked corners and have the same cause, the LO swing's spread: the gain
with a slow process at 125 C, the I/Q imbalance at the fast corners and the
upper-quad Vcb with a fast process at 3.135 V and -40 C. They stand on
signoff/pending as the rows crossing_slow_hot, crossing_fast_hot_low,
crossing_fast_slowpass and crossing_refloop. The locked corners are unchanged.

`make bandedges` ran the mixer bench at 76 and 80 GHz LO (RF at 152.2 and
160.2 GHz) at every corner on the drawn core (`signoff sim`, 2026-12-20).
Gain and the highest Vce at the top rails are given below, at each
corner's own rails for the gain.

| Corner | Gain I / Q at 76 GHz (dB) | Gain I / Q at 80 GHz (dB) | Highest Vce at 3.465 V, 1.365 V, 76 / 80 GHz (V) |
|---|---|---|---|
| tt | 3.32 / 3.78 | 2.87 / 3.33 | 1.373 / 1.284 |
| ss_cold | 3.29 / 3.34 | 0.98 / 2.09 | 1.299 / 1.297 |
| ss_hot | -2.00 / -1.92 | -4.85 / -3.78 | 1.302 / 1.335 |
| ff_cold | 5.94 / 7.26 | 5.47 / 6.14 | 1.507 / 1.510 |
| ff_hot | 3.11 / 4.52 | 2.97 / 3.82 | 1.412 / 1.382 |

The band edges miss where 78 GHz misses (gain at ss_hot, Vce at ff_cold),
and the I gain at tt falls to 2.87 dB at 80 GHz, under the 3 dB that the
specification asks at 78 GHz. These stand on signoff/pending as band_edges.

`make trimcode` ran vce_max and vcb_upper at the highest-current LO trim
code (both pins on vdd) on the drawn core (2026-12-20). The highest Vce at
the top rails is 1.322, 1.281, 1.316, 1.533 and 1.403 V at tt, ss_cold,
ss_hot, ff_cold and ff_hot, and the upper-quad Vcb at 3.135 V and -40 C is
-0.245, -0.038 and -0.552 V at tt, ss_cold and ff_cold. The code moves the
default code's figures by a few millivolts at ff_cold (1.529 V, -0.514 V)
and misses where the default code misses. This stands on signoff/pending
as trim_code_stress.

## 9. Run time

The table gives the processor time of each bench, measured with
/usr/bin/time around `signoff sim` of one run at tt with `-j 1`, on this
8-core machine with other runs beside it, and the number of runs that CI
makes of it.

| Bench | One run (CPU-s) | Runs in CI | CI share (CPU-min) |
|---|---|---|---|
| mixer, 2.87 ns, extracted core | 176 | 13 | 38 |
| inphase, two runs of 4.17 ns | 449 | 1 | 7.5 |
| offset, 0.8 ns a sample | 51 | 30 | 25 |
| startup, 3 us, LO off | 24 | 10 (5, and 5 for the fault) | 4 |
| refloop | 7.5 | 5 | 0.6 |
| model, block runs and the model | 54 | 10 (5, and 5 for the fault) | 9 |
| agree, block runs, the model and a 2.03 ns mixer | 180 | 5 | 15 |
| noise, 12 noise runs with the LO held, extracted core | 18 (17 to 32 over the corners) | 5 | 2 |
| core, drawn core alone | 122 at 3.47 ns, not measured again at 2.87 ns | 5 | at most 10 |
| DRC (make layout) | 35 | 1 | 0.6 |
| model build in Verilator | 19 | 1, and 1 in the tests | 0.6 |

The whole .ci/run on a clean clone (`time CI=true HOME=$(mktemp -d) bash
.ci/run`) with the model benches took 39.4 minutes of wall time and 176.8
CPU-minutes (user and system) on this 8-core machine on 2026-12-20, with
nothing else running for all but its first five minutes. That is beyond the
100 CPU-minutes that CI allows, and it stands on signoff/pending as
ci_time. Measured one at a time, the benches of the table add up to about
115 CPU-minutes; signoff runs them eight at a time, and each run then takes
more processor time. The run before the model benches took 82.0
CPU-minutes under the same conditions. The benches were cut from 346
CPU-minutes by shorter settling, a fitted third of the IF period and
trapezoidal integration (Rusqa design failures, sections 1.15 and 1.27).
