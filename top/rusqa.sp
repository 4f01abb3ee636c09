* ------------------------------------------------------------------------------
* rusqa.sp   Rusqa mixer, blocks wired to the IP ports
* ------------------------------------------------------------------------------

.include ../models/rfmatch.sp
.include ../models/loalign.sp

.subckt rusqa vdd vlo gnd rfi_p rfi_n rfq_p rfq_n lo0_p lo0_n lo90_p lo90_n
+ ifi_p ifi_n ifq_p ifq_n lotrim0 lotrim1

* bias
xref   vdd gnd igm_i igm_q ilo_l ilo_u ief_i ief_q vbl vbu lotrim0 lotrim1
+      rusqa_ref

* RF matches
xmi    rfi_p rfi_n gmi_p gmi_n gnd rfmatch
xmq    rfq_p rfq_n gmq_p gmq_n gnd rfmatch

* LO alignment
* The current that reaches the upper quads lags their own switching by about
* 50 degrees at 78 GHz. The upper LO is delayed by that and by the phase advance of
* its shorter step-up inductor, so that the in-phase null sits at 0 degrees
* at tt with the swing of the in-phase runs.
xalign lo90_p lo90_n loa_p loa_n gnd loalign theta=68.5

* LO buffers
* The upper step-up is 2 pH shorter because the upper quads load their
* network differently. With equal inductors the upper level's phase against
* the lower moved 8.4 degrees from ss_hot to ff_cold, and with these 3.2.
xlol   vlo gnd lo0_p  lo0_n  lol_p lol_n ilo_l vbl rusqa_lobuf
xlou   vlo gnd loa_p  loa_n  lou_p lou_n ilo_u vbu rusqa_lobuf lstep=9p

* core
xcore  vdd gnd gmi_p gmi_n gmq_p gmq_n lol_p lol_n lou_p lou_n igm_i igm_q
+      ldi_p ldi_n ldq_p ldq_n cei_p cei_n ceq_p ceq_n cgi_p cgi_n cgq_p cgq_n rusqa_core

* IF followers
xifi   vdd gnd ldi_p ldi_n ifi_p ifi_n ief_i rusqa_ifbuf
xifq   vdd gnd ldq_p ldq_n ifq_p ifq_n ief_q rusqa_ifbuf

.ends rusqa
