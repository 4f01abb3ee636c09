* window.sp   Mixer bench run to 8 ns for the IF window check

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* As the mixer bench without its stress probes, run to 8 ns. The post step
* fits the IF in the mixer bench's window (130 LO periods ending at
* 2.87 ns), in the agree bench's (65 ending at 2.034 ns) and over the whole
* IF period from 3 to 8 ns, and prints the gains and I/Q errors of each.

.param vdd=3.3 vlo=1.3
.param flo=78g fif=0.2g frf={2*flo+fif}
.param rf_loss_db=4.43 lo_loss_db=4.43
.param rf_emf={8.94m*pwr(10, rf_loss_db/20)}
.param lo_emf={0.894*pwr(10, lo_loss_db/20)}

.csparam lo_hz={flo}

.include rx.inc

.tran 0.2p 8n 1.2n 0.2p
* Trapezoidal integration at a 0.2 ps cap, as in the mixer bench.
.options method=trap
.save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)

.control
run
print lo_hz
wrdata window.txt v(ifi_p)-v(ifi_n) v(ifq_p)-v(ifq_n)
.endc

.end
