* core.sp   Drawn core alone, load headroom and node poles

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* xcore is biased as in the mixer: the reference feeds the transconductor
* mirrors, its vbl and vbu reach the quad bases through the LO buffers' feed
* resistors, and the IF followers load the outputs. The LO is off, so every
* load carries half of its transconductor's current, which is the average
* drop with the LO on. The rails ramp so that the reference starts as it does
* at power-up, and the drops are read once the bias has settled.

.param vdd=3.3

* ------------------------------------------------------------------------------
* Core under mixer bias
* ------------------------------------------------------------------------------

.include ../cells/rusqa_ref.sp
.include ../cells/rusqa_ifbuf.sp

vdd    vdd     0  pwl(0 0 1u {vdd})
vtr1   lotrim1 0  pwl(0 0 1u {vdd})
vtr0   lotrim0 0  0

xref   vdd 0 igm_i igm_q ilo_l ilo_u ief_i ief_q vbl vbu lotrim0 lotrim1 rusqa_ref

* LO-buffer bias inputs, one-device stand-ins
xll    ilo_l ilo_l ell 0 npn13G2 Nx=1
xrll   ell   0     0   rppd w=1e-6 l=1e-6
xlu    ilo_u ilo_u elu 0 npn13G2 Nx=1
xrlu   elu   0     0   rppd w=1e-6 l=1e-6

* quad bases, LO off, fed through the LO buffers' centre-tap resistors
xfl    vbl   lol   0   rppd w=1e-6 l=0.88e-6
xfu    vbu   lou   0   rppd w=1e-6 l=0.88e-6

xcore  vdd 0 rfi_p rfi_n rfq_p rfq_n lol lol lou lou igm_i igm_q
+      ldi_p ldi_n ldq_p ldq_n cei_p cei_n ceq_p ceq_n rusqa_core

xifi   vdd 0 ldi_p ldi_n ifi_p ifi_n ief_i rusqa_ifbuf
xifq   vdd 0 ldq_p ldq_n ifq_p ifq_n ief_q rusqa_ifbuf

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.tran 1n 3u 0 1n

.control
run
let drop_ip = v(vdd)-v(ldi_p)
let drop_in = v(vdd)-v(ldi_n)
let drop_qp = v(vdd)-v(ldq_p)
let drop_qn = v(vdd)-v(ldq_n)
meas tran dropip avg drop_ip from=2.5u to=3u
meas tran dropin avg drop_in from=2.5u to=3u
meas tran dropqp avg drop_qp from=2.5u to=3u
meas tran dropqn avg drop_qn from=2.5u to=3u
let drops = vector(4)
let drops[0] = dropip
let drops[1] = dropin
let drops[2] = dropqp
let drops[3] = dropqn
let load_drop = vecmin(drops)
echo "load_drop_min_v = $&load_drop"
.endc

.end
