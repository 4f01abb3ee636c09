* offset.sp   Differential IF offset, LO on, RF off

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* As the mixer bench with the RF source at zero amplitude. The offset is
* averaged over the last 23 LO periods of a 0.8 ns run. On five fixed seeds
* at tt this read within 3.3 % of the average from 2 to 3 ns of a run with
* gear integration at a 0.1 ps cap, and 9.5 % low on the smallest sample
* (4.9 against 5.4 mV).

.param vdd=3.3 vlo=1.3
.param flo=78g fif=0.2g frf={2*flo+fif}
.param lo_loss_db=4.43
.param rf_emf=0
.param lo_emf={0.894*pwr(10, lo_loss_db/20)}

.include rx.inc

.tran 0.2p 0.8n 0.5n 0.2p
* Trapezoidal integration at a 0.2 ps cap, as in the mixer bench.
.options method=trap
.save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)

.control
run
let out_i = v(ifi_p)-v(ifi_n)
let out_q = v(ifq_p)-v(ifq_n)
meas tran vos_i avg out_i from=0.50513n to=0.8n
meas tran vos_q avg out_q from=0.50513n to=0.8n
.endc

.end
