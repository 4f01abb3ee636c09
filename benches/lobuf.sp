* lobuf.sp   LO buffers from 0 dBm into the drawn core's quad bases

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The whole mixer without its LO coupler, so that each LO buffer drives both
* channels' quad bases of its level and the drawn LO wiring, biased by the
* reference. Each LO level gets 0 dBm from 100 ohm differential through 1 pF
* DC blocks, the upper lagging by 90 degrees. The RF coupler is terminated
* in 50 ohm a side and carries no RF. Its DC blocks keep the transconductor
* bias, which a bare 50 ohm at the RF ports pulls to ground. Each figure is the fundamental at the LO,
* peak a side, over 22 LO periods from 1.2 ns, where the mixer bench starts
* its fit. The quad-base swing is also read from 0.51 ns, where the offset
* bench starts to average.

.param vdd=3.3 vlo=1.3
.param flo=78g lo_emf=0.894
.csparam flo={flo}

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------

vdd    vdd   0 {vdd}
vlo    vlo   0 {vlo}

rrfp   rf_p  0 50
rrfn   rf_n  0 50
xcrf   rf_p rf_n rfi_p rfi_n rfq_p rfq_n coupler90 f0=156.2e9

vl0p   l0s_p 0 sin(0 {lo_emf/2} {flo} 0 0 0)
vl0n   l0s_n 0 sin(0 {lo_emf/2} {flo} 0 0 180)
rl0p   l0s_p l0b_p 50
rl0n   l0s_n l0b_n 50
xc0p   l0b_p lo0_p cap_cmim w=26e-6 l=26e-6
xc0n   l0b_n lo0_n cap_cmim w=26e-6 l=26e-6
vl9p   l9s_p 0 sin(0 {lo_emf/2} {flo} 0 0 -90)
vl9n   l9s_n 0 sin(0 {lo_emf/2} {flo} 0 0 90)
rl9p   l9s_p l9b_p 50
rl9n   l9s_n l9b_n 50
xc9p   l9b_p lo90_p cap_cmim w=26e-6 l=26e-6
xc9n   l9b_n lo90_n cap_cmim w=26e-6 l=26e-6

* ------------------------------------------------------------------------------
* Mixer and IF loads
* ------------------------------------------------------------------------------

.include ../top/rusqa.sp
.include ../models/coupler90.sp
xmix   vdd vlo 0 rfi_p rfi_n rfq_p rfq_n lo0_p lo0_n lo90_p lo90_n
+      ifi_p ifi_n ifq_p ifq_n 0 vdd rusqa

rlid   ifi_p ifi_n 2k
clid   ifi_p ifi_n 0.2p
rlqd   ifq_p ifq_n 2k
clqd   ifq_p ifq_n 0.2p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 0.2p 1.5n 0.5n 0.2p
.options method=trap
.save v(xmix.xlol.base_p) v(xmix.xlol.base_n) v(xmix.xlol.coll_p) v(xmix.xlol.coll_n)
.save v(xmix.xlou.base_p) v(xmix.xlou.base_n) v(xmix.xlou.coll_p) v(xmix.xlou.coll_n)
.save v(xmix.xlol.tail) v(xmix.xlou.tail)
.save v(xmix.lol_p) v(xmix.lol_n) v(xmix.lou_p) v(xmix.lou_n)

.control
run

let w = 2*pi*flo
let late = 1.2n
let late_end = late + 22/flo
let early = 0.51n
let early_end = early + 22/flo

* drive, collector and quad-base differentials
let base_lower = v(xmix.xlol.base_p)-v(xmix.xlol.base_n)
let coll_lower = v(xmix.xlol.coll_p)-v(xmix.xlol.coll_n)
let quad_lower = v(xmix.lol_p)-v(xmix.lol_n)
let base_upper = v(xmix.xlou.base_p)-v(xmix.xlou.base_n)
let coll_upper = v(xmix.xlou.coll_p)-v(xmix.xlou.coll_n)
let quad_upper = v(xmix.lou_p)-v(xmix.lou_n)

* fundamental, peak a side
foreach name base_lower coll_lower quad_lower base_upper coll_upper quad_upper
  let c = $name*cos(w*time)
  let s = $name*sin(w*time)
  meas tran ci integ c from=$&late to=$&late_end
  meas tran si integ s from=$&late to=$&late_end
  let side = sqrt(ci^2+si^2)/(late_end-late)
  echo "lobuf_{$name}_v = $&side"
end

foreach name quad_lower quad_upper
  let c = $name*cos(w*time)
  let s = $name*sin(w*time)
  meas tran ci integ c from=$&early to=$&early_end
  meas tran si integ s from=$&early to=$&early_end
  let side = sqrt(ci^2+si^2)/(early_end-early)
  echo "lobuf_{$name}_early_v = $&side"
end

* upper quad bases against the lower, negative for a lag
let c = quad_lower*cos(w*time)
let s = quad_lower*sin(w*time)
meas tran ci integ c from=$&late to=$&late_end
meas tran si integ s from=$&late to=$&late_end
let lower = ci-j(si)
let c = quad_upper*cos(w*time)
let s = quad_upper*sin(w*time)
meas tran ci integ c from=$&late to=$&late_end
meas tran si integ s from=$&late to=$&late_end
let upper = ci-j(si)
let lag = ph(upper/lower)*180/pi
echo "lobuf_upper_phase_deg = $&lag"

* peak to peak at one quad base, which shows an oscillation with the LO off
meas tran pp_l pp v(xmix.lol_p) from=$&late to=$&late_end
meas tran pp_u pp v(xmix.lou_p) from=$&late to=$&late_end
echo "lobuf_quad_lower_pp_v = $&pp_l"
echo "lobuf_quad_upper_pp_v = $&pp_u"

* buffer pairs' own highest Vce and their tails
let vce_lp = v(xmix.xlol.coll_p)-v(xmix.xlol.tail)
let vce_ln = v(xmix.xlol.coll_n)-v(xmix.xlol.tail)
let vce_up = v(xmix.xlou.coll_p)-v(xmix.xlou.tail)
let vce_un = v(xmix.xlou.coll_n)-v(xmix.xlou.tail)
meas tran vce1 max vce_lp from=$&late to=$&late_end
meas tran vce2 max vce_ln from=$&late to=$&late_end
meas tran vce3 max vce_up from=$&late to=$&late_end
meas tran vce4 max vce_un from=$&late to=$&late_end
let pair_vce = vce1
if vce2 gt pair_vce
  let pair_vce = vce2
end
if vce3 gt pair_vce
  let pair_vce = vce3
end
if vce4 gt pair_vce
  let pair_vce = vce4
end
echo "lobuf_pair_vce_max_v = $&pair_vce"

meas tran tail_l avg v(xmix.xlol.tail) from=$&late to=$&late_end
meas tran tail_u avg v(xmix.xlou.tail) from=$&late to=$&late_end
echo "lobuf_tail_lower_v = $&tail_l"
echo "lobuf_tail_upper_v = $&tail_u"
.endc

.end
