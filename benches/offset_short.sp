* offset_short.sp   Differential IF offset, short run for the breakdown

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* As the offset bench, stopped at 1.2 ns. The offset is averaged over the
* last 31 LO periods (0.8026 to 1.2 ns), so that no LO ripple is left in it.

.param vdd=3.3 vlo=1.3
.param flo=78g fif=0.2g frf={2*flo+fif}
.param lo_loss_db=4.43
.param rf_emf=0
.param lo_emf={0.894*pwr(10, lo_loss_db/20)}

.include rx.inc

.tran 0.1p 1.2n 0 0.1p
.options method=gear
.save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)

.control
run
let out_i = v(ifi_p)-v(ifi_n)
let out_q = v(ifq_p)-v(ifq_n)
meas tran vos_i avg out_i from=0.802564n to=1.2n
meas tran vos_q avg out_q from=0.802564n to=1.2n
.endc

.end
