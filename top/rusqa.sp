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
* 50 degrees at 78 GHz, so the upper LO is delayed by the same amount.
xalign lo90_p lo90_n loa_p loa_n gnd loalign theta=50

* LO buffers
xlol   vlo gnd lo0_p  lo0_n  lol_p lol_n ilo_l vbl rusqa_lobuf
xlou   vlo gnd loa_p  loa_n  lou_p lou_n ilo_u vbu rusqa_lobuf

* core
xcore  vdd gnd gmi_p gmi_n gmq_p gmq_n lol_p lol_n lou_p lou_n igm_i igm_q
+      ldi_p ldi_n ldq_p ldq_n cei_p cei_n ceq_p ceq_n cgi_p cgi_n cgq_p cgq_n rusqa_core

* cg tuning
* Each pair of inductors resonates its channel's cg pair at the RF. The
* capacitor between them blocks DC and the IF: an inductor alone shorts the
* pair at the IF, where the switches' emitter impedance, modulated at twice
* the LO, turns the RF into an IF current that both quads then pass whatever
* the LO phase.
xlcgia cgi_p cgi_a ind l=19.6p f0=156.2e9
xcgi   cgi_a cgi_b cap_cmim w=13e-6 l=13e-6
xlcgib cgi_b cgi_n ind l=19.6p f0=156.2e9
xlcgqa cgq_p cgq_a ind l=19.6p f0=156.2e9
xcgq   cgq_a cgq_b cap_cmim w=13e-6 l=13e-6
xlcgqb cgq_b cgq_n ind l=19.6p f0=156.2e9

* IF followers
xifi   vdd gnd ldi_p ldi_n ifi_p ifi_n ief_i rusqa_ifbuf
xifq   vdd gnd ldq_p ldq_n ifq_p ifq_n ief_q rusqa_ifbuf

.ends rusqa
