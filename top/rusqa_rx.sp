* ------------------------------------------------------------------------------
* rusqa_rx.sp   Rusqa mixer behind its RF and LO couplers
* ------------------------------------------------------------------------------

.include rusqa.sp
.include ../models/coupler90.sp

.subckt rusqa_rx vdd vlo gnd rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n
+ lotrim0 lotrim1

xcrf   rf_p rf_n rfi_p rfi_n rfq_p rfq_n coupler90 f0=156.2e9
xclo   lo_p lo_n lo0_p lo0_n lo90_p lo90_n coupler90 f0=78e9
xmix   vdd vlo gnd rfi_p rfi_n rfq_p rfq_n lo0_p lo0_n lo90_p lo90_n
+      ifi_p ifi_n ifq_p ifq_n lotrim0 lotrim1 rusqa

.ends rusqa_rx
