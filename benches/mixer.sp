* mixer.sp   Rusqa receiver with both couplers, conversion gain and stress

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* rf_loss_db and lo_loss_db are the couplers' split and loss at tt, so that the
* available power at each transconductor input is -40 dBm and at each LO
* buffer input 0 dBm.

.param vdd=3.3 vlo=1.3
.param flo=78g fif=0.2g frf={2*flo+fif}
.param rf_loss_db=4.43 lo_loss_db=4.43
.param rf_emf={8.94m*pwr(10, rf_loss_db/20)}
.param lo_emf={0.894*pwr(10, lo_loss_db/20)}

.include rx.inc

.include probes.inc

.tran 0.1p 8n 0 0.1p
.options method=gear

.save v(vdd) v(vlo) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) i(vdd) i(vlo)
.save v(xrx.xmix.lol_p) v(xrx.xmix.lol_n) v(xrx.xmix.lou_p) v(xrx.xmix.lou_n)
.save v(xrx.xmix.ldi_p) v(xrx.xmix.ldi_n) v(xrx.xmix.ldq_p) v(xrx.xmix.ldq_n)

.control
run

* supplies and load drops
meas tran idd avg i(vdd) from=3n to=8n
meas tran ilo avg i(vlo) from=3n to=8n
meas tran vdd_v avg v(vdd) from=3n to=8n
meas tran vlo_v avg v(vlo) from=3n to=8n
let drop_ip = v(vdd)-v(xrx.xmix.ldi_p)
let drop_in = v(vdd)-v(xrx.xmix.ldi_n)
let drop_qp = v(vdd)-v(xrx.xmix.ldq_p)
let drop_qn = v(vdd)-v(xrx.xmix.ldq_n)
meas tran dropip avg drop_ip from=3n to=8n
meas tran dropin avg drop_in from=3n to=8n
meas tran dropqp avg drop_qp from=3n to=8n
meas tran dropqn avg drop_qn from=3n to=8n

* device stress
.include probes_ctl.inc

wrdata mixer.txt v(ifi_p)-v(ifi_n) v(ifq_p)-v(ifq_n) v(xrx.xmix.lol_p)-v(xrx.xmix.lol_n) v(xrx.xmix.lou_p)-v(xrx.xmix.lou_n)
.endc

.end
