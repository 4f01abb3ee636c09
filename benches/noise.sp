* noise.sp   DSB noise figure estimate with the LO held

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so nf_dsb is an estimate. The quad
* bases are held by sources at one LO phase at a time, lol at vbl plus or
* minus 0.387 V sin(theta) and lou at vbu plus or minus 0.387 V
* sin(theta - 90). 0.387 V a side is the LO swing at the quad bases of the
* mixer bench at tt, and the estimate assumes it at every corner. At each
* phase a noise run at 200 MHz gives the IF noise density, with the source
* resistors noiseless, and its own transfer from the RF source EMF to the IF
* (onoise over inoise) gives the gain. The post script takes the gain at the
* 2 f_LO sidebands and the mean noise over the period.
*
* The LO buffers are in place so that the reference sees its loads, but they
* drive dummy nets, so their noise is left out. The match, transconductor
* and quads are taken at the IF rather than at 156 GHz and 78 GHz, so the
* estimate's gain (cg_held) stands well above the mixer bench's and its
* noise figure is optimistic.

.param vdd=3.3 vlo=1.3
.param fif=0.2g
.param lo_swing=0.387
.param quarter=6

.csparam fif={fif}
.csparam lo_swing={lo_swing}
.csparam quarter={quarter}

.include ../models/rfmatch.sp

* The direct Newton solve never converges on this circuit, so every analysis
* goes straight to gmin stepping. Short, gentle gmin steps took the fewest
* iterations at the five corners, about 40 % fewer than the defaults. The
* 100 Mohm shunt on every node lets the operating point converge at ff_cold
* and ss_cold, and moves the estimate by under 0.005 dB.
.options noopiter itl2=25 gminfactor=3 rshunt=1e8

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd    vdd 0 {vdd}
vlo    vlo 0 {vlo}

xref   vdd 0 igm_i igm_q ilo_l ilo_u ief_i ief_q vbl vbu 0 vdd rusqa_ref

* LO buffers, inputs terminated, outputs on dummy nets
rlol   lil_p lil_n 100
rlou   liu_p liu_n 100
xlol   vlo 0 lil_p lil_n dul_p dul_n ilo_l vbl rusqa_lobuf
xlou   vlo 0 liu_p liu_n duu_p duu_n ilo_u vbu rusqa_lobuf

* ------------------------------------------------------------------------------
* Held LO
* ------------------------------------------------------------------------------
* The centre follows vbl or vbu, and the control block sets the offsets.

elc    lc    0     vbl   0     1
vlp    lol_p lc    dc 0
vln    lol_n lc    dc 0
euc    uc    0     vbu   0     1
vup    lou_p uc    dc 0
vun    lou_n uc    dc 0

* ------------------------------------------------------------------------------
* RF sources
* ------------------------------------------------------------------------------
* Each source's EMF is split into two halves on ground by noiseless
* controlled sources, so that the noise run, which drives its input source
* alone, drives the EMF differentially. The source resistors are noiseless,
* so that the noise run gives the added noise.

vri    emi   0     dc 0 ac 1
erip   rsi_p 0     emi   0     0.5
erin   rsi_n 0     emi   0     -0.5
rrip   rsi_p rbi_p 50   noisy=0
rrin   rsi_n rbi_n 50   noisy=0
cbip   rbi_p rfi_p 10n
cbin   rbi_n rfi_n 10n
xmi    rfi_p rfi_n gmi_p gmi_n 0 rfmatch

vrq    emq   0     dc 0 ac 1
erqp   rsq_p 0     emq   0     0.5
erqn   rsq_n 0     emq   0     -0.5
rrqp   rsq_p rbq_p 50   noisy=0
rrqn   rsq_n rbq_n 50   noisy=0
cbqp   rbq_p rfq_p 10n
cbqn   rbq_n rfq_n 10n
xmq    rfq_p rfq_n gmq_p gmq_n 0 rfmatch

* ------------------------------------------------------------------------------
* Core, IF followers and loads
* ------------------------------------------------------------------------------

xcore  vdd 0 gmi_p gmi_n gmq_p gmq_n lol_p lol_n lou_p lou_n igm_i igm_q
+      ldi_p ldi_n ldq_p ldq_n cei_p cei_n ceq_p ceq_n cgi_p cgi_n cgq_p cgq_n rusqa_core

xifi   vdd 0 ldi_p ldi_n ifi_p ifi_n ief_i rusqa_ifbuf
xifq   vdd 0 ldq_p ldq_n ifq_p ifq_n ief_q rusqa_ifbuf

* The loads stand for the next stage, whose noise is its own.
rlid   ifi_p ifi_n 2k   noisy=0
clid   ifi_p ifi_n 0.2p
rlqd   ifq_p ifq_n 2k   noisy=0
clqd   ifq_p ifq_n 0.2p

* ------------------------------------------------------------------------------
* Phase sweep
* ------------------------------------------------------------------------------
* The period is split into quarters of 'quarter' steps, 15 degrees each by
* default, and only the first quarter is simulated. Half a period on, both
* quads are reversed and the gain and noise repeat. Mirrored about 90
* degrees, the upper quad alone is reversed, so the gain changes sign and the
* noise repeats. These rules hold for a symmetric core with
* capacitance-only extraction and no mismatch.
*
* Only the gain's magnitude is kept. Neither quad crosses within the first
* quarter, so the sign holds there, and the phase is that of the IF response,
* which does not move with the LO phase.
*
* The phases sit half a step off the LO crossings, where a balanced quad
* makes a noise peak only a few degrees wide.
*
* Results are gathered in the constant plot, because every analysis makes its
* own plot the current one.

.control
echo "nf_dsb: an estimate from .noise with the LO held at each phase, not a periodic noise analysis"
print lo_swing quarter

let phases = 4*quarter
let theta = 2*pi*(vector(phases) + 0.5)/phases
let gain_i = 0*theta
let gain_q = 0*theta
let noise_i = 0*theta
let noise_q = 0*theta

let k = 0
while k < quarter
  alter vlp dc = lo_swing*sin(theta[k])
  alter vln dc = -lo_swing*sin(theta[k])
  alter vup dc = -lo_swing*cos(theta[k])
  alter vun dc = lo_swing*cos(theta[k])

  noise v(ifi_p,ifi_n) vri lin 1 $&fif $&fif
  let const.gain_i[const.k] = onoise_spectrum/inoise_spectrum
  let const.noise_i[const.k] = onoise_spectrum^2

  noise v(ifq_p,ifq_n) vrq lin 1 $&fif $&fif
  let const.gain_q[const.k] = onoise_spectrum/inoise_spectrum
  let const.noise_q[const.k] = onoise_spectrum^2

  setplot const
  let k = k + 1
end

* second quarter, mirrored about 90 degrees
let k = 0
while k < quarter
  let m = 2*quarter - 1 - k
  let gain_i[m] = -gain_i[k]
  let gain_q[m] = -gain_q[k]
  let noise_i[m] = noise_i[k]
  let noise_q[m] = noise_q[k]
  let k = k + 1
end

* second half, repeated
let k = 0
while k < 2*quarter
  let m = k + 2*quarter
  let gain_i[m] = gain_i[k]
  let gain_q[m] = gain_q[k]
  let noise_i[m] = noise_i[k]
  let noise_q[m] = noise_q[k]
  let k = k + 1
end

* Per-phase table over the whole period, the phase in radians as the scale.
* The names differ from those in the constant plot, which let would
* otherwise find and overwrite.
setplot new
let angle = const.theta
let gi = const.gain_i
let gq = const.gain_q
let ni = const.noise_i
let nq = const.noise_q
setscale angle
wrdata noise.txt gi gq ni nq
.endc

.end
