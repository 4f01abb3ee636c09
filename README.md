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

RESULTS_TABLE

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
| make layout, lvs, pex, model, datasheet | not built yet, listed in signoff/pending |

## 5. Sign-off

The project needs the sign-off tool `signoff`, installed on this machine
(`signoff help`). It runs the benches in signoff/rusqa.toml at every corner
and holds each figure to the limits in signoff/rusqa.limits.toml, an exact
copy of the locked limits. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
which CI prints.

## 6. Run time

RUN_TIME
