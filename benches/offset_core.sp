* offset_core.sp   IF offset of the core alone, LO at the quad bases

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* Block run of the core with its bias from the reference, RF off. The LO is
* applied at the quad bases about vbl and vbu with the swing of the whole
* mixer at tt. At 78 GHz the upper LO lags the lower by 150 degrees, the
* conversion peak of the core with ideal LO. The run is made at 78 GHz and at
* 7.8 GHz on the same seeds: a term from junction capacitance falls tenfold,
* a DC term stays. The differential load voltage is averaged over 0.687 to
* 1.2 ns (40 LO periods at 78 GHz, 4 at 7.8 GHz). The differential LO-rate
* current into the upper quads' emitters at the cei and ceq ports is read
* from the device currents over the same window, as its part in phase with
* the lower LO voltage and its part 90 degrees ahead (a capacitive current).
* The upper LO keeps a fixed delay of 2.14 ps (60 degrees at 78 GHz) beyond
* its quarter period, so it lags by 96 degrees at 7.8 GHz.

.param vdd=3.3 vlo=1.3
.param flo=78g
.param swing_lower=0.41 swing_upper=0.38
.param tmax={0.1p*78g/flo}
.csparam flo={flo}

vdd    vdd 0 {vdd}
vdum   vlo 0 {vlo}
rdum   vlo 0 1k

* ------------------------------------------------------------------------------
* Reference and its other outputs
* ------------------------------------------------------------------------------

xref   vdd 0 igm_i igm_q ilo_l ilo_u ief_i ief_q vbl vbu 0 vdd rusqa_ref
rlol   ilo_l 0 1k
rlou   ilo_u 0 1k
rlei   ief_i 0 1k
rleq   ief_q 0 1k

* ------------------------------------------------------------------------------
* LO at the quad bases, RF inputs terminated
* ------------------------------------------------------------------------------

vlp    lol_p vbl sin(0 {swing_lower} {flo} 0 0 0)
vln    lol_n vbl sin(0 {swing_lower} {flo} 0 0 180)
vup    lou_p vbu sin(0 {swing_upper} {flo} 0 0 {-90-60*flo/78g})
vun    lou_n vbu sin(0 {swing_upper} {flo} 0 0 {90-60*flo/78g})

rtip   rfi_p tip 50
ctip   tip 0 1p
rtin   rfi_n tin 50
ctin   tin 0 1p
rtqp   rfq_p tqp 50
ctqp   tqp 0 1p
rtqn   rfq_n tqn 50
ctqn   tqn 0 1p

xcore  vdd 0 rfi_p rfi_n rfq_p rfq_n lol_p lol_n lou_p lou_n igm_i igm_q
+      ldi_p ldi_n ldq_p ldq_n cei_p cei_n ceq_p ceq_n cgi_p cgi_n cgq_p cgq_n rusqa_core


.tran 0.1p 1.2n 0 {tmax}
.options method=gear
.save v(ldi_p) v(ldi_n) v(ldq_p) v(ldq_n)
.save @q.xcore.xchi.xqu1a1.qnpn13g2[ie] @q.xcore.xchi.xqu1a2.qnpn13g2[ie] @q.xcore.xchi.xqu1a3.qnpn13g2[ie] @q.xcore.xchi.xqu1a4.qnpn13g2[ie]
.save @q.xcore.xchi.xqu1b1.qnpn13g2[ie] @q.xcore.xchi.xqu1b2.qnpn13g2[ie] @q.xcore.xchi.xqu1b3.qnpn13g2[ie] @q.xcore.xchi.xqu1b4.qnpn13g2[ie]
.save @q.xcore.xchi.xqu2a1.qnpn13g2[ie] @q.xcore.xchi.xqu2a2.qnpn13g2[ie] @q.xcore.xchi.xqu2a3.qnpn13g2[ie] @q.xcore.xchi.xqu2a4.qnpn13g2[ie]
.save @q.xcore.xchi.xqu2b1.qnpn13g2[ie] @q.xcore.xchi.xqu2b2.qnpn13g2[ie] @q.xcore.xchi.xqu2b3.qnpn13g2[ie] @q.xcore.xchi.xqu2b4.qnpn13g2[ie]
.save @q.xcore.xchq.xqu1a1.qnpn13g2[ie] @q.xcore.xchq.xqu1a2.qnpn13g2[ie] @q.xcore.xchq.xqu1a3.qnpn13g2[ie] @q.xcore.xchq.xqu1a4.qnpn13g2[ie]
.save @q.xcore.xchq.xqu1b1.qnpn13g2[ie] @q.xcore.xchq.xqu1b2.qnpn13g2[ie] @q.xcore.xchq.xqu1b3.qnpn13g2[ie] @q.xcore.xchq.xqu1b4.qnpn13g2[ie]
.save @q.xcore.xchq.xqu2a1.qnpn13g2[ie] @q.xcore.xchq.xqu2a2.qnpn13g2[ie] @q.xcore.xchq.xqu2a3.qnpn13g2[ie] @q.xcore.xchq.xqu2a4.qnpn13g2[ie]
.save @q.xcore.xchq.xqu2b1.qnpn13g2[ie] @q.xcore.xchq.xqu2b2.qnpn13g2[ie] @q.xcore.xchq.xqu2b3.qnpn13g2[ie] @q.xcore.xchq.xqu2b4.qnpn13g2[ie]

.control
run

* offsets
let out_i = v(ldi_p)-v(ldi_n)
let out_q = v(ldq_p)-v(ldq_n)
meas tran vos_i avg out_i from=0.68718n to=1.2n
meas tran vos_q avg out_q from=0.68718n to=1.2n

* LO-rate differential current at the ce ports
let ie_ip = @q.xcore.xchi.xqu1a1.qnpn13g2[ie]+@q.xcore.xchi.xqu1a2.qnpn13g2[ie]+@q.xcore.xchi.xqu1a3.qnpn13g2[ie]+@q.xcore.xchi.xqu1a4.qnpn13g2[ie]+@q.xcore.xchi.xqu1b1.qnpn13g2[ie]+@q.xcore.xchi.xqu1b2.qnpn13g2[ie]+@q.xcore.xchi.xqu1b3.qnpn13g2[ie]+@q.xcore.xchi.xqu1b4.qnpn13g2[ie]
let ie_in = @q.xcore.xchi.xqu2a1.qnpn13g2[ie]+@q.xcore.xchi.xqu2a2.qnpn13g2[ie]+@q.xcore.xchi.xqu2a3.qnpn13g2[ie]+@q.xcore.xchi.xqu2a4.qnpn13g2[ie]+@q.xcore.xchi.xqu2b1.qnpn13g2[ie]+@q.xcore.xchi.xqu2b2.qnpn13g2[ie]+@q.xcore.xchi.xqu2b3.qnpn13g2[ie]+@q.xcore.xchi.xqu2b4.qnpn13g2[ie]
let ie_qp = @q.xcore.xchq.xqu1a1.qnpn13g2[ie]+@q.xcore.xchq.xqu1a2.qnpn13g2[ie]+@q.xcore.xchq.xqu1a3.qnpn13g2[ie]+@q.xcore.xchq.xqu1a4.qnpn13g2[ie]+@q.xcore.xchq.xqu1b1.qnpn13g2[ie]+@q.xcore.xchq.xqu1b2.qnpn13g2[ie]+@q.xcore.xchq.xqu1b3.qnpn13g2[ie]+@q.xcore.xchq.xqu1b4.qnpn13g2[ie]
let ie_qn = @q.xcore.xchq.xqu2a1.qnpn13g2[ie]+@q.xcore.xchq.xqu2a2.qnpn13g2[ie]+@q.xcore.xchq.xqu2a3.qnpn13g2[ie]+@q.xcore.xchq.xqu2a4.qnpn13g2[ie]+@q.xcore.xchq.xqu2b1.qnpn13g2[ie]+@q.xcore.xchq.xqu2b2.qnpn13g2[ie]+@q.xcore.xchq.xqu2b3.qnpn13g2[ie]+@q.xcore.xchq.xqu2b4.qnpn13g2[ie]
let ce_i = ie_ip-ie_in
let ce_q = ie_qp-ie_qn
let wt = 2*pi*flo*time
let ci = ce_i*cos(wt)
let si = ce_i*sin(wt)
let cq = ce_q*cos(wt)
let sq = ce_q*sin(wt)
meas tran ci_int integ ci from=0.68718n to=1.2n
meas tran si_int integ si from=0.68718n to=1.2n
meas tran cq_int integ cq from=0.68718n to=1.2n
meas tran sq_int integ sq from=0.68718n to=1.2n
let window = 1.2e-9-0.68718e-9
let lead_i = 2e6/window*ci_int
let phase_i = 2e6/window*si_int
let lead_q = 2e6/window*cq_int
let phase_q = 2e6/window*sq_int
let lo_current_i = sqrt(lead_i^2+phase_i^2)
let lo_current_q = sqrt(lead_q^2+phase_q^2)
echo "ce_lo_ua_i = $&lo_current_i"
echo "ce_lo_ua_q = $&lo_current_q"
echo "ce_lead_ua_i = $&lead_i"
echo "ce_inphase_ua_i = $&phase_i"
echo "ce_lead_ua_q = $&lead_q"
echo "ce_inphase_ua_q = $&phase_q"
.endc

.end
