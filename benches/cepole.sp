* cepole.sp   Pole of the upper quad's common-emitter node

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* Block run of the core alone. Both quads are held with one side on (LO
* static, 0.35 V apart), a test current is driven into the I channel's
* common-emitter nodes through the cei ports, and the node impedance is read.
* Its -45 degree point is the pole that delays the upper quad's current.

.param vdd=3.3 vlo=1.3
.param vbl=1.54 vbu=2.50

vdd    vdd 0 {vdd}
vdum   vlo 0 {vlo}
rdum   vlo 0 1k
igi    vdd igm_i 0.625m
igq    vdd igm_q 0.625m
vlp    lol_p 0 {vbl+0.175}
vln    lol_n 0 {vbl-0.175}
vup    lou_p 0 {vbu+0.175}
vun    lou_n 0 {vbu-0.175}

xcore  vdd 0 rfi_p rfi_n rfq_p rfq_n lol_p lol_n lou_p lou_n igm_i igm_q
+      ldi_p ldi_n ldq_p ldq_n cei_p cei_n ceq_p ceq_n cgi_p cgi_n cgq_p cgq_n rusqa_core

itest  cei_n cei_p dc 0 ac 1

.ac dec 50 1e9 2e12

.control
run
let z = v(cei_p)-v(cei_n)
let phase = cph(z)
meas ac pole_hz when phase=-0.785398
meas ac lag78_rad find phase at=78e9
meas ac lag234_rad find phase at=234e9
let pole = pole_hz/1e9
let lag78 = -lag78_rad*180/pi
let lag234 = -lag234_rad*180/pi
echo "cepole_ghz = $&pole"
echo "lag_78ghz_deg = $&lag78"
echo "lag_234ghz_deg = $&lag234"
.endc

.end
