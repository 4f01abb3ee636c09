* mixer.sp   Rusqa receiver with both couplers, conversion gain and stress

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* rf_loss_db and lo_loss_db are the couplers' split and loss at tt, so that the
* available power at each transconductor input is -40 dBm and at each LO
* buffer input 0 dBm, and pin_dbm moves the RF. Data is saved after 1.2 ns
* of settling, and the IF is fitted over the 1.667 ns that follow (130 LO
* periods, a third of the IF period). Against 1.8 ns of settling at tt this
* read the gains 0.02 dB higher and 0.01 dB lower, the upper-quad Vcb 3.1 mV
* lower, the lower-quad Vcb 3.7 mV lower and the load drop 3.5 mV higher,
* and 1.8 ns read the gain 0.01 dB low, the stress figures within 1 mV and
* the upper-quad Vcb 5.7 mV low against the IF period from 3 to 8 ns of an
* 8 ns bench, because vbu is still settling.

.param vdd=3.3 vlo=1.3
.param flo=78g fif=0.2g frf={2*flo+fif}
.param rf_loss_db=4.43 lo_loss_db=4.43 pin_dbm=-40
.param rf_emf={8.94m*pwr(10, (rf_loss_db+pin_dbm+40)/20)}
.param lo_emf={0.894*pwr(10, lo_loss_db/20)}

.csparam lo_hz={flo}
.csparam pin_dbm={pin_dbm}

.include rx.inc

.include probes.inc

.tran 0.2p 2.87n 1.2n 0.2p
* Trapezoidal integration at a 0.2 ps cap. Gear at that step damps the
* 156 GHz RF and read the gain 0.2 dB low, while trap agreed with gear at
* 0.1 ps within 0.02 dB at tt.
.options method=trap

.save v(vdd) v(vlo) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) i(vdd) i(vlo)
.save v(xrx.xmix.lol_p) v(xrx.xmix.lol_n) v(xrx.xmix.lou_p) v(xrx.xmix.lou_n)
.save v(xrx.xmix.ldi_p) v(xrx.xmix.ldi_n) v(xrx.xmix.ldq_p) v(xrx.xmix.ldq_n)

.control
run

* device stress
.include probes_ctl.inc

print lo_hz
print pin_dbm

* IF, LO at the quad bases, supplies and load drops
wrdata mixer.txt v(ifi_p)-v(ifi_n) v(ifq_p)-v(ifq_n)
+ v(xrx.xmix.lol_p)-v(xrx.xmix.lol_n) v(xrx.xmix.lou_p)-v(xrx.xmix.lou_n)
+ i(vdd) i(vlo) v(vdd) v(vlo)
+ v(vdd)-v(xrx.xmix.ldi_p) v(vdd)-v(xrx.xmix.ldi_n) v(vdd)-v(xrx.xmix.ldq_p) v(vdd)-v(xrx.xmix.ldq_n)
.endc

.end
