* phase.sp   Conversion gain against the lower-to-upper LO phase

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* As the in-phase bench, one run at the phase lo_phase, which make phase
* sweeps.

.param vdd=3.3 vlo=1.3
.param flo=78g fif=0.2g frf={2*flo+fif}
.param rf_loss_db=4.43
.param rf_emf={8.94m*pwr(10, rf_loss_db/20)}
.param lo_emf=0.894
.param lo_phase=90

.include twolo.inc

.tran 0.2p 3.47n 1.8n 0.2p
* Trapezoidal integration at a 0.2 ps cap. Gear at that step damps the
* 156 GHz RF and read the gain 0.2 dB low, while trap agreed with gear at
* 0.1 ps within 0.02 dB at tt.
.options method=trap
.save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)

.control
run
wrdata phase.txt v(ifi_p)-v(ifi_n) v(ifq_p)-v(ifq_n)
.endc

.end
