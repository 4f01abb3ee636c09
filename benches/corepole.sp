* corepole.sp   Drawn core alone, common-emitter and cg node poles

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The core is held as in cepole.sp: fixed bias, LO static with one side of
* each switch on. A test current into the I channel's common-emitter ports
* gives the ce node pole. A differential RF drive on the Q channel gives the
* cg node pole, read as the cg voltage over the emitter voltage across the
* degeneration, so the transconductor's own alpha is part of it.
*
* The LO is held static here and runs in core.sp, so the two cannot share a
* deck. No row reads these figures.

.param vdd=3.3
.param vbl=1.54 vbu=2.50

vdd    vdd   0  {vdd}
igi    vdd   igm_i 0.625m
igq    vdd   igm_q 0.625m
vlp    lol_p 0  {vbl+0.175}
vln    lol_n 0  {vbl-0.175}
vup    lou_p 0  {vbu+0.175}
vun    lou_n 0  {vbu-0.175}

xcore  vdd 0 rfi_p rfi_n rfq_p rfq_n lol_p lol_n lou_p lou_n igm_i igm_q
+      vdd vdd vdd vdd cei_p cei_n ceq_p ceq_n cgi_p cgi_n cgq_p cgq_n rusqa_core

* test current and RF drive
itest  cei_n cei_p dc 0 ac 1
vrf    rf_p  0 dc 0 ac 0.5
erf    rf_n  0 rf_p 0 -1
crfp   rf_p  rfq_p 10p
crfn   rf_n  rfq_n 10p

.ac dec 50 1e9 2e12

.control
run
let zce = v(cei_p)-v(cei_n)
let phce = cph(zce)
meas ac cepole_hz when phce=-0.785398
let hcg = -(v(cgq_p)-v(cgq_n))/(v(xcore.xchq.eg_p)-v(xcore.xchq.eg_n))
let phcg = cph(hcg)
meas ac cgpole_hz when phcg=-0.785398
let cepole = cepole_hz/1e9
let cgpole = cgpole_hz/1e9
echo "cepole_ghz = $&cepole"
echo "cgpole_ghz = $&cgpole"
.endc

.end
