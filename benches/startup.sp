* startup.sp   Bias settling after a rail ramp, LO off

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The whole receiver, RF and LO sources at zero amplitude. The on state is
* the operating point with both rails at their final value. The rails then
* ramp from zero over 1 us and the bias is read 2 us after the ramp.

.param vdd=3.3 vlo=1.3
.param ramp=0

vdd    vdd  0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vlo    vlo  0 pwl(0 {vlo*(1-ramp)} 1u {vlo})

rrfp   rf_p 0 50
rrfn   rf_n 0 50
rlop   lo_p 0 50
rlon   lo_n 0 50

.include ../top/rusqa_rx.sp
xrx    vdd vlo 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n 0 vdd rusqa_rx

rlid   ifi_p ifi_n 2k
clid   ifi_p ifi_n 0.2p
rlqd   ifq_p ifq_n 2k
clqd   ifq_p ifq_n 0.2p

.options method=gear

* ------------------------------------------------------------------------------
* Block currents
* ------------------------------------------------------------------------------
* Each block's current is read as the drop across a kit resistor that
* carries it: the transconductors' through both loads, the LO buffers'
* through their tail resistors, the followers' through their collector
* resistors.

.control
op
let on_gm_i = 2*v(vdd)-v(xrx.xmix.ldi_p)-v(xrx.xmix.ldi_n)
let on_gm_q = 2*v(vdd)-v(xrx.xmix.ldq_p)-v(xrx.xmix.ldq_n)
let on_lo_l = v(xrx.xmix.xlol.tail)
let on_lo_u = v(xrx.xmix.xlou.tail)
let on_ef_i = 2*v(vdd)-v(xrx.xmix.xifi.colp)-v(xrx.xmix.xifi.coln)
let on_ef_q = 2*v(vdd)-v(xrx.xmix.xifq.colp)-v(xrx.xmix.xifq.coln)
print on_gm_i on_gm_q on_lo_l on_lo_u on_ef_i on_ef_q

alterparam ramp=1
reset
tran 1n 3u 0 2n
let gm_i = 2*v(vdd)-v(xrx.xmix.ldi_p)-v(xrx.xmix.ldi_n)
let gm_q = 2*v(vdd)-v(xrx.xmix.ldq_p)-v(xrx.xmix.ldq_n)
let lo_l = v(xrx.xmix.xlol.tail)
let lo_u = v(xrx.xmix.xlou.tail)
let ef_i = 2*v(vdd)-v(xrx.xmix.xifi.colp)-v(xrx.xmix.xifi.coln)
let ef_q = 2*v(vdd)-v(xrx.xmix.xifq.colp)-v(xrx.xmix.xifq.coln)
meas tran late_gm_i find gm_i at=3u
meas tran late_gm_q find gm_q at=3u
meas tran late_lo_l find lo_l at=3u
meas tran late_lo_u find lo_u at=3u
meas tran late_ef_i find ef_i at=3u
meas tran late_ef_q find ef_q at=3u
meas tran rail_vdd find v(vdd) at=3u
.endc

.end
