* offset.sp   Differential IF offset, LO on, RF off

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* As the mixer bench with the RF source at zero amplitude. The IF filter and
* followers settle well inside 2 ns, so the offset is averaged from 2 to 3 ns.

.param vdd=3.3 vlo=1.3
.param flo=78g fif=0.2g frf={2*flo+fif}
.param lo_loss_db=4.43
.param rf_emf=0
.param lo_emf={0.894*pwr(10, lo_loss_db/20)}

.include rx.inc

.tran 0.1p 3n 0 0.1p
.options method=gear
.save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)

.control
run
let out_i = v(ifi_p)-v(ifi_n)
let out_q = v(ifq_p)-v(ifq_n)
meas tran vos_i avg out_i from=2n to=3n
meas tran vos_q avg out_q from=2n to=3n
.endc

.end
