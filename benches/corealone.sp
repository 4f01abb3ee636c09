* corealone.sp   Drawn core alone, ideal LO at the quad bases, RF through the match

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The core is biased as in the core bench (reference, LO-buffer feed and
* centre-tap inductors, IF followers with the mixer bench's IF loads). Each
* quad level is driven from 50 ohm a side through 10 pF, at swing a side,
* and the upper LO lags the lower by lag degrees (150 puts it 60 degrees
* beyond quadrature to meet the current that reaches the upper quads). An
* AC run at the operating point and a short transient set each source's EMF
* for the swing. The RF is 156.2 GHz at -40 dBm available from 100 ohm
* differential, through a DC block and the RF match (series match_l, shunt
* cmim of side match_w), into each channel. The gain is read at the load
* nodes, ahead of the followers, over the mixer bench's window.
*
* wire_ce, wire_cg, wire_lo, wire_ld, wire_rf and wire_eg (transconductor
* emitters) add the extracted wiring capacitance of one net group to a
* schematic run, wire_rest that of every other net and wire_all all of it
* once (corealone_wiring.inc, made by python3 -m rusqa.wiring from the
* extracted netlist of a run). A capacitance between two groups belongs to
* both. They must stay 0 on the extracted core.

.param vdd=3.3 vlo=1.3
.param flo=78g fif=0.2g frf={2*flo+fif}
.param swing=0.3 lag=150 rlo=50
.param emf_l=0.5 emf_u=0.5
.param rf_emf=8.94m match_l=46p match_w=5.25e-6
.param wire_ce=0 wire_cg=0 wire_lo=0 wire_ld=0 wire_rf=0 wire_eg=0
.param wire_rest=0 wire_all=0

.csparam lo_hz={flo}
.csparam swing_v={swing}

* ------------------------------------------------------------------------------
* Core under mixer bias
* ------------------------------------------------------------------------------

.include ../cells/rusqa_ref.sp
.include ../cells/rusqa_ifbuf.sp
.include ../models/ind.sp
.include ../models/rfmatch.sp

vdd    vdd     0  {vdd}
vtr1   lotrim1 0  {vdd}
vtr0   lotrim0 0  0

xref   vdd 0 igm_i igm_q ilo_l ilo_u ief_i ief_q vbl vbu lotrim0 lotrim1 rusqa_ref

* LO-buffer bias inputs, one-device stand-ins
xll    ilo_l ilo_l ell 0 npn13G2 Nx=1
xrll   ell   0     0   rppd w=1e-6 l=1e-6
xlu    ilo_u ilo_u elu 0 npn13G2 Nx=1
xrlu   elu   0     0   rppd w=1e-6 l=1e-6

* quad bases, fed as the LO buffers feed them
xfl    vbl   lol   0     rppd w=1e-6 l=0.88e-6
xlcpl  lol_p lol   ind   l=200p
xlcnl  lol_n lol   ind   l=200p
xfu    vbu   lou   0     rppd w=1e-6 l=0.88e-6
xlcpu  lou_p lou   ind   l=200p
xlcnu  lou_n lou   ind   l=200p

* LO
vlo0   lo0s   0      sin(0 {emf_l} {flo} 0 0 0) ac 1
elo0   lo0ns  0      lo0s 0 -1
vlou   lous   0      sin(0 {emf_u} {flo} 0 0 {-lag}) ac 1
elou   louns  0      lous 0 -1
rsl    lo0s   lo0    {rlo}
rsln   lo0ns  lo0n   {rlo}
rsu    lous   lou0   {rlo}
rsun   louns  lou0n  {rlo}
ccl    lo0    lol_p  10p
ccln   lo0n   lol_n  10p
ccu    lou0   lou_p  10p
ccun   lou0n  lou_n  10p

* RF, 50 ohm a side through a DC block, into each channel's match
vrip   rsi_p  0      sin(0 {rf_emf/2} {frf} 0 0 0)
vrin   rsi_n  0      sin(0 {rf_emf/2} {frf} 0 0 180)
rrip   rsi_p  rbi_p  50
rrin   rsi_n  rbi_n  50
cbip   rbi_p  rmi_p  10p
cbin   rbi_n  rmi_n  10p
xmi    rmi_p  rmi_n  rfi_p rfi_n 0 rfmatch lser={match_l} cw={match_w}
vrqp   rsq_p  0      sin(0 {rf_emf/2} {frf} 0 0 0)
vrqn   rsq_n  0      sin(0 {rf_emf/2} {frf} 0 0 180)
rrqp   rsq_p  rbq_p  50
rrqn   rsq_n  rbq_n  50
cbqp   rbq_p  rmq_p  10p
cbqn   rbq_n  rmq_n  10p
xmq    rmq_p  rmq_n  rfq_p rfq_n 0 rfmatch lser={match_l} cw={match_w}

* core, cg ports left open as in the receiver
xcore  vdd 0 rfi_p rfi_n rfq_p rfq_n lol_p lol_n lou_p lou_n igm_i igm_q
+      ldi_p ldi_n ldq_p ldq_n cei_p cei_n ceq_p ceq_n cgi_p cgi_n cgq_p cgq_n rusqa_core

* followers and IF loads
xifi   vdd 0 ldi_p ldi_n ifi_p ifi_n ief_i rusqa_ifbuf
xifq   vdd 0 ldq_p ldq_n ifq_p ifq_n ief_q rusqa_ifbuf
rlid   ifi_p ifi_n 2k
clid   ifi_p ifi_n 0.2p
rlqd   ifq_p ifq_n 2k
clqd   ifq_p ifq_n 0.2p

.include corealone_wiring.inc

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.options method=trap
.save v(ldi_p) v(ldi_n) v(ldq_p) v(ldq_n) v(lol_p) v(lol_n) v(lou_p) v(lou_n)

.control
* EMF a side for the set swing, from the small-signal load of the quad bases
ac lin 1 $&lo_hz $&lo_hz
let emf_lower = swing_v / (mag(v(lol_p) - v(lol_n)) / 2)
let emf_upper = swing_v / (mag(v(lou_p) - v(lou_n)) / 2)
set emf_lower = "$&emf_lower"
set emf_upper = "$&emf_upper"
alterparam emf_l = $&emf_lower
alterparam emf_u = $&emf_upper
reset

* Under switching the quad bases load the sources less than at the operating
* point, and the small-signal EMF gave 15 to 30 % more swing than set, so a
* short transient corrects it over 20 LO periods ending at 0.6 ns.
tran 0.2p 0.6n 0.3436n 0.2p
linearize v(lol_p) v(lol_n) v(lou_p) v(lou_n)
let angle = 2 * pi * lo_hz * time
let lower = v(lol_p) - v(lol_n)
let upper = v(lou_p) - v(lou_n)
let swing_lower = sqrt(mean(lower * cos(angle))^2 + mean(lower * sin(angle))^2)
let swing_upper = sqrt(mean(upper * cos(angle))^2 + mean(upper * sin(angle))^2)
let emf_lower = $emf_lower * swing_v / swing_lower
let emf_upper = $emf_upper * swing_v / swing_upper
alterparam emf_l = $&emf_lower
alterparam emf_u = $&emf_upper
reset

* trapezoidal at a 0.2 ps cap, as in the mixer bench
tran 0.2p 2.87n 1.2n 0.2p
print lo_hz
wrdata corealone.txt v(ldi_p)-v(ldi_n) v(ldq_p)-v(ldq_n) v(lol_p)-v(lol_n) v(lou_p)-v(lou_n)
.endc

.end
