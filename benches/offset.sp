* offset.sp   Differential IF offset, LO on, RF off

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* As the mixer bench with the RF source at zero amplitude. The offset is
* averaged over the last 23 LO periods of a 0.8 ns run. Against the average
* from 2 to 3 ns it moved by at most 3 % on three fixed seeds.

.param vdd=3.3 vlo=1.3
.param flo=78g fif=0.2g frf={2*flo+fif}
.param lo_loss_db=4.43
.param rf_emf=0
.param lo_emf={0.894*pwr(10, lo_loss_db/20)}

.include rx.inc

.tran 0.1p 0.8n 0.5n 0.1p
.options method=gear
.save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)

.control
run
let out_i = v(ifi_p)-v(ifi_n)
let out_q = v(ifq_p)-v(ifq_n)
meas tran vos_i avg out_i from=0.50513n to=0.8n
meas tran vos_q avg out_q from=0.50513n to=0.8n
.endc

.end
