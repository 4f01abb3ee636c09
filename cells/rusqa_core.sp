* ------------------------------------------------------------------------------
* rusqa_core.sp   Transconductors, stacked quads and loads
* ------------------------------------------------------------------------------
* Every HBT is one Nx = 1 instance of npn13G2. A larger device is several
* instances in parallel, so that each instance draws its own mismatch.

* ------------------------------------------------------------------------------
* One channel
* ------------------------------------------------------------------------------

.subckt rusqa_chan vdd gnd rf_p rf_n lol_p lol_n lou_p lou_n ibias if_p if_n
+ ce_p ce_n cg_p cg_n

* mirror input, bias to the transconductor bases
xqm    ibias ibias em     gnd npn13G2 Nx=1                  $ one instance, 1:4 to each side
xrem   em    gnd  gnd     rppd w=5e-6  l=0.5e-6             $ 40 ohm, four times RE
xrbp   ibias rf_p gnd     rppd w=1e-6  l=9.35e-6            $ 2.5 kohm keeps the RF off the mirror
xrbn   ibias rf_n gnd     rppd w=1e-6  l=9.35e-6

* transconductor, 2.5 mA a side
xqgp1  cg_p rf_p eg_p gnd npn13G2 Nx=1                      $ four instances, 7 ohm internal RE
xqgp2  cg_p rf_p eg_p gnd npn13G2 Nx=1
xqgp3  cg_p rf_p eg_p gnd npn13G2 Nx=1
xqgp4  cg_p rf_p eg_p gnd npn13G2 Nx=1
xqgn1  cg_n rf_n eg_n gnd npn13G2 Nx=1
xqgn2  cg_n rf_n eg_n gnd npn13G2 Nx=1
xqgn3  cg_n rf_n eg_n gnd npn13G2 Nx=1
xqgn4  cg_n rf_n eg_n gnd npn13G2 Nx=1
xrep   eg_p gnd  gnd  rppd w=20e-6 l=0.5e-6                 $ 10 ohm degeneration
xren   eg_n gnd  gnd  rppd w=20e-6 l=0.5e-6

* lower quad, 0-degree LO
xql1a1 ce_p lol_p  cg_p gnd npn13G2 Nx=1                     $ four instances a switch
xql1a2 ce_p lol_p  cg_p gnd npn13G2 Nx=1
xql1a3 ce_p lol_p  cg_p gnd npn13G2 Nx=1
xql1a4 ce_p lol_p  cg_p gnd npn13G2 Nx=1
xql1b1 ce_n lol_n  cg_p gnd npn13G2 Nx=1
xql1b2 ce_n lol_n  cg_p gnd npn13G2 Nx=1
xql1b3 ce_n lol_n  cg_p gnd npn13G2 Nx=1
xql1b4 ce_n lol_n  cg_p gnd npn13G2 Nx=1
xql2a1 ce_p lol_n  cg_n gnd npn13G2 Nx=1
xql2a2 ce_p lol_n  cg_n gnd npn13G2 Nx=1
xql2a3 ce_p lol_n  cg_n gnd npn13G2 Nx=1
xql2a4 ce_p lol_n  cg_n gnd npn13G2 Nx=1
xql2b1 ce_n lol_p  cg_n gnd npn13G2 Nx=1
xql2b2 ce_n lol_p  cg_n gnd npn13G2 Nx=1
xql2b3 ce_n lol_p  cg_n gnd npn13G2 Nx=1
xql2b4 ce_n lol_p  cg_n gnd npn13G2 Nx=1

* upper quad, 90-degree LO
xqu1a1 if_p lou_p  ce_p gnd npn13G2 Nx=1
xqu1a2 if_p lou_p  ce_p gnd npn13G2 Nx=1
xqu1a3 if_p lou_p  ce_p gnd npn13G2 Nx=1
xqu1a4 if_p lou_p  ce_p gnd npn13G2 Nx=1
xqu1b1 if_n lou_n  ce_p gnd npn13G2 Nx=1
xqu1b2 if_n lou_n  ce_p gnd npn13G2 Nx=1
xqu1b3 if_n lou_n  ce_p gnd npn13G2 Nx=1
xqu1b4 if_n lou_n  ce_p gnd npn13G2 Nx=1
xqu2a1 if_p lou_n  ce_n gnd npn13G2 Nx=1
xqu2a2 if_p lou_n  ce_n gnd npn13G2 Nx=1
xqu2a3 if_p lou_n  ce_n gnd npn13G2 Nx=1
xqu2a4 if_p lou_n  ce_n gnd npn13G2 Nx=1
xqu2b1 if_n lou_p  ce_n gnd npn13G2 Nx=1
xqu2b2 if_n lou_p  ce_n gnd npn13G2 Nx=1
xqu2b3 if_n lou_p  ce_n gnd npn13G2 Nx=1
xqu2b4 if_n lou_p  ce_n gnd npn13G2 Nx=1

* loads and IF filter
xrlp   vdd if_p gnd rppd w=8e-6 l=6.3e-6                    $ 214 ohm, 50 um^2 for offset
xrln   vdd if_n gnd rppd w=8e-6 l=6.3e-6
xcfp   if_p vdd cap_cmim w=18e-6 l=18e-6                    $ 0.49 pF, pole near 1.6 GHz
xcfn   if_n vdd cap_cmim w=18e-6 l=18e-6
xcm    ibias gnd cap_cmim w=10e-6 l=10e-6                   $ 150 fF, mirror node AC ground

.ends rusqa_chan

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

.subckt rusqa_core vdd gnd rfi_p rfi_n rfq_p rfq_n lol_p lol_n lou_p lou_n
+ igm_i igm_q ifi_p ifi_n ifq_p ifq_n cei_p cei_n ceq_p ceq_n cgi_p cgi_n cgq_p cgq_n

xchi vdd gnd rfi_p rfi_n lol_p lol_n lou_p lou_n igm_i ifi_p ifi_n cei_p cei_n cgi_p cgi_n
+    rusqa_chan
xchq vdd gnd rfq_p rfq_n lol_p lol_n lou_p lou_n igm_q ifq_p ifq_n ceq_p ceq_n cgq_p cgq_n
+    rusqa_chan

.ends rusqa_core
