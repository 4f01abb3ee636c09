* core.sp   Drawn core alone, load headroom under mixer bias

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The core is biased as in the mixer: the reference feeds the transconductor
* mirrors, its vbl and vbu reach the quad bases through the LO buffers' feed
* resistor and centre-tap inductors, and the IF followers load the outputs.
* The LO is on, 78 GHz in quadrature, from 50 ohm a side through 10 pF onto
* the quad bases. swing is the swing a side that the mixer delivers to the
* quad bases at 3.135 V and -40 C (ss_cold, extracted). An AC run at the
* operating point and a short transient set each source's EMF to give it,
* and the post step prints the swing that the run delivers. With the LO off this bench reads 5 to 17 mV
* below the mixer bench. The drops are averaged over the mixer bench's
* window, 130 LO periods after 1.2 ns.
*
* The LO nets' wiring capacitance to every ce and cg net is read from the
* netlist by the bench's post step, unjudged.

.param vdd=3.3
.param flo=78g swing=0.20 rlo=50
.param emf_l=0.5 emf_u=0.5

.csparam lo_hz={flo}
.csparam swing_v={swing}

* ------------------------------------------------------------------------------
* Core under mixer bias
* ------------------------------------------------------------------------------

.include ../cells/rusqa_ref.sp
.include ../cells/rusqa_ifbuf.sp
.include ../models/ind.sp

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

* LO, upper lagging by 90 degrees
vlo0   lo0s  0     sin(0 {emf_l} {flo} 0 0 0) ac 1
elo0   lo0ns 0     lo0s 0 -1
vlo90  lo90s 0     sin(0 {emf_u} {flo} 0 0 -90) ac 1
elo90  lo90ns 0    lo90s 0 -1
rsl    lo0s   lo0   {rlo}
rsln   lo0ns  lo0n  {rlo}
rsu    lo90s  lo90  {rlo}
rsun   lo90ns lo90n {rlo}
ccl    lo0   lol_p 10p
ccln   lo0n  lol_n 10p
ccu    lo90  lou_p 10p
ccun   lo90n lou_n 10p

xcore  vdd 0 rfi_p rfi_n rfq_p rfq_n lol_p lol_n lou_p lou_n igm_i igm_q
+      ldi_p ldi_n ldq_p ldq_n cei_p cei_n ceq_p ceq_n cgi_p cgi_n cgq_p cgq_n rusqa_core


xifi   vdd 0 ldi_p ldi_n ifi_p ifi_n ief_i rusqa_ifbuf
xifq   vdd 0 ldq_p ldq_n ifq_p ifq_n ief_q rusqa_ifbuf

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.save v(vdd) v(ldi_p) v(ldi_n) v(ldq_p) v(ldq_n) v(lol_p) v(lol_n) v(lou_p) v(lou_n)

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
tran 0.5p 0.6n 0.3436n 0.5p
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
tran 0.5p 2.87n 1.2n 0.5p

let drop_ip = v(vdd)-v(ldi_p)
let drop_in = v(vdd)-v(ldi_n)
let drop_qp = v(vdd)-v(ldq_p)
let drop_qn = v(vdd)-v(ldq_n)
meas tran dropip avg drop_ip from=1.2n to=2.87n
meas tran dropin avg drop_in from=1.2n to=2.87n
meas tran dropqp avg drop_qp from=1.2n to=2.87n
meas tran dropqn avg drop_qn from=1.2n to=2.87n
let drops = vector(4)
let drops[0] = dropip
let drops[1] = dropin
let drops[2] = dropqp
let drops[3] = dropqn
let load_drop = vecmin(drops)
echo "load_drop_min_v = $&load_drop"

* LO at the quad bases for the post step's swing figures
wrdata core_lo.txt v(lol_p)-v(lol_n) v(lou_p)-v(lou_n)
.endc

.end
