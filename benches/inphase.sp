* inphase.sp   Rusqa with the RF coupler and two LO sources

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* Two LO sources drive lo0 and lo90 directly, each 0 dBm from 100 ohm
* differential. The upper LO lags the lower one by lo_phase degrees. The run
* is made at 90 degrees and again at 0 degrees.

.param vdd=3.3 vlo=1.3
.param flo=78g fif=0.2g frf={2*flo+fif}
.param rf_loss_db=4.43
.param rf_emf={8.94m*pwr(10, rf_loss_db/20)}
.param lo_emf=0.894
.param lo_phase=90

.include twolo.inc

* Data is saved after 2.5 ns of settling, longer than the mixer bench,
* because the Q channel's null settles more slowly. On one run at tt the
* rejection read 19.19 dB against 19.13 dB over the IF period from 3 to 8 ns.
.tran 0.2p 4.17n 2.5n 0.2p
* Trapezoidal integration at a 0.2 ps cap. Gear at that step damps the
* 156 GHz RF and read the gain 0.2 dB low, while trap agreed with gear at
* 0.1 ps within 0.02 dB at tt.
.options method=trap
.save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)

.control
run
wrdata quadrature.txt v(ifi_p)-v(ifi_n) v(ifq_p)-v(ifq_n)
alterparam lo_phase=0
reset
run
wrdata inphase.txt v(ifi_p)-v(ifi_n) v(ifq_p)-v(ifq_n)
.endc

.end
