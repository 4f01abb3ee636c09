* corealone_wiring.inc   Extracted core wiring capacitance by net group
* Made by python3 -m rusqa.wiring from rusqa_core.spice; do not edit.

* ce nets, 84.4 fF
cw_ce_0 cei_n cei_p {wire_ce*0.81906f}
cw_ce_1 cei_n cgi_n {wire_ce*3.08194f}
cw_ce_2 cei_n cgi_p {wire_ce*2.40811f}
cw_ce_3 cei_n 0 {wire_ce*7.12848f}
cw_ce_4 cei_n ldi_n {wire_ce*1.33904f}
cw_ce_5 cei_n ldi_p {wire_ce*1.96471f}
cw_ce_6 cei_n lol_n {wire_ce*0.25379f}
cw_ce_7 cei_n lol_p {wire_ce*0.2445f}
cw_ce_8 cei_n lou_n {wire_ce*1.46485f}
cw_ce_9 cei_n lou_p {wire_ce*1.46497f}
cw_ce_10 cei_n 0 {wire_ce*0.00405f}
cw_ce_11 cei_n 0 {wire_ce*0.00405f}
cw_ce_12 cei_n vdd {wire_ce*0.01659f}
cw_ce_13 cei_p cgi_n {wire_ce*2.28928f}
cw_ce_14 cei_p cgi_p {wire_ce*3.07826f}
cw_ce_15 cei_p 0 {wire_ce*7.65621f}
cw_ce_16 cei_p ldi_n {wire_ce*1.3103f}
cw_ce_17 cei_p ldi_p {wire_ce*4.31018f}
cw_ce_18 cei_p lol_n {wire_ce*0.2324f}
cw_ce_19 cei_p lol_p {wire_ce*0.22354f}
cw_ce_20 cei_p lou_n {wire_ce*1.43817f}
cw_ce_21 cei_p lou_p {wire_ce*1.43794f}
cw_ce_22 cei_p 0 {wire_ce*0.00423f}
cw_ce_23 cei_p 0 {wire_ce*0.00423f}
cw_ce_24 cei_p vdd {wire_ce*0.024f}
cw_ce_25 ceq_n ceq_p {wire_ce*0.81906f}
cw_ce_26 ceq_n cgq_n {wire_ce*3.08194f}
cw_ce_27 ceq_n cgq_p {wire_ce*2.40811f}
cw_ce_28 ceq_n 0 {wire_ce*7.12848f}
cw_ce_29 ceq_n ldq_n {wire_ce*1.33904f}
cw_ce_30 ceq_n ldq_p {wire_ce*1.96471f}
cw_ce_31 ceq_n lol_n {wire_ce*0.25379f}
cw_ce_32 ceq_n lol_p {wire_ce*0.2445f}
cw_ce_33 ceq_n lou_n {wire_ce*1.46485f}
cw_ce_34 ceq_n lou_p {wire_ce*1.46497f}
cw_ce_35 ceq_n 0 {wire_ce*0.00405f}
cw_ce_36 ceq_n 0 {wire_ce*0.00405f}
cw_ce_37 ceq_n vdd {wire_ce*0.01659f}
cw_ce_38 ceq_p cgq_n {wire_ce*2.28928f}
cw_ce_39 ceq_p cgq_p {wire_ce*3.07826f}
cw_ce_40 ceq_p 0 {wire_ce*7.65621f}
cw_ce_41 ceq_p ldq_n {wire_ce*1.3103f}
cw_ce_42 ceq_p ldq_p {wire_ce*4.31018f}
cw_ce_43 ceq_p lol_n {wire_ce*0.23431f}
cw_ce_44 ceq_p lol_p {wire_ce*0.22163f}
cw_ce_45 ceq_p lou_n {wire_ce*1.43769f}
cw_ce_46 ceq_p lou_p {wire_ce*1.43842f}
cw_ce_47 ceq_p 0 {wire_ce*0.00423f}
cw_ce_48 ceq_p 0 {wire_ce*0.00423f}
cw_ce_49 ceq_p vdd {wire_ce*0.024f}

* cg nets, 100.8 fF
cw_cg_0 cei_n cgi_n {wire_cg*3.08194f}
cw_cg_1 cei_n cgi_p {wire_cg*2.40811f}
cw_cg_2 cei_p cgi_n {wire_cg*2.28928f}
cw_cg_3 cei_p cgi_p {wire_cg*3.07826f}
cw_cg_4 ceq_n cgq_n {wire_cg*3.08194f}
cw_cg_5 ceq_n cgq_p {wire_cg*2.40811f}
cw_cg_6 ceq_p cgq_n {wire_cg*2.28928f}
cw_cg_7 ceq_p cgq_p {wire_cg*3.07826f}
cw_cg_8 cgi_n cgi_p {wire_cg*8.71475f}
cw_cg_9 cgi_n 0 {wire_cg*8.69488f}
cw_cg_10 cgi_n ldi_n {wire_cg*0.11882f}
cw_cg_11 cgi_n ldi_p {wire_cg*0.10981f}
cw_cg_12 cgi_n lol_n {wire_cg*2.16692f}
cw_cg_13 cgi_n lol_p {wire_cg*2.19742f}
cw_cg_14 cgi_n lou_n {wire_cg*0.12015f}
cw_cg_15 cgi_n lou_p {wire_cg*0.1189f}
cw_cg_16 cgi_n rfi_n {wire_cg*0.52646f}
cw_cg_17 cgi_n rfi_p {wire_cg*0.16844f}
cw_cg_18 cgi_n xcore.xchi.eg_n {wire_cg*1.14945f}
cw_cg_19 cgi_n xcore.xchi.eg_p {wire_cg*0.08514f}
cw_cg_20 cgi_p 0 {wire_cg*8.47488f}
cw_cg_21 cgi_p ldi_n {wire_cg*0.1207f}
cw_cg_22 cgi_p ldi_p {wire_cg*0.11631f}
cw_cg_23 cgi_p lol_n {wire_cg*2.17046f}
cw_cg_24 cgi_p lol_p {wire_cg*2.1924f}
cw_cg_25 cgi_p lou_n {wire_cg*0.1197f}
cw_cg_26 cgi_p lou_p {wire_cg*0.11863f}
cw_cg_27 cgi_p rfi_n {wire_cg*0.10089f}
cw_cg_28 cgi_p rfi_p {wire_cg*0.28032f}
cw_cg_29 cgi_p xcore.xchi.eg_n {wire_cg*0.6511f}
cw_cg_30 cgi_p xcore.xchi.eg_p {wire_cg*1.03117f}
cw_cg_31 cgq_n cgq_p {wire_cg*8.71475f}
cw_cg_32 cgq_n 0 {wire_cg*8.69488f}
cw_cg_33 cgq_n ldq_n {wire_cg*0.11882f}
cw_cg_34 cgq_n ldq_p {wire_cg*0.10981f}
cw_cg_35 cgq_n lol_n {wire_cg*2.168f}
cw_cg_36 cgq_n lol_p {wire_cg*2.19634f}
cw_cg_37 cgq_n lou_n {wire_cg*0.11987f}
cw_cg_38 cgq_n lou_p {wire_cg*0.11918f}
cw_cg_39 cgq_n rfq_n {wire_cg*0.52646f}
cw_cg_40 cgq_n rfq_p {wire_cg*0.16844f}
cw_cg_41 cgq_n xcore.xchq.eg_n {wire_cg*1.14945f}
cw_cg_42 cgq_n xcore.xchq.eg_p {wire_cg*0.08514f}
cw_cg_43 cgq_p 0 {wire_cg*8.47488f}
cw_cg_44 cgq_p ldq_n {wire_cg*0.1207f}
cw_cg_45 cgq_p ldq_p {wire_cg*0.11631f}
cw_cg_46 cgq_p lol_n {wire_cg*2.17109f}
cw_cg_47 cgq_p lol_p {wire_cg*2.19177f}
cw_cg_48 cgq_p lou_n {wire_cg*0.11955f}
cw_cg_49 cgq_p lou_p {wire_cg*0.11878f}
cw_cg_50 cgq_p rfq_n {wire_cg*0.10089f}
cw_cg_51 cgq_p rfq_p {wire_cg*0.28032f}
cw_cg_52 cgq_p xcore.xchq.eg_n {wire_cg*0.6511f}
cw_cg_53 cgq_p xcore.xchq.eg_p {wire_cg*1.03117f}

* lo nets, 74.9 fF
cw_lo_0 cei_n lol_n {wire_lo*0.25379f}
cw_lo_1 cei_n lol_p {wire_lo*0.2445f}
cw_lo_2 cei_n lou_n {wire_lo*1.46485f}
cw_lo_3 cei_n lou_p {wire_lo*1.46497f}
cw_lo_4 cei_p lol_n {wire_lo*0.2324f}
cw_lo_5 cei_p lol_p {wire_lo*0.22354f}
cw_lo_6 cei_p lou_n {wire_lo*1.43817f}
cw_lo_7 cei_p lou_p {wire_lo*1.43794f}
cw_lo_8 ceq_n lol_n {wire_lo*0.25379f}
cw_lo_9 ceq_n lol_p {wire_lo*0.2445f}
cw_lo_10 ceq_n lou_n {wire_lo*1.46485f}
cw_lo_11 ceq_n lou_p {wire_lo*1.46497f}
cw_lo_12 ceq_p lol_n {wire_lo*0.23431f}
cw_lo_13 ceq_p lol_p {wire_lo*0.22163f}
cw_lo_14 ceq_p lou_n {wire_lo*1.43769f}
cw_lo_15 ceq_p lou_p {wire_lo*1.43842f}
cw_lo_16 cgi_n lol_n {wire_lo*2.16692f}
cw_lo_17 cgi_n lol_p {wire_lo*2.19742f}
cw_lo_18 cgi_n lou_n {wire_lo*0.12015f}
cw_lo_19 cgi_n lou_p {wire_lo*0.1189f}
cw_lo_20 cgi_p lol_n {wire_lo*2.17046f}
cw_lo_21 cgi_p lol_p {wire_lo*2.1924f}
cw_lo_22 cgi_p lou_n {wire_lo*0.1197f}
cw_lo_23 cgi_p lou_p {wire_lo*0.11863f}
cw_lo_24 cgq_n lol_n {wire_lo*2.168f}
cw_lo_25 cgq_n lol_p {wire_lo*2.19634f}
cw_lo_26 cgq_n lou_n {wire_lo*0.11987f}
cw_lo_27 cgq_n lou_p {wire_lo*0.11918f}
cw_lo_28 cgq_p lol_n {wire_lo*2.17109f}
cw_lo_29 cgq_p lol_p {wire_lo*2.19177f}
cw_lo_30 cgq_p lou_n {wire_lo*0.11955f}
cw_lo_31 cgq_p lou_p {wire_lo*0.11878f}
cw_lo_32 0 lol_n {wire_lo*8.16788f}
cw_lo_33 0 lol_p {wire_lo*8.18724f}
cw_lo_34 0 lou_n {wire_lo*5.99729f}
cw_lo_35 0 lou_p {wire_lo*6.05936f}
cw_lo_36 ldi_n lol_n {wire_lo*0.05286f}
cw_lo_37 ldi_n lol_p {wire_lo*0.02776f}
cw_lo_38 ldi_n lou_n {wire_lo*0.81151f}
cw_lo_39 ldi_n lou_p {wire_lo*0.81139f}
cw_lo_40 ldi_p lol_n {wire_lo*0.05437f}
cw_lo_41 ldi_p lol_p {wire_lo*0.0266f}
cw_lo_42 ldi_p lou_n {wire_lo*0.81085f}
cw_lo_43 ldi_p lou_p {wire_lo*0.84333f}
cw_lo_44 ldq_n lol_n {wire_lo*0.05329f}
cw_lo_45 ldq_n lol_p {wire_lo*0.02733f}
cw_lo_46 ldq_n lou_n {wire_lo*0.81142f}
cw_lo_47 ldq_n lou_p {wire_lo*0.81148f}
cw_lo_48 ldq_p lol_n {wire_lo*0.05465f}
cw_lo_49 ldq_p lol_p {wire_lo*0.02631f}
cw_lo_50 ldq_p lou_n {wire_lo*0.81079f}
cw_lo_51 ldq_p lou_p {wire_lo*0.84339f}
cw_lo_52 lol_n lol_p {wire_lo*0.20515f}
cw_lo_53 lol_n lou_n {wire_lo*1.06381f}
cw_lo_54 lol_n lou_p {wire_lo*1.71895f}
cw_lo_55 lol_p lou_n {wire_lo*1.71859f}
cw_lo_56 lol_p lou_p {wire_lo*0.9375f}
cw_lo_57 lol_p rfi_n {wire_lo*0.00428f}
cw_lo_58 lol_p rfi_p {wire_lo*0.02294f}
cw_lo_59 lol_p rfq_n {wire_lo*0.00428f}
cw_lo_60 lol_p rfq_p {wire_lo*0.02292f}
cw_lo_61 lol_p xcore.xchi.eg_n {wire_lo*0.00639f}
cw_lo_62 lol_p xcore.xchi.eg_p {wire_lo*0.00639f}
cw_lo_63 lol_p xcore.xchq.eg_n {wire_lo*0.00639f}
cw_lo_64 lol_p xcore.xchq.eg_p {wire_lo*0.00639f}
cw_lo_65 lou_n lou_p {wire_lo*1.98278f}
cw_lo_66 lou_p vdd {wire_lo*0.00962f}

* ld nets, 107.0 fF
cw_ld_0 cei_n ldi_n {wire_ld*1.33904f}
cw_ld_1 cei_n ldi_p {wire_ld*1.96471f}
cw_ld_2 cei_p ldi_n {wire_ld*1.3103f}
cw_ld_3 cei_p ldi_p {wire_ld*4.31018f}
cw_ld_4 ceq_n ldq_n {wire_ld*1.33904f}
cw_ld_5 ceq_n ldq_p {wire_ld*1.96471f}
cw_ld_6 ceq_p ldq_n {wire_ld*1.3103f}
cw_ld_7 ceq_p ldq_p {wire_ld*4.31018f}
cw_ld_8 cgi_n ldi_n {wire_ld*0.11882f}
cw_ld_9 cgi_n ldi_p {wire_ld*0.10981f}
cw_ld_10 cgi_p ldi_n {wire_ld*0.1207f}
cw_ld_11 cgi_p ldi_p {wire_ld*0.11631f}
cw_ld_12 cgq_n ldq_n {wire_ld*0.11882f}
cw_ld_13 cgq_n ldq_p {wire_ld*0.10981f}
cw_ld_14 cgq_p ldq_n {wire_ld*0.1207f}
cw_ld_15 cgq_p ldq_p {wire_ld*0.11631f}
cw_ld_16 0 ldi_n {wire_ld*11.1768f}
cw_ld_17 0 ldi_p {wire_ld*8.4882f}
cw_ld_18 0 ldq_n {wire_ld*11.1768f}
cw_ld_19 0 ldq_p {wire_ld*8.4882f}
cw_ld_20 ldi_n ldi_p {wire_ld*15.9794f}
cw_ld_21 ldi_n ldq_n {wire_ld*0.00134f}
cw_ld_22 ldi_n lol_n {wire_ld*0.05286f}
cw_ld_23 ldi_n lol_p {wire_ld*0.02776f}
cw_ld_24 ldi_n lou_n {wire_ld*0.81151f}
cw_ld_25 ldi_n lou_p {wire_ld*0.81139f}
cw_ld_26 ldi_n 0 {wire_ld*0.24368f}
cw_ld_27 ldi_n 0 {wire_ld*0.24368f}
cw_ld_28 ldi_n 0 {wire_ld*0.05149f}
cw_ld_29 ldi_n 0 {wire_ld*0.05149f}
cw_ld_30 ldi_n vdd {wire_ld*2.18094f}
cw_ld_31 ldi_p ldq_p {wire_ld*0.00134f}
cw_ld_32 ldi_p lol_n {wire_ld*0.05437f}
cw_ld_33 ldi_p lol_p {wire_ld*0.0266f}
cw_ld_34 ldi_p lou_n {wire_ld*0.81085f}
cw_ld_35 ldi_p lou_p {wire_ld*0.84333f}
cw_ld_36 ldi_p 0 {wire_ld*0.19242f}
cw_ld_37 ldi_p 0 {wire_ld*0.19242f}
cw_ld_38 ldi_p vdd {wire_ld*1.86931f}
cw_ld_39 ldq_n ldq_p {wire_ld*15.9794f}
cw_ld_40 ldq_n lol_n {wire_ld*0.05329f}
cw_ld_41 ldq_n lol_p {wire_ld*0.02733f}
cw_ld_42 ldq_n lou_n {wire_ld*0.81142f}
cw_ld_43 ldq_n lou_p {wire_ld*0.81148f}
cw_ld_44 ldq_n 0 {wire_ld*0.24368f}
cw_ld_45 ldq_n 0 {wire_ld*0.24368f}
cw_ld_46 ldq_n 0 {wire_ld*0.05149f}
cw_ld_47 ldq_n 0 {wire_ld*0.05149f}
cw_ld_48 ldq_n vdd {wire_ld*2.18094f}
cw_ld_49 ldq_p lol_n {wire_ld*0.05465f}
cw_ld_50 ldq_p lol_p {wire_ld*0.02631f}
cw_ld_51 ldq_p lou_n {wire_ld*0.81079f}
cw_ld_52 ldq_p lou_p {wire_ld*0.84339f}
cw_ld_53 ldq_p 0 {wire_ld*0.19242f}
cw_ld_54 ldq_p 0 {wire_ld*0.19242f}
cw_ld_55 ldq_p vdd {wire_ld*1.86931f}

* rf nets, 38.8 fF
cw_rf_0 cgi_n rfi_n {wire_rf*0.52646f}
cw_rf_1 cgi_n rfi_p {wire_rf*0.16844f}
cw_rf_2 cgi_p rfi_n {wire_rf*0.10089f}
cw_rf_3 cgi_p rfi_p {wire_rf*0.28032f}
cw_rf_4 cgq_n rfq_n {wire_rf*0.52646f}
cw_rf_5 cgq_n rfq_p {wire_rf*0.16844f}
cw_rf_6 cgq_p rfq_n {wire_rf*0.10089f}
cw_rf_7 cgq_p rfq_p {wire_rf*0.28032f}
cw_rf_8 0 rfi_n {wire_rf*1.6507f}
cw_rf_9 0 rfi_p {wire_rf*1.85794f}
cw_rf_10 0 rfq_n {wire_rf*1.6507f}
cw_rf_11 0 rfq_p {wire_rf*1.85794f}
cw_rf_12 igm_i rfi_n {wire_rf*0.74365f}
cw_rf_13 igm_i rfi_p {wire_rf*0.38016f}
cw_rf_14 igm_q rfq_n {wire_rf*0.74365f}
cw_rf_15 igm_q rfq_p {wire_rf*0.38016f}
cw_rf_16 lol_p rfi_n {wire_rf*0.00428f}
cw_rf_17 lol_p rfi_p {wire_rf*0.02294f}
cw_rf_18 lol_p rfq_n {wire_rf*0.00428f}
cw_rf_19 lol_p rfq_p {wire_rf*0.02292f}
cw_rf_20 0 rfq_p {wire_rf*0.05601f}
cw_rf_21 0 rfq_n {wire_rf*0.05601f}
cw_rf_22 0 rfi_p {wire_rf*0.05601f}
cw_rf_23 0 rfi_n {wire_rf*0.05601f}
cw_rf_24 rfi_n rfi_p {wire_rf*5.47296f}
cw_rf_25 rfi_n rfq_n {wire_rf*0.02623f}
cw_rf_26 rfi_n xcore.xchi.eg_n {wire_rf*1.33889f}
cw_rf_27 rfi_n xcore.xchi.eg_p {wire_rf*2.82821f}
cw_rf_28 rfi_n xcore.xchi.em {wire_rf*0.02536f}
cw_rf_29 rfi_p rfq_p {wire_rf*0.64604f}
cw_rf_30 rfi_p xcore.xchi.eg_n {wire_rf*2.29017f}
cw_rf_31 rfi_p xcore.xchi.eg_p {wire_rf*1.2535f}
cw_rf_32 rfi_p xcore.xchi.em {wire_rf*0.02522f}
cw_rf_33 rfq_n rfq_p {wire_rf*5.47296f}
cw_rf_34 rfq_n xcore.xchq.eg_n {wire_rf*1.33889f}
cw_rf_35 rfq_n xcore.xchq.eg_p {wire_rf*2.82821f}
cw_rf_36 rfq_n xcore.xchq.em {wire_rf*0.02536f}
cw_rf_37 rfq_p xcore.xchq.eg_n {wire_rf*2.29017f}
cw_rf_38 rfq_p xcore.xchq.eg_p {wire_rf*1.2535f}
cw_rf_39 rfq_p xcore.xchq.em {wire_rf*0.02522f}

* eg nets, 86.7 fF
cw_eg_0 cgi_n xcore.xchi.eg_n {wire_eg*1.14945f}
cw_eg_1 cgi_n xcore.xchi.eg_p {wire_eg*0.08514f}
cw_eg_2 cgi_p xcore.xchi.eg_n {wire_eg*0.6511f}
cw_eg_3 cgi_p xcore.xchi.eg_p {wire_eg*1.03117f}
cw_eg_4 cgq_n xcore.xchq.eg_n {wire_eg*1.14945f}
cw_eg_5 cgq_n xcore.xchq.eg_p {wire_eg*0.08514f}
cw_eg_6 cgq_p xcore.xchq.eg_n {wire_eg*0.6511f}
cw_eg_7 cgq_p xcore.xchq.eg_p {wire_eg*1.03117f}
cw_eg_8 0 xcore.xchi.eg_n {wire_eg*10.7392f}
cw_eg_9 0 xcore.xchi.eg_p {wire_eg*10.1261f}
cw_eg_10 0 xcore.xchq.eg_n {wire_eg*10.7392f}
cw_eg_11 0 xcore.xchq.eg_p {wire_eg*10.1261f}
cw_eg_12 igm_i xcore.xchi.eg_n {wire_eg*1.00902f}
cw_eg_13 igm_i xcore.xchi.eg_p {wire_eg*0.55145f}
cw_eg_14 igm_q xcore.xchq.eg_n {wire_eg*1.00902f}
cw_eg_15 igm_q xcore.xchq.eg_p {wire_eg*0.55145f}
cw_eg_16 lol_p xcore.xchi.eg_n {wire_eg*0.00639f}
cw_eg_17 lol_p xcore.xchi.eg_p {wire_eg*0.00639f}
cw_eg_18 lol_p xcore.xchq.eg_n {wire_eg*0.00639f}
cw_eg_19 lol_p xcore.xchq.eg_p {wire_eg*0.00639f}
cw_eg_20 0 xcore.xchq.eg_n {wire_eg*0.19324f}
cw_eg_21 0 xcore.xchq.eg_n {wire_eg*0.19324f}
cw_eg_22 0 xcore.xchq.eg_p {wire_eg*0.19324f}
cw_eg_23 0 xcore.xchq.eg_p {wire_eg*0.03491f}
cw_eg_24 0 xcore.xchq.eg_p {wire_eg*0.19324f}
cw_eg_25 0 xcore.xchi.eg_p {wire_eg*0.19324f}
cw_eg_26 0 xcore.xchi.eg_n {wire_eg*0.19324f}
cw_eg_27 0 xcore.xchi.eg_n {wire_eg*0.19324f}
cw_eg_28 0 xcore.xchi.eg_p {wire_eg*0.19324f}
cw_eg_29 0 xcore.xchi.eg_p {wire_eg*0.03491f}
cw_eg_30 rfi_n xcore.xchi.eg_n {wire_eg*1.33889f}
cw_eg_31 rfi_n xcore.xchi.eg_p {wire_eg*2.82821f}
cw_eg_32 rfi_p xcore.xchi.eg_n {wire_eg*2.29017f}
cw_eg_33 rfi_p xcore.xchi.eg_p {wire_eg*1.2535f}
cw_eg_34 rfq_n xcore.xchq.eg_n {wire_eg*1.33889f}
cw_eg_35 rfq_n xcore.xchq.eg_p {wire_eg*2.82821f}
cw_eg_36 rfq_p xcore.xchq.eg_n {wire_eg*2.29017f}
cw_eg_37 rfq_p xcore.xchq.eg_p {wire_eg*1.2535f}
cw_eg_38 xcore.xchi.eg_n xcore.xchi.eg_p {wire_eg*8.81472f}
cw_eg_39 xcore.xchi.eg_n xcore.xchi.em {wire_eg*0.23667f}
cw_eg_40 xcore.xchi.eg_n xcore.xchq.eg_n {wire_eg*0.0054f}
cw_eg_41 xcore.xchi.eg_p xcore.xchi.em {wire_eg*0.44079f}
cw_eg_42 xcore.xchi.eg_p xcore.xchq.eg_p {wire_eg*0.00762f}
cw_eg_43 xcore.xchq.eg_n xcore.xchq.eg_p {wire_eg*8.81472f}
cw_eg_44 xcore.xchq.eg_n xcore.xchq.em {wire_eg*0.23667f}
cw_eg_45 xcore.xchq.eg_p xcore.xchq.em {wire_eg*0.44079f}

* rest nets, 71.7 fF
cw_rest_0 0 igm_i {wire_rest*7.04151f}
cw_rest_1 0 igm_q {wire_rest*7.04151f}
cw_rest_2 0 vdd {wire_rest*30.796f}
cw_rest_3 0 xcore.xchi.em {wire_rest*4.36308f}
cw_rest_4 0 xcore.xchq.em {wire_rest*4.36308f}
cw_rest_5 igm_i igm_q {wire_rest*0.00561f}
cw_rest_6 igm_i 0 {wire_rest*0.00599f}
cw_rest_7 igm_i 0 {wire_rest*0.15422f}
cw_rest_8 igm_i 0 {wire_rest*0.12854f}
cw_rest_9 igm_i xcore.xchi.em {wire_rest*6.75185f}
cw_rest_10 igm_q 0 {wire_rest*0.15422f}
cw_rest_11 igm_q 0 {wire_rest*0.12854f}
cw_rest_12 igm_q 0 {wire_rest*0.00599f}
cw_rest_13 igm_q xcore.xchq.em {wire_rest*6.75185f}
cw_rest_14 0 vdd {wire_rest*0.47446f}
cw_rest_15 0 vdd {wire_rest*0.47071f}
cw_rest_16 0 vdd {wire_rest*0.47892f}
cw_rest_17 0 xcore.xchq.em {wire_rest*0.01024f}
cw_rest_18 0 vdd {wire_rest*0.47003f}
cw_rest_19 0 xcore.xchq.em {wire_rest*0.09625f}
cw_rest_20 0 xcore.xchq.em {wire_rest*0.01024f}
cw_rest_21 0 vdd {wire_rest*0.47446f}
cw_rest_22 0 vdd {wire_rest*0.47071f}
cw_rest_23 0 vdd {wire_rest*0.47892f}
cw_rest_24 0 xcore.xchi.em {wire_rest*0.01024f}
cw_rest_25 0 xcore.xchi.em {wire_rest*0.09625f}
cw_rest_26 0 xcore.xchi.em {wire_rest*0.01024f}
cw_rest_27 0 vdd {wire_rest*0.47003f}
cw_rest_28 xcore.xchi.em xcore.xchq.em {wire_rest*0.00174f}

* all nets, 461.7 fF
cw_all_0 cei_n cei_p {wire_all*0.81906f}
cw_all_1 cei_n cgi_n {wire_all*3.08194f}
cw_all_2 cei_n cgi_p {wire_all*2.40811f}
cw_all_3 cei_n 0 {wire_all*7.12848f}
cw_all_4 cei_n ldi_n {wire_all*1.33904f}
cw_all_5 cei_n ldi_p {wire_all*1.96471f}
cw_all_6 cei_n lol_n {wire_all*0.25379f}
cw_all_7 cei_n lol_p {wire_all*0.2445f}
cw_all_8 cei_n lou_n {wire_all*1.46485f}
cw_all_9 cei_n lou_p {wire_all*1.46497f}
cw_all_10 cei_n 0 {wire_all*0.00405f}
cw_all_11 cei_n 0 {wire_all*0.00405f}
cw_all_12 cei_n vdd {wire_all*0.01659f}
cw_all_13 cei_p cgi_n {wire_all*2.28928f}
cw_all_14 cei_p cgi_p {wire_all*3.07826f}
cw_all_15 cei_p 0 {wire_all*7.65621f}
cw_all_16 cei_p ldi_n {wire_all*1.3103f}
cw_all_17 cei_p ldi_p {wire_all*4.31018f}
cw_all_18 cei_p lol_n {wire_all*0.2324f}
cw_all_19 cei_p lol_p {wire_all*0.22354f}
cw_all_20 cei_p lou_n {wire_all*1.43817f}
cw_all_21 cei_p lou_p {wire_all*1.43794f}
cw_all_22 cei_p 0 {wire_all*0.00423f}
cw_all_23 cei_p 0 {wire_all*0.00423f}
cw_all_24 cei_p vdd {wire_all*0.024f}
cw_all_25 ceq_n ceq_p {wire_all*0.81906f}
cw_all_26 ceq_n cgq_n {wire_all*3.08194f}
cw_all_27 ceq_n cgq_p {wire_all*2.40811f}
cw_all_28 ceq_n 0 {wire_all*7.12848f}
cw_all_29 ceq_n ldq_n {wire_all*1.33904f}
cw_all_30 ceq_n ldq_p {wire_all*1.96471f}
cw_all_31 ceq_n lol_n {wire_all*0.25379f}
cw_all_32 ceq_n lol_p {wire_all*0.2445f}
cw_all_33 ceq_n lou_n {wire_all*1.46485f}
cw_all_34 ceq_n lou_p {wire_all*1.46497f}
cw_all_35 ceq_n 0 {wire_all*0.00405f}
cw_all_36 ceq_n 0 {wire_all*0.00405f}
cw_all_37 ceq_n vdd {wire_all*0.01659f}
cw_all_38 ceq_p cgq_n {wire_all*2.28928f}
cw_all_39 ceq_p cgq_p {wire_all*3.07826f}
cw_all_40 ceq_p 0 {wire_all*7.65621f}
cw_all_41 ceq_p ldq_n {wire_all*1.3103f}
cw_all_42 ceq_p ldq_p {wire_all*4.31018f}
cw_all_43 ceq_p lol_n {wire_all*0.23431f}
cw_all_44 ceq_p lol_p {wire_all*0.22163f}
cw_all_45 ceq_p lou_n {wire_all*1.43769f}
cw_all_46 ceq_p lou_p {wire_all*1.43842f}
cw_all_47 ceq_p 0 {wire_all*0.00423f}
cw_all_48 ceq_p 0 {wire_all*0.00423f}
cw_all_49 ceq_p vdd {wire_all*0.024f}
cw_all_50 cgi_n cgi_p {wire_all*8.71475f}
cw_all_51 cgi_n 0 {wire_all*8.69488f}
cw_all_52 cgi_n ldi_n {wire_all*0.11882f}
cw_all_53 cgi_n ldi_p {wire_all*0.10981f}
cw_all_54 cgi_n lol_n {wire_all*2.16692f}
cw_all_55 cgi_n lol_p {wire_all*2.19742f}
cw_all_56 cgi_n lou_n {wire_all*0.12015f}
cw_all_57 cgi_n lou_p {wire_all*0.1189f}
cw_all_58 cgi_n rfi_n {wire_all*0.52646f}
cw_all_59 cgi_n rfi_p {wire_all*0.16844f}
cw_all_60 cgi_n xcore.xchi.eg_n {wire_all*1.14945f}
cw_all_61 cgi_n xcore.xchi.eg_p {wire_all*0.08514f}
cw_all_62 cgi_p 0 {wire_all*8.47488f}
cw_all_63 cgi_p ldi_n {wire_all*0.1207f}
cw_all_64 cgi_p ldi_p {wire_all*0.11631f}
cw_all_65 cgi_p lol_n {wire_all*2.17046f}
cw_all_66 cgi_p lol_p {wire_all*2.1924f}
cw_all_67 cgi_p lou_n {wire_all*0.1197f}
cw_all_68 cgi_p lou_p {wire_all*0.11863f}
cw_all_69 cgi_p rfi_n {wire_all*0.10089f}
cw_all_70 cgi_p rfi_p {wire_all*0.28032f}
cw_all_71 cgi_p xcore.xchi.eg_n {wire_all*0.6511f}
cw_all_72 cgi_p xcore.xchi.eg_p {wire_all*1.03117f}
cw_all_73 cgq_n cgq_p {wire_all*8.71475f}
cw_all_74 cgq_n 0 {wire_all*8.69488f}
cw_all_75 cgq_n ldq_n {wire_all*0.11882f}
cw_all_76 cgq_n ldq_p {wire_all*0.10981f}
cw_all_77 cgq_n lol_n {wire_all*2.168f}
cw_all_78 cgq_n lol_p {wire_all*2.19634f}
cw_all_79 cgq_n lou_n {wire_all*0.11987f}
cw_all_80 cgq_n lou_p {wire_all*0.11918f}
cw_all_81 cgq_n rfq_n {wire_all*0.52646f}
cw_all_82 cgq_n rfq_p {wire_all*0.16844f}
cw_all_83 cgq_n xcore.xchq.eg_n {wire_all*1.14945f}
cw_all_84 cgq_n xcore.xchq.eg_p {wire_all*0.08514f}
cw_all_85 cgq_p 0 {wire_all*8.47488f}
cw_all_86 cgq_p ldq_n {wire_all*0.1207f}
cw_all_87 cgq_p ldq_p {wire_all*0.11631f}
cw_all_88 cgq_p lol_n {wire_all*2.17109f}
cw_all_89 cgq_p lol_p {wire_all*2.19177f}
cw_all_90 cgq_p lou_n {wire_all*0.11955f}
cw_all_91 cgq_p lou_p {wire_all*0.11878f}
cw_all_92 cgq_p rfq_n {wire_all*0.10089f}
cw_all_93 cgq_p rfq_p {wire_all*0.28032f}
cw_all_94 cgq_p xcore.xchq.eg_n {wire_all*0.6511f}
cw_all_95 cgq_p xcore.xchq.eg_p {wire_all*1.03117f}
cw_all_96 0 ldi_n {wire_all*11.1768f}
cw_all_97 0 ldi_p {wire_all*8.4882f}
cw_all_98 0 ldq_n {wire_all*11.1768f}
cw_all_99 0 ldq_p {wire_all*8.4882f}
cw_all_100 0 igm_i {wire_all*7.04151f}
cw_all_101 0 igm_q {wire_all*7.04151f}
cw_all_102 0 lol_n {wire_all*8.16788f}
cw_all_103 0 lol_p {wire_all*8.18724f}
cw_all_104 0 lou_n {wire_all*5.99729f}
cw_all_105 0 lou_p {wire_all*6.05936f}
cw_all_106 0 rfi_n {wire_all*1.6507f}
cw_all_107 0 rfi_p {wire_all*1.85794f}
cw_all_108 0 rfq_n {wire_all*1.6507f}
cw_all_109 0 rfq_p {wire_all*1.85794f}
cw_all_110 0 vdd {wire_all*30.796f}
cw_all_111 0 xcore.xchi.eg_n {wire_all*10.7392f}
cw_all_112 0 xcore.xchi.eg_p {wire_all*10.1261f}
cw_all_113 0 xcore.xchi.em {wire_all*4.36308f}
cw_all_114 0 xcore.xchq.eg_n {wire_all*10.7392f}
cw_all_115 0 xcore.xchq.eg_p {wire_all*10.1261f}
cw_all_116 0 xcore.xchq.em {wire_all*4.36308f}
cw_all_117 ldi_n ldi_p {wire_all*15.9794f}
cw_all_118 ldi_n ldq_n {wire_all*0.00134f}
cw_all_119 ldi_n lol_n {wire_all*0.05286f}
cw_all_120 ldi_n lol_p {wire_all*0.02776f}
cw_all_121 ldi_n lou_n {wire_all*0.81151f}
cw_all_122 ldi_n lou_p {wire_all*0.81139f}
cw_all_123 ldi_n 0 {wire_all*0.24368f}
cw_all_124 ldi_n 0 {wire_all*0.24368f}
cw_all_125 ldi_n 0 {wire_all*0.05149f}
cw_all_126 ldi_n 0 {wire_all*0.05149f}
cw_all_127 ldi_n vdd {wire_all*2.18094f}
cw_all_128 ldi_p ldq_p {wire_all*0.00134f}
cw_all_129 ldi_p lol_n {wire_all*0.05437f}
cw_all_130 ldi_p lol_p {wire_all*0.0266f}
cw_all_131 ldi_p lou_n {wire_all*0.81085f}
cw_all_132 ldi_p lou_p {wire_all*0.84333f}
cw_all_133 ldi_p 0 {wire_all*0.19242f}
cw_all_134 ldi_p 0 {wire_all*0.19242f}
cw_all_135 ldi_p vdd {wire_all*1.86931f}
cw_all_136 ldq_n ldq_p {wire_all*15.9794f}
cw_all_137 ldq_n lol_n {wire_all*0.05329f}
cw_all_138 ldq_n lol_p {wire_all*0.02733f}
cw_all_139 ldq_n lou_n {wire_all*0.81142f}
cw_all_140 ldq_n lou_p {wire_all*0.81148f}
cw_all_141 ldq_n 0 {wire_all*0.24368f}
cw_all_142 ldq_n 0 {wire_all*0.24368f}
cw_all_143 ldq_n 0 {wire_all*0.05149f}
cw_all_144 ldq_n 0 {wire_all*0.05149f}
cw_all_145 ldq_n vdd {wire_all*2.18094f}
cw_all_146 ldq_p lol_n {wire_all*0.05465f}
cw_all_147 ldq_p lol_p {wire_all*0.02631f}
cw_all_148 ldq_p lou_n {wire_all*0.81079f}
cw_all_149 ldq_p lou_p {wire_all*0.84339f}
cw_all_150 ldq_p 0 {wire_all*0.19242f}
cw_all_151 ldq_p 0 {wire_all*0.19242f}
cw_all_152 ldq_p vdd {wire_all*1.86931f}
cw_all_153 igm_i igm_q {wire_all*0.00561f}
cw_all_154 igm_i 0 {wire_all*0.00599f}
cw_all_155 igm_i 0 {wire_all*0.15422f}
cw_all_156 igm_i 0 {wire_all*0.12854f}
cw_all_157 igm_i rfi_n {wire_all*0.74365f}
cw_all_158 igm_i rfi_p {wire_all*0.38016f}
cw_all_159 igm_i xcore.xchi.eg_n {wire_all*1.00902f}
cw_all_160 igm_i xcore.xchi.eg_p {wire_all*0.55145f}
cw_all_161 igm_i xcore.xchi.em {wire_all*6.75185f}
cw_all_162 igm_q 0 {wire_all*0.15422f}
cw_all_163 igm_q 0 {wire_all*0.12854f}
cw_all_164 igm_q 0 {wire_all*0.00599f}
cw_all_165 igm_q rfq_n {wire_all*0.74365f}
cw_all_166 igm_q rfq_p {wire_all*0.38016f}
cw_all_167 igm_q xcore.xchq.eg_n {wire_all*1.00902f}
cw_all_168 igm_q xcore.xchq.eg_p {wire_all*0.55145f}
cw_all_169 igm_q xcore.xchq.em {wire_all*6.75185f}
cw_all_170 lol_n lol_p {wire_all*0.20515f}
cw_all_171 lol_n lou_n {wire_all*1.06381f}
cw_all_172 lol_n lou_p {wire_all*1.71895f}
cw_all_173 lol_p lou_n {wire_all*1.71859f}
cw_all_174 lol_p lou_p {wire_all*0.9375f}
cw_all_175 lol_p rfi_n {wire_all*0.00428f}
cw_all_176 lol_p rfi_p {wire_all*0.02294f}
cw_all_177 lol_p rfq_n {wire_all*0.00428f}
cw_all_178 lol_p rfq_p {wire_all*0.02292f}
cw_all_179 lol_p xcore.xchi.eg_n {wire_all*0.00639f}
cw_all_180 lol_p xcore.xchi.eg_p {wire_all*0.00639f}
cw_all_181 lol_p xcore.xchq.eg_n {wire_all*0.00639f}
cw_all_182 lol_p xcore.xchq.eg_p {wire_all*0.00639f}
cw_all_183 lou_n lou_p {wire_all*1.98278f}
cw_all_184 lou_p vdd {wire_all*0.00962f}
cw_all_185 0 vdd {wire_all*0.47446f}
cw_all_186 0 vdd {wire_all*0.47071f}
cw_all_187 0 xcore.xchq.eg_n {wire_all*0.19324f}
cw_all_188 0 vdd {wire_all*0.47892f}
cw_all_189 0 xcore.xchq.eg_n {wire_all*0.19324f}
cw_all_190 0 rfq_p {wire_all*0.05601f}
cw_all_191 0 xcore.xchq.em {wire_all*0.01024f}
cw_all_192 0 xcore.xchq.eg_p {wire_all*0.19324f}
cw_all_193 0 vdd {wire_all*0.47003f}
cw_all_194 0 xcore.xchq.em {wire_all*0.09625f}
cw_all_195 0 rfq_n {wire_all*0.05601f}
cw_all_196 0 xcore.xchq.eg_p {wire_all*0.03491f}
cw_all_197 0 xcore.xchq.em {wire_all*0.01024f}
cw_all_198 0 xcore.xchq.eg_p {wire_all*0.19324f}
cw_all_199 0 vdd {wire_all*0.47446f}
cw_all_200 0 xcore.xchi.eg_p {wire_all*0.19324f}
cw_all_201 0 vdd {wire_all*0.47071f}
cw_all_202 0 vdd {wire_all*0.47892f}
cw_all_203 0 xcore.xchi.eg_n {wire_all*0.19324f}
cw_all_204 0 xcore.xchi.eg_n {wire_all*0.19324f}
cw_all_205 0 rfi_p {wire_all*0.05601f}
cw_all_206 0 xcore.xchi.em {wire_all*0.01024f}
cw_all_207 0 xcore.xchi.eg_p {wire_all*0.19324f}
cw_all_208 0 xcore.xchi.em {wire_all*0.09625f}
cw_all_209 0 rfi_n {wire_all*0.05601f}
cw_all_210 0 xcore.xchi.eg_p {wire_all*0.03491f}
cw_all_211 0 xcore.xchi.em {wire_all*0.01024f}
cw_all_212 0 vdd {wire_all*0.47003f}
cw_all_213 rfi_n rfi_p {wire_all*5.47296f}
cw_all_214 rfi_n rfq_n {wire_all*0.02623f}
cw_all_215 rfi_n xcore.xchi.eg_n {wire_all*1.33889f}
cw_all_216 rfi_n xcore.xchi.eg_p {wire_all*2.82821f}
cw_all_217 rfi_n xcore.xchi.em {wire_all*0.02536f}
cw_all_218 rfi_p rfq_p {wire_all*0.64604f}
cw_all_219 rfi_p xcore.xchi.eg_n {wire_all*2.29017f}
cw_all_220 rfi_p xcore.xchi.eg_p {wire_all*1.2535f}
cw_all_221 rfi_p xcore.xchi.em {wire_all*0.02522f}
cw_all_222 rfq_n rfq_p {wire_all*5.47296f}
cw_all_223 rfq_n xcore.xchq.eg_n {wire_all*1.33889f}
cw_all_224 rfq_n xcore.xchq.eg_p {wire_all*2.82821f}
cw_all_225 rfq_n xcore.xchq.em {wire_all*0.02536f}
cw_all_226 rfq_p xcore.xchq.eg_n {wire_all*2.29017f}
cw_all_227 rfq_p xcore.xchq.eg_p {wire_all*1.2535f}
cw_all_228 rfq_p xcore.xchq.em {wire_all*0.02522f}
cw_all_229 xcore.xchi.eg_n xcore.xchi.eg_p {wire_all*8.81472f}
cw_all_230 xcore.xchi.eg_n xcore.xchi.em {wire_all*0.23667f}
cw_all_231 xcore.xchi.eg_n xcore.xchq.eg_n {wire_all*0.0054f}
cw_all_232 xcore.xchi.eg_p xcore.xchi.em {wire_all*0.44079f}
cw_all_233 xcore.xchi.eg_p xcore.xchq.eg_p {wire_all*0.00762f}
cw_all_234 xcore.xchi.em xcore.xchq.em {wire_all*0.00174f}
cw_all_235 xcore.xchq.eg_n xcore.xchq.eg_p {wire_all*8.81472f}
cw_all_236 xcore.xchq.eg_n xcore.xchq.em {wire_all*0.23667f}
cw_all_237 xcore.xchq.eg_p xcore.xchq.em {wire_all*0.44079f}
