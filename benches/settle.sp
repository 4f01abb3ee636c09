* settle.sp   Conversion gain after the benches' settling and 15 ns later

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* As the mixer bench, run to 19 ns. The post script fits the gain in the
* benches' window (1.2 to 2.87 ns) and in the last 1.67 ns, to show whether
* self-heating (time constant near 5 ns) still moves the gain.

.param vdd=3.3 vlo=1.3
.param flo=78g fif=0.2g frf={2*flo+fif}
.param rf_loss_db=4.43 lo_loss_db=4.43
.param rf_emf={8.94m*pwr(10, rf_loss_db/20)}
.param lo_emf={0.894*pwr(10, lo_loss_db/20)}

.include rx.inc

.tran 0.2p 19n 1.2n 0.2p
* Trapezoidal integration at a 0.2 ps cap. Gear at that step damps the
* 156 GHz RF and read the gain 0.2 dB low, while trap agreed with gear at
* 0.1 ps within 0.02 dB at tt.
.options method=trap
.save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)

.control
run
wrdata settle.txt v(ifi_p)-v(ifi_n) v(ifq_p)-v(ifq_n)
.endc

.end
