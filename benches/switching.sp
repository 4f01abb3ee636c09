* switching.sp   Static switching curve of the lower quad

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* Block run of the core alone. The transconductor bases are held 10 mV apart,
* so each side carries its 2.5 mA and the quad passes their difference. The
* upper quad is held with one side on. The lower LO is swept as a DC
* differential voltage about vbl, and the differential load voltage gives
* the switching curve, from which the post script works out the in-phase
* rejection that a stacked pair of such quads gives at each LO swing.

.param vdd=3.3 vlo=1.3
.param vbl=1.54 vbu=2.50 vgm=0.871

vdd    vdd 0 {vdd}
vdum   vlo 0 {vlo}
rdum   vlo 0 1k
igi    vdd igm_i 0.625m
igq    vdd igm_q 0.625m
vgp    rfi_p 0 {vgm+0.005}
vgn    rfi_n 0 {vgm-0.005}
vcm    cm 0 {vbl}
vlod   lod 0 0
elp    lol_p cm lod 0 0.5
eln    lol_n cm lod 0 -0.5
vup    lou_p 0 {vbu+0.175}
vun    lou_n 0 {vbu-0.175}

xcore  vdd 0 rfi_p rfi_n rfq_p rfq_n lol_p lol_n lou_p lou_n igm_i igm_q
+      ldi_p ldi_n ldq_p ldq_n cei_p cei_n ceq_p ceq_n cgi_p cgi_n cgq_p cgq_n rusqa_core


.control
dc vlod -0.6 0.6 0.005
let vd = v(lol_p)-v(lol_n)
let out = v(ldi_p)-v(ldi_n)
wrdata switching.txt vd out
.endc

.end
