* corealone_wiring.inc   Extracted core wiring capacitance by net group
* Made by python3 -m rusqa.wiring from rusqa_core.spice; do not edit.

* ce nets, 74.3 fF
cw_ce_0 cei_n cei_p {wire_ce*0.64913f}
cw_ce_1 cei_n 0 {wire_ce*7.1768f}
cw_ce_2 cei_n ldi_n {wire_ce*1.64182f}
cw_ce_3 cei_n ldi_p {wire_ce*1.36355f}
cw_ce_4 cei_n lol_n {wire_ce*0.38505f}
cw_ce_5 cei_n lol_p {wire_ce*0.21682f}
cw_ce_6 cei_n lou_n {wire_ce*1.55481f}
cw_ce_7 cei_n lou_p {wire_ce*1.32989f}
cw_ce_8 cei_n 0 {wire_ce*0.00367f}
cw_ce_9 cei_n 0 {wire_ce*0.00367f}
cw_ce_10 cei_n vdd {wire_ce*0.01325f}
cw_ce_11 cei_n xcore.xchi.cg_n {wire_ce*2.79027f}
cw_ce_12 cei_n xcore.xchi.cg_p {wire_ce*1.9428f}
cw_ce_13 cei_p 0 {wire_ce*7.30276f}
cw_ce_14 cei_p ldi_n {wire_ce*1.68627f}
cw_ce_15 cei_p ldi_p {wire_ce*1.43727f}
cw_ce_16 cei_p lol_n {wire_ce*0.18901f}
cw_ce_17 cei_p lol_p {wire_ce*0.2321f}
cw_ce_18 cei_p lou_n {wire_ce*1.38345f}
cw_ce_19 cei_p lou_p {wire_ce*1.33958f}
cw_ce_20 cei_p 0 {wire_ce*0.00367f}
cw_ce_21 cei_p 0 {wire_ce*0.00367f}
cw_ce_22 cei_p vdd {wire_ce*0.01387f}
cw_ce_23 cei_p xcore.xchi.cg_n {wire_ce*2.17105f}
cw_ce_24 cei_p xcore.xchi.cg_p {wire_ce*2.30357f}
cw_ce_25 ceq_n ceq_p {wire_ce*0.64913f}
cw_ce_26 ceq_n 0 {wire_ce*7.1768f}
cw_ce_27 ceq_n ldq_n {wire_ce*1.64182f}
cw_ce_28 ceq_n ldq_p {wire_ce*1.36355f}
cw_ce_29 ceq_n lol_n {wire_ce*0.40027f}
cw_ce_30 ceq_n lol_p {wire_ce*0.20202f}
cw_ce_31 ceq_n lou_n {wire_ce*1.55002f}
cw_ce_32 ceq_n lou_p {wire_ce*1.3336f}
cw_ce_33 ceq_n 0 {wire_ce*0.00367f}
cw_ce_34 ceq_n 0 {wire_ce*0.00367f}
cw_ce_35 ceq_n vdd {wire_ce*0.01325f}
cw_ce_36 ceq_n xcore.xchq.cg_n {wire_ce*2.79027f}
cw_ce_37 ceq_n xcore.xchq.cg_p {wire_ce*1.9428f}
cw_ce_38 ceq_p 0 {wire_ce*7.30276f}
cw_ce_39 ceq_p ldq_n {wire_ce*1.68627f}
cw_ce_40 ceq_p ldq_p {wire_ce*1.43727f}
cw_ce_41 ceq_p lol_n {wire_ce*0.21516f}
cw_ce_42 ceq_p lol_p {wire_ce*0.20601f}
cw_ce_43 ceq_p lou_n {wire_ce*1.38164f}
cw_ce_44 ceq_p lou_p {wire_ce*1.34126f}
cw_ce_45 ceq_p 0 {wire_ce*0.00367f}
cw_ce_46 ceq_p 0 {wire_ce*0.00367f}
cw_ce_47 ceq_p vdd {wire_ce*0.01387f}
cw_ce_48 ceq_p xcore.xchq.cg_n {wire_ce*2.17105f}
cw_ce_49 ceq_p xcore.xchq.cg_p {wire_ce*2.30357f}

* cg nets, 74.4 fF
cw_cg_0 cei_n xcore.xchi.cg_n {wire_cg*2.79027f}
cw_cg_1 cei_n xcore.xchi.cg_p {wire_cg*1.9428f}
cw_cg_2 cei_p xcore.xchi.cg_n {wire_cg*2.17105f}
cw_cg_3 cei_p xcore.xchi.cg_p {wire_cg*2.30357f}
cw_cg_4 ceq_n xcore.xchq.cg_n {wire_cg*2.79027f}
cw_cg_5 ceq_n xcore.xchq.cg_p {wire_cg*1.9428f}
cw_cg_6 ceq_p xcore.xchq.cg_n {wire_cg*2.17105f}
cw_cg_7 ceq_p xcore.xchq.cg_p {wire_cg*2.30357f}
cw_cg_8 0 xcore.xchi.cg_n {wire_cg*5.65466f}
cw_cg_9 0 xcore.xchi.cg_p {wire_cg*6.28532f}
cw_cg_10 0 xcore.xchq.cg_n {wire_cg*5.65466f}
cw_cg_11 0 xcore.xchq.cg_p {wire_cg*6.28532f}
cw_cg_12 ldi_n xcore.xchi.cg_n {wire_cg*0.10443f}
cw_cg_13 ldi_n xcore.xchi.cg_p {wire_cg*0.48049f}
cw_cg_14 ldi_p xcore.xchi.cg_n {wire_cg*0.49502f}
cw_cg_15 ldi_p xcore.xchi.cg_p {wire_cg*0.04418f}
cw_cg_16 ldq_n xcore.xchq.cg_n {wire_cg*0.10443f}
cw_cg_17 ldq_n xcore.xchq.cg_p {wire_cg*0.48049f}
cw_cg_18 ldq_p xcore.xchq.cg_n {wire_cg*0.49502f}
cw_cg_19 ldq_p xcore.xchq.cg_p {wire_cg*0.04418f}
cw_cg_20 lol_n xcore.xchi.cg_n {wire_cg*1.68335f}
cw_cg_21 lol_n xcore.xchi.cg_p {wire_cg*1.70031f}
cw_cg_22 lol_n xcore.xchq.cg_n {wire_cg*1.70138f}
cw_cg_23 lol_n xcore.xchq.cg_p {wire_cg*1.71787f}
cw_cg_24 lol_p xcore.xchi.cg_n {wire_cg*1.65453f}
cw_cg_25 lol_p xcore.xchi.cg_p {wire_cg*1.76051f}
cw_cg_26 lol_p xcore.xchq.cg_n {wire_cg*1.63651f}
cw_cg_27 lol_p xcore.xchq.cg_p {wire_cg*1.74507f}
cw_cg_28 lou_n xcore.xchi.cg_n {wire_cg*0.08176f}
cw_cg_29 lou_n xcore.xchi.cg_p {wire_cg*0.13266f}
cw_cg_30 lou_n xcore.xchq.cg_n {wire_cg*0.08127f}
cw_cg_31 lou_n xcore.xchq.cg_p {wire_cg*0.12797f}
cw_cg_32 lou_p xcore.xchi.cg_n {wire_cg*0.09085f}
cw_cg_33 lou_p xcore.xchi.cg_p {wire_cg*0.15718f}
cw_cg_34 lou_p xcore.xchq.cg_n {wire_cg*0.09134f}
cw_cg_35 lou_p xcore.xchq.cg_p {wire_cg*0.16122f}
cw_cg_36 rfi_n xcore.xchi.cg_n {wire_cg*0.12944f}
cw_cg_37 rfi_n xcore.xchi.cg_p {wire_cg*0.05245f}
cw_cg_38 rfi_p xcore.xchi.cg_n {wire_cg*0.61853f}
cw_cg_39 rfi_p xcore.xchi.cg_p {wire_cg*0.32898f}
cw_cg_40 rfq_n xcore.xchq.cg_n {wire_cg*0.12944f}
cw_cg_41 rfq_n xcore.xchq.cg_p {wire_cg*0.05245f}
cw_cg_42 rfq_p xcore.xchq.cg_n {wire_cg*0.61853f}
cw_cg_43 rfq_p xcore.xchq.cg_p {wire_cg*0.32898f}
cw_cg_44 xcore.xchi.cg_n xcore.xchi.cg_p {wire_cg*1.56686f}
cw_cg_45 xcore.xchi.cg_n xcore.xchi.eg_n {wire_cg*1.87063f}
cw_cg_46 xcore.xchi.cg_n xcore.xchi.eg_p {wire_cg*0.07401f}
cw_cg_47 xcore.xchi.cg_p xcore.xchi.eg_n {wire_cg*1.98342f}
cw_cg_48 xcore.xchi.cg_p xcore.xchi.eg_p {wire_cg*1.05374f}
cw_cg_49 xcore.xchq.cg_n xcore.xchq.cg_p {wire_cg*1.56686f}
cw_cg_50 xcore.xchq.cg_n xcore.xchq.eg_n {wire_cg*1.87063f}
cw_cg_51 xcore.xchq.cg_n xcore.xchq.eg_p {wire_cg*0.07401f}
cw_cg_52 xcore.xchq.cg_p xcore.xchq.eg_n {wire_cg*1.98342f}
cw_cg_53 xcore.xchq.cg_p xcore.xchq.eg_p {wire_cg*1.05374f}

* lo nets, 74.4 fF
cw_lo_0 cei_n lol_n {wire_lo*0.38505f}
cw_lo_1 cei_n lol_p {wire_lo*0.21682f}
cw_lo_2 cei_n lou_n {wire_lo*1.55481f}
cw_lo_3 cei_n lou_p {wire_lo*1.32989f}
cw_lo_4 cei_p lol_n {wire_lo*0.18901f}
cw_lo_5 cei_p lol_p {wire_lo*0.2321f}
cw_lo_6 cei_p lou_n {wire_lo*1.38345f}
cw_lo_7 cei_p lou_p {wire_lo*1.33958f}
cw_lo_8 ceq_n lol_n {wire_lo*0.40027f}
cw_lo_9 ceq_n lol_p {wire_lo*0.20202f}
cw_lo_10 ceq_n lou_n {wire_lo*1.55002f}
cw_lo_11 ceq_n lou_p {wire_lo*1.3336f}
cw_lo_12 ceq_p lol_n {wire_lo*0.21516f}
cw_lo_13 ceq_p lol_p {wire_lo*0.20601f}
cw_lo_14 ceq_p lou_n {wire_lo*1.38164f}
cw_lo_15 ceq_p lou_p {wire_lo*1.34126f}
cw_lo_16 0 lol_n {wire_lo*8.31012f}
cw_lo_17 0 lol_p {wire_lo*7.69013f}
cw_lo_18 0 lou_n {wire_lo*7.19494f}
cw_lo_19 0 lou_p {wire_lo*7.6511f}
cw_lo_20 ldi_n lol_n {wire_lo*0.06825f}
cw_lo_21 ldi_n lol_p {wire_lo*0.07206f}
cw_lo_22 ldi_n lou_n {wire_lo*0.31578f}
cw_lo_23 ldi_n lou_p {wire_lo*0.31743f}
cw_lo_24 ldi_p lol_n {wire_lo*0.03216f}
cw_lo_25 ldi_p lol_p {wire_lo*0.039f}
cw_lo_26 ldi_p lou_n {wire_lo*0.34272f}
cw_lo_27 ldi_p lou_p {wire_lo*0.32622f}
cw_lo_28 ldq_n lol_n {wire_lo*0.07194f}
cw_lo_29 ldq_n lol_p {wire_lo*0.06836f}
cw_lo_30 ldq_n lou_n {wire_lo*0.31563f}
cw_lo_31 ldq_n lou_p {wire_lo*0.31758f}
cw_lo_32 ldq_p lol_n {wire_lo*0.03401f}
cw_lo_33 ldq_p lol_p {wire_lo*0.03716f}
cw_lo_34 ldq_p lou_n {wire_lo*0.34264f}
cw_lo_35 ldq_p lou_p {wire_lo*0.32629f}
cw_lo_36 lol_n lol_p {wire_lo*1.6897f}
cw_lo_37 lol_n lou_n {wire_lo*1.21117f}
cw_lo_38 lol_n lou_p {wire_lo*2.35744f}
cw_lo_39 lol_n rfi_n {wire_lo*0.00809f}
cw_lo_40 lol_n rfi_p {wire_lo*0.02357f}
cw_lo_41 lol_n rfq_n {wire_lo*0.00811f}
cw_lo_42 lol_n rfq_p {wire_lo*0.0236f}
cw_lo_43 lol_n xcore.xchi.cg_n {wire_lo*1.68335f}
cw_lo_44 lol_n xcore.xchi.cg_p {wire_lo*1.70031f}
cw_lo_45 lol_n xcore.xchi.eg_n {wire_lo*0.05019f}
cw_lo_46 lol_n xcore.xchi.eg_p {wire_lo*0.0147f}
cw_lo_47 lol_n xcore.xchq.cg_n {wire_lo*1.70138f}
cw_lo_48 lol_n xcore.xchq.cg_p {wire_lo*1.71787f}
cw_lo_49 lol_n xcore.xchq.eg_n {wire_lo*0.05019f}
cw_lo_50 lol_n xcore.xchq.eg_p {wire_lo*0.01482f}
cw_lo_51 lol_p lou_n {wire_lo*2.66998f}
cw_lo_52 lol_p lou_p {wire_lo*1.41195f}
cw_lo_53 lol_p rfi_p {wire_lo*0.00431f}
cw_lo_54 lol_p rfq_p {wire_lo*0.0043f}
cw_lo_55 lol_p xcore.xchi.cg_n {wire_lo*1.65453f}
cw_lo_56 lol_p xcore.xchi.cg_p {wire_lo*1.76051f}
cw_lo_57 lol_p xcore.xchi.eg_n {wire_lo*0.04263f}
cw_lo_58 lol_p xcore.xchi.eg_p {wire_lo*0.00638f}
cw_lo_59 lol_p xcore.xchq.cg_n {wire_lo*1.63651f}
cw_lo_60 lol_p xcore.xchq.cg_p {wire_lo*1.74507f}
cw_lo_61 lol_p xcore.xchq.eg_n {wire_lo*0.04263f}
cw_lo_62 lol_p xcore.xchq.eg_p {wire_lo*0.00638f}
cw_lo_63 lou_n lou_p {wire_lo*3.04651f}
cw_lo_64 lou_n vdd {wire_lo*0.00445f}
cw_lo_65 lou_n xcore.xchi.cg_n {wire_lo*0.08176f}
cw_lo_66 lou_n xcore.xchi.cg_p {wire_lo*0.13266f}
cw_lo_67 lou_n xcore.xchq.cg_n {wire_lo*0.08127f}
cw_lo_68 lou_n xcore.xchq.cg_p {wire_lo*0.12797f}
cw_lo_69 lou_p vdd {wire_lo*0.00226f}
cw_lo_70 lou_p xcore.xchi.cg_n {wire_lo*0.09085f}
cw_lo_71 lou_p xcore.xchi.cg_p {wire_lo*0.15718f}
cw_lo_72 lou_p xcore.xchq.cg_n {wire_lo*0.09134f}
cw_lo_73 lou_p xcore.xchq.cg_p {wire_lo*0.16122f}

* ld nets, 73.0 fF
cw_ld_0 cei_n ldi_n {wire_ld*1.64182f}
cw_ld_1 cei_n ldi_p {wire_ld*1.36355f}
cw_ld_2 cei_p ldi_n {wire_ld*1.68627f}
cw_ld_3 cei_p ldi_p {wire_ld*1.43727f}
cw_ld_4 ceq_n ldq_n {wire_ld*1.64182f}
cw_ld_5 ceq_n ldq_p {wire_ld*1.36355f}
cw_ld_6 ceq_p ldq_n {wire_ld*1.68627f}
cw_ld_7 ceq_p ldq_p {wire_ld*1.43727f}
cw_ld_8 0 ldi_n {wire_ld*8.17344f}
cw_ld_9 0 ldi_p {wire_ld*8.31494f}
cw_ld_10 0 ldq_n {wire_ld*8.17344f}
cw_ld_11 0 ldq_p {wire_ld*8.31494f}
cw_ld_12 ldi_n ldi_p {wire_ld*6.20489f}
cw_ld_13 ldi_n ldq_n {wire_ld*0.00134f}
cw_ld_14 ldi_n lol_n {wire_ld*0.06825f}
cw_ld_15 ldi_n lol_p {wire_ld*0.07206f}
cw_ld_16 ldi_n lou_n {wire_ld*0.31578f}
cw_ld_17 ldi_n lou_p {wire_ld*0.31743f}
cw_ld_18 ldi_n 0 {wire_ld*0.24201f}
cw_ld_19 ldi_n 0 {wire_ld*0.24201f}
cw_ld_20 ldi_n 0 {wire_ld*0.05149f}
cw_ld_21 ldi_n 0 {wire_ld*0.05149f}
cw_ld_22 ldi_n vdd {wire_ld*2.17443f}
cw_ld_23 ldi_n xcore.xchi.cg_n {wire_ld*0.10443f}
cw_ld_24 ldi_n xcore.xchi.cg_p {wire_ld*0.48049f}
cw_ld_25 ldi_p ldq_p {wire_ld*0.00134f}
cw_ld_26 ldi_p lol_n {wire_ld*0.03216f}
cw_ld_27 ldi_p lol_p {wire_ld*0.039f}
cw_ld_28 ldi_p lou_n {wire_ld*0.34272f}
cw_ld_29 ldi_p lou_p {wire_ld*0.32622f}
cw_ld_30 ldi_p 0 {wire_ld*0.00168f}
cw_ld_31 ldi_p 0 {wire_ld*0.00168f}
cw_ld_32 ldi_p 0 {wire_ld*0.1922f}
cw_ld_33 ldi_p 0 {wire_ld*0.1922f}
cw_ld_34 ldi_p vdd {wire_ld*1.87063f}
cw_ld_35 ldi_p xcore.xchi.cg_n {wire_ld*0.49502f}
cw_ld_36 ldi_p xcore.xchi.cg_p {wire_ld*0.04418f}
cw_ld_37 ldq_n ldq_p {wire_ld*6.20489f}
cw_ld_38 ldq_n lol_n {wire_ld*0.07194f}
cw_ld_39 ldq_n lol_p {wire_ld*0.06836f}
cw_ld_40 ldq_n lou_n {wire_ld*0.31563f}
cw_ld_41 ldq_n lou_p {wire_ld*0.31758f}
cw_ld_42 ldq_n 0 {wire_ld*0.24201f}
cw_ld_43 ldq_n 0 {wire_ld*0.24201f}
cw_ld_44 ldq_n 0 {wire_ld*0.05149f}
cw_ld_45 ldq_n 0 {wire_ld*0.05149f}
cw_ld_46 ldq_n vdd {wire_ld*2.17443f}
cw_ld_47 ldq_n xcore.xchq.cg_n {wire_ld*0.10443f}
cw_ld_48 ldq_n xcore.xchq.cg_p {wire_ld*0.48049f}
cw_ld_49 ldq_p lol_n {wire_ld*0.03401f}
cw_ld_50 ldq_p lol_p {wire_ld*0.03716f}
cw_ld_51 ldq_p lou_n {wire_ld*0.34264f}
cw_ld_52 ldq_p lou_p {wire_ld*0.32629f}
cw_ld_53 ldq_p 0 {wire_ld*0.00168f}
cw_ld_54 ldq_p 0 {wire_ld*0.00168f}
cw_ld_55 ldq_p 0 {wire_ld*0.1922f}
cw_ld_56 ldq_p 0 {wire_ld*0.1922f}
cw_ld_57 ldq_p vdd {wire_ld*1.87063f}
cw_ld_58 ldq_p xcore.xchq.cg_n {wire_ld*0.49502f}
cw_ld_59 ldq_p xcore.xchq.cg_p {wire_ld*0.04418f}

* rf nets, 38.6 fF
cw_rf_0 0 rfi_n {wire_rf*1.55666f}
cw_rf_1 0 rfi_p {wire_rf*1.63631f}
cw_rf_2 0 rfq_n {wire_rf*1.55666f}
cw_rf_3 0 rfq_p {wire_rf*1.63631f}
cw_rf_4 igm_i rfi_n {wire_rf*0.7753f}
cw_rf_5 igm_i rfi_p {wire_rf*0.41815f}
cw_rf_6 igm_q rfq_n {wire_rf*0.7753f}
cw_rf_7 igm_q rfq_p {wire_rf*0.41815f}
cw_rf_8 lol_n rfi_n {wire_rf*0.00809f}
cw_rf_9 lol_n rfi_p {wire_rf*0.02357f}
cw_rf_10 lol_n rfq_n {wire_rf*0.00811f}
cw_rf_11 lol_n rfq_p {wire_rf*0.0236f}
cw_rf_12 lol_p rfi_p {wire_rf*0.00431f}
cw_rf_13 lol_p rfq_p {wire_rf*0.0043f}
cw_rf_14 0 rfq_p {wire_rf*0.05601f}
cw_rf_15 0 rfq_n {wire_rf*0.05601f}
cw_rf_16 0 rfi_p {wire_rf*0.05601f}
cw_rf_17 0 rfi_n {wire_rf*0.05601f}
cw_rf_18 rfi_n rfi_p {wire_rf*5.58037f}
cw_rf_19 rfi_n rfq_n {wire_rf*0.02587f}
cw_rf_20 rfi_n rfq_p {wire_rf*0.00103f}
cw_rf_21 rfi_n xcore.xchi.cg_n {wire_rf*0.12944f}
cw_rf_22 rfi_n xcore.xchi.cg_p {wire_rf*0.05245f}
cw_rf_23 rfi_n xcore.xchi.eg_n {wire_rf*1.10282f}
cw_rf_24 rfi_n xcore.xchi.eg_p {wire_rf*4.76786f}
cw_rf_25 rfi_n xcore.xchi.em {wire_rf*0.02559f}
cw_rf_26 rfi_p rfq_n {wire_rf*0.00103f}
cw_rf_27 rfi_p rfq_p {wire_rf*0.63108f}
cw_rf_28 rfi_p xcore.xchi.cg_n {wire_rf*0.61853f}
cw_rf_29 rfi_p xcore.xchi.cg_p {wire_rf*0.32898f}
cw_rf_30 rfi_p xcore.xchi.eg_n {wire_rf*0.57485f}
cw_rf_31 rfi_p xcore.xchi.eg_p {wire_rf*1.21647f}
cw_rf_32 rfi_p xcore.xchi.em {wire_rf*0.02545f}
cw_rf_33 rfq_n rfq_p {wire_rf*5.58037f}
cw_rf_34 rfq_n xcore.xchq.cg_n {wire_rf*0.12944f}
cw_rf_35 rfq_n xcore.xchq.cg_p {wire_rf*0.05245f}
cw_rf_36 rfq_n xcore.xchq.eg_n {wire_rf*1.10282f}
cw_rf_37 rfq_n xcore.xchq.eg_p {wire_rf*4.76786f}
cw_rf_38 rfq_n xcore.xchq.em {wire_rf*0.02559f}
cw_rf_39 rfq_p xcore.xchq.cg_n {wire_rf*0.61853f}
cw_rf_40 rfq_p xcore.xchq.cg_p {wire_rf*0.32898f}
cw_rf_41 rfq_p xcore.xchq.eg_n {wire_rf*0.57485f}
cw_rf_42 rfq_p xcore.xchq.eg_p {wire_rf*1.21647f}
cw_rf_43 rfq_p xcore.xchq.em {wire_rf*0.02545f}

* eg nets, 83.4 fF
cw_eg_0 0 xcore.xchi.eg_n {wire_eg*9.56491f}
cw_eg_1 0 xcore.xchi.eg_p {wire_eg*10.1103f}
cw_eg_2 0 xcore.xchq.eg_n {wire_eg*9.56491f}
cw_eg_3 0 xcore.xchq.eg_p {wire_eg*10.1103f}
cw_eg_4 igm_i xcore.xchi.eg_n {wire_eg*1.00898f}
cw_eg_5 igm_i xcore.xchi.eg_p {wire_eg*0.55144f}
cw_eg_6 igm_q xcore.xchq.eg_n {wire_eg*1.00898f}
cw_eg_7 igm_q xcore.xchq.eg_p {wire_eg*0.55144f}
cw_eg_8 lol_n xcore.xchi.eg_n {wire_eg*0.05019f}
cw_eg_9 lol_n xcore.xchi.eg_p {wire_eg*0.0147f}
cw_eg_10 lol_n xcore.xchq.eg_n {wire_eg*0.05019f}
cw_eg_11 lol_n xcore.xchq.eg_p {wire_eg*0.01482f}
cw_eg_12 lol_p xcore.xchi.eg_n {wire_eg*0.04263f}
cw_eg_13 lol_p xcore.xchi.eg_p {wire_eg*0.00638f}
cw_eg_14 lol_p xcore.xchq.eg_n {wire_eg*0.04263f}
cw_eg_15 lol_p xcore.xchq.eg_p {wire_eg*0.00638f}
cw_eg_16 0 xcore.xchq.eg_n {wire_eg*0.19324f}
cw_eg_17 0 xcore.xchq.eg_n {wire_eg*0.19324f}
cw_eg_18 0 xcore.xchq.eg_p {wire_eg*0.19324f}
cw_eg_19 0 xcore.xchq.eg_p {wire_eg*0.03491f}
cw_eg_20 0 xcore.xchq.eg_p {wire_eg*0.19324f}
cw_eg_21 0 xcore.xchi.eg_p {wire_eg*0.19324f}
cw_eg_22 0 xcore.xchi.eg_n {wire_eg*0.19324f}
cw_eg_23 0 xcore.xchi.eg_n {wire_eg*0.19324f}
cw_eg_24 0 xcore.xchi.eg_p {wire_eg*0.19324f}
cw_eg_25 0 xcore.xchi.eg_p {wire_eg*0.03491f}
cw_eg_26 rfi_n xcore.xchi.eg_n {wire_eg*1.10282f}
cw_eg_27 rfi_n xcore.xchi.eg_p {wire_eg*4.76786f}
cw_eg_28 rfi_p xcore.xchi.eg_n {wire_eg*0.57485f}
cw_eg_29 rfi_p xcore.xchi.eg_p {wire_eg*1.21647f}
cw_eg_30 rfq_n xcore.xchq.eg_n {wire_eg*1.10282f}
cw_eg_31 rfq_n xcore.xchq.eg_p {wire_eg*4.76786f}
cw_eg_32 rfq_p xcore.xchq.eg_n {wire_eg*0.57485f}
cw_eg_33 rfq_p xcore.xchq.eg_p {wire_eg*1.21647f}
cw_eg_34 xcore.xchi.cg_n xcore.xchi.eg_n {wire_eg*1.87063f}
cw_eg_35 xcore.xchi.cg_n xcore.xchi.eg_p {wire_eg*0.07401f}
cw_eg_36 xcore.xchi.cg_p xcore.xchi.eg_n {wire_eg*1.98342f}
cw_eg_37 xcore.xchi.cg_p xcore.xchi.eg_p {wire_eg*1.05374f}
cw_eg_38 xcore.xchi.eg_n xcore.xchi.eg_p {wire_eg*6.20291f}
cw_eg_39 xcore.xchi.eg_n xcore.xchi.em {wire_eg*0.23667f}
cw_eg_40 xcore.xchi.eg_n xcore.xchq.eg_n {wire_eg*0.02873f}
cw_eg_41 xcore.xchi.eg_p xcore.xchi.em {wire_eg*0.44595f}
cw_eg_42 xcore.xchi.eg_p xcore.xchq.eg_p {wire_eg*0.00762f}
cw_eg_43 xcore.xchq.cg_n xcore.xchq.eg_n {wire_eg*1.87063f}
cw_eg_44 xcore.xchq.cg_n xcore.xchq.eg_p {wire_eg*0.07401f}
cw_eg_45 xcore.xchq.cg_p xcore.xchq.eg_n {wire_eg*1.98342f}
cw_eg_46 xcore.xchq.cg_p xcore.xchq.eg_p {wire_eg*1.05374f}
cw_eg_47 xcore.xchq.eg_n xcore.xchq.eg_p {wire_eg*6.20291f}
cw_eg_48 xcore.xchq.eg_n xcore.xchq.em {wire_eg*0.23667f}
cw_eg_49 xcore.xchq.eg_p xcore.xchq.em {wire_eg*0.44595f}

* rest nets, 70.8 fF
cw_rest_0 0 igm_i {wire_rest*6.49617f}
cw_rest_1 0 igm_q {wire_rest*6.49617f}
cw_rest_2 0 vdd {wire_rest*30.8446f}
cw_rest_3 0 xcore.xchi.em {wire_rest*4.37665f}
cw_rest_4 0 xcore.xchq.em {wire_rest*4.37665f}
cw_rest_5 igm_i igm_q {wire_rest*0.00587f}
cw_rest_6 igm_i 0 {wire_rest*0.00599f}
cw_rest_7 igm_i 0 {wire_rest*0.15422f}
cw_rest_8 igm_i 0 {wire_rest*0.12854f}
cw_rest_9 igm_i xcore.xchi.em {wire_rest*6.78736f}
cw_rest_10 igm_q 0 {wire_rest*0.15422f}
cw_rest_11 igm_q 0 {wire_rest*0.12854f}
cw_rest_12 igm_q 0 {wire_rest*0.00599f}
cw_rest_13 igm_q xcore.xchq.em {wire_rest*6.78736f}
cw_rest_14 0 vdd {wire_rest*0.47446f}
cw_rest_15 0 vdd {wire_rest*0.47071f}
cw_rest_16 0 vdd {wire_rest*0.47892f}
cw_rest_17 0 xcore.xchq.em {wire_rest*0.00942f}
cw_rest_18 0 vdd {wire_rest*0.47003f}
cw_rest_19 0 xcore.xchq.em {wire_rest*0.09625f}
cw_rest_20 0 xcore.xchq.em {wire_rest*0.00942f}
cw_rest_21 0 vdd {wire_rest*0.47446f}
cw_rest_22 0 vdd {wire_rest*0.47071f}
cw_rest_23 0 vdd {wire_rest*0.47892f}
cw_rest_24 0 xcore.xchi.em {wire_rest*0.00942f}
cw_rest_25 0 xcore.xchi.em {wire_rest*0.09625f}
cw_rest_26 0 xcore.xchi.em {wire_rest*0.00942f}
cw_rest_27 0 vdd {wire_rest*0.47003f}
cw_rest_28 xcore.xchi.em xcore.xchq.em {wire_rest*0.00174f}

* all nets, 397.2 fF
cw_all_0 cei_n cei_p {wire_all*0.64913f}
cw_all_1 cei_n 0 {wire_all*7.1768f}
cw_all_2 cei_n ldi_n {wire_all*1.64182f}
cw_all_3 cei_n ldi_p {wire_all*1.36355f}
cw_all_4 cei_n lol_n {wire_all*0.38505f}
cw_all_5 cei_n lol_p {wire_all*0.21682f}
cw_all_6 cei_n lou_n {wire_all*1.55481f}
cw_all_7 cei_n lou_p {wire_all*1.32989f}
cw_all_8 cei_n 0 {wire_all*0.00367f}
cw_all_9 cei_n 0 {wire_all*0.00367f}
cw_all_10 cei_n vdd {wire_all*0.01325f}
cw_all_11 cei_n xcore.xchi.cg_n {wire_all*2.79027f}
cw_all_12 cei_n xcore.xchi.cg_p {wire_all*1.9428f}
cw_all_13 cei_p 0 {wire_all*7.30276f}
cw_all_14 cei_p ldi_n {wire_all*1.68627f}
cw_all_15 cei_p ldi_p {wire_all*1.43727f}
cw_all_16 cei_p lol_n {wire_all*0.18901f}
cw_all_17 cei_p lol_p {wire_all*0.2321f}
cw_all_18 cei_p lou_n {wire_all*1.38345f}
cw_all_19 cei_p lou_p {wire_all*1.33958f}
cw_all_20 cei_p 0 {wire_all*0.00367f}
cw_all_21 cei_p 0 {wire_all*0.00367f}
cw_all_22 cei_p vdd {wire_all*0.01387f}
cw_all_23 cei_p xcore.xchi.cg_n {wire_all*2.17105f}
cw_all_24 cei_p xcore.xchi.cg_p {wire_all*2.30357f}
cw_all_25 ceq_n ceq_p {wire_all*0.64913f}
cw_all_26 ceq_n 0 {wire_all*7.1768f}
cw_all_27 ceq_n ldq_n {wire_all*1.64182f}
cw_all_28 ceq_n ldq_p {wire_all*1.36355f}
cw_all_29 ceq_n lol_n {wire_all*0.40027f}
cw_all_30 ceq_n lol_p {wire_all*0.20202f}
cw_all_31 ceq_n lou_n {wire_all*1.55002f}
cw_all_32 ceq_n lou_p {wire_all*1.3336f}
cw_all_33 ceq_n 0 {wire_all*0.00367f}
cw_all_34 ceq_n 0 {wire_all*0.00367f}
cw_all_35 ceq_n vdd {wire_all*0.01325f}
cw_all_36 ceq_n xcore.xchq.cg_n {wire_all*2.79027f}
cw_all_37 ceq_n xcore.xchq.cg_p {wire_all*1.9428f}
cw_all_38 ceq_p 0 {wire_all*7.30276f}
cw_all_39 ceq_p ldq_n {wire_all*1.68627f}
cw_all_40 ceq_p ldq_p {wire_all*1.43727f}
cw_all_41 ceq_p lol_n {wire_all*0.21516f}
cw_all_42 ceq_p lol_p {wire_all*0.20601f}
cw_all_43 ceq_p lou_n {wire_all*1.38164f}
cw_all_44 ceq_p lou_p {wire_all*1.34126f}
cw_all_45 ceq_p 0 {wire_all*0.00367f}
cw_all_46 ceq_p 0 {wire_all*0.00367f}
cw_all_47 ceq_p vdd {wire_all*0.01387f}
cw_all_48 ceq_p xcore.xchq.cg_n {wire_all*2.17105f}
cw_all_49 ceq_p xcore.xchq.cg_p {wire_all*2.30357f}
cw_all_50 0 ldi_n {wire_all*8.17344f}
cw_all_51 0 ldi_p {wire_all*8.31494f}
cw_all_52 0 ldq_n {wire_all*8.17344f}
cw_all_53 0 ldq_p {wire_all*8.31494f}
cw_all_54 0 igm_i {wire_all*6.49617f}
cw_all_55 0 igm_q {wire_all*6.49617f}
cw_all_56 0 lol_n {wire_all*8.31012f}
cw_all_57 0 lol_p {wire_all*7.69013f}
cw_all_58 0 lou_n {wire_all*7.19494f}
cw_all_59 0 lou_p {wire_all*7.6511f}
cw_all_60 0 rfi_n {wire_all*1.55666f}
cw_all_61 0 rfi_p {wire_all*1.63631f}
cw_all_62 0 rfq_n {wire_all*1.55666f}
cw_all_63 0 rfq_p {wire_all*1.63631f}
cw_all_64 0 vdd {wire_all*30.8446f}
cw_all_65 0 xcore.xchi.cg_n {wire_all*5.65466f}
cw_all_66 0 xcore.xchi.cg_p {wire_all*6.28532f}
cw_all_67 0 xcore.xchi.eg_n {wire_all*9.56491f}
cw_all_68 0 xcore.xchi.eg_p {wire_all*10.1103f}
cw_all_69 0 xcore.xchi.em {wire_all*4.37665f}
cw_all_70 0 xcore.xchq.cg_n {wire_all*5.65466f}
cw_all_71 0 xcore.xchq.cg_p {wire_all*6.28532f}
cw_all_72 0 xcore.xchq.eg_n {wire_all*9.56491f}
cw_all_73 0 xcore.xchq.eg_p {wire_all*10.1103f}
cw_all_74 0 xcore.xchq.em {wire_all*4.37665f}
cw_all_75 ldi_n ldi_p {wire_all*6.20489f}
cw_all_76 ldi_n ldq_n {wire_all*0.00134f}
cw_all_77 ldi_n lol_n {wire_all*0.06825f}
cw_all_78 ldi_n lol_p {wire_all*0.07206f}
cw_all_79 ldi_n lou_n {wire_all*0.31578f}
cw_all_80 ldi_n lou_p {wire_all*0.31743f}
cw_all_81 ldi_n 0 {wire_all*0.24201f}
cw_all_82 ldi_n 0 {wire_all*0.24201f}
cw_all_83 ldi_n 0 {wire_all*0.05149f}
cw_all_84 ldi_n 0 {wire_all*0.05149f}
cw_all_85 ldi_n vdd {wire_all*2.17443f}
cw_all_86 ldi_n xcore.xchi.cg_n {wire_all*0.10443f}
cw_all_87 ldi_n xcore.xchi.cg_p {wire_all*0.48049f}
cw_all_88 ldi_p ldq_p {wire_all*0.00134f}
cw_all_89 ldi_p lol_n {wire_all*0.03216f}
cw_all_90 ldi_p lol_p {wire_all*0.039f}
cw_all_91 ldi_p lou_n {wire_all*0.34272f}
cw_all_92 ldi_p lou_p {wire_all*0.32622f}
cw_all_93 ldi_p 0 {wire_all*0.00168f}
cw_all_94 ldi_p 0 {wire_all*0.00168f}
cw_all_95 ldi_p 0 {wire_all*0.1922f}
cw_all_96 ldi_p 0 {wire_all*0.1922f}
cw_all_97 ldi_p vdd {wire_all*1.87063f}
cw_all_98 ldi_p xcore.xchi.cg_n {wire_all*0.49502f}
cw_all_99 ldi_p xcore.xchi.cg_p {wire_all*0.04418f}
cw_all_100 ldq_n ldq_p {wire_all*6.20489f}
cw_all_101 ldq_n lol_n {wire_all*0.07194f}
cw_all_102 ldq_n lol_p {wire_all*0.06836f}
cw_all_103 ldq_n lou_n {wire_all*0.31563f}
cw_all_104 ldq_n lou_p {wire_all*0.31758f}
cw_all_105 ldq_n 0 {wire_all*0.24201f}
cw_all_106 ldq_n 0 {wire_all*0.24201f}
cw_all_107 ldq_n 0 {wire_all*0.05149f}
cw_all_108 ldq_n 0 {wire_all*0.05149f}
cw_all_109 ldq_n vdd {wire_all*2.17443f}
cw_all_110 ldq_n xcore.xchq.cg_n {wire_all*0.10443f}
cw_all_111 ldq_n xcore.xchq.cg_p {wire_all*0.48049f}
cw_all_112 ldq_p lol_n {wire_all*0.03401f}
cw_all_113 ldq_p lol_p {wire_all*0.03716f}
cw_all_114 ldq_p lou_n {wire_all*0.34264f}
cw_all_115 ldq_p lou_p {wire_all*0.32629f}
cw_all_116 ldq_p 0 {wire_all*0.00168f}
cw_all_117 ldq_p 0 {wire_all*0.00168f}
cw_all_118 ldq_p 0 {wire_all*0.1922f}
cw_all_119 ldq_p 0 {wire_all*0.1922f}
cw_all_120 ldq_p vdd {wire_all*1.87063f}
cw_all_121 ldq_p xcore.xchq.cg_n {wire_all*0.49502f}
cw_all_122 ldq_p xcore.xchq.cg_p {wire_all*0.04418f}
cw_all_123 igm_i igm_q {wire_all*0.00587f}
cw_all_124 igm_i 0 {wire_all*0.00599f}
cw_all_125 igm_i 0 {wire_all*0.15422f}
cw_all_126 igm_i 0 {wire_all*0.12854f}
cw_all_127 igm_i rfi_n {wire_all*0.7753f}
cw_all_128 igm_i rfi_p {wire_all*0.41815f}
cw_all_129 igm_i xcore.xchi.eg_n {wire_all*1.00898f}
cw_all_130 igm_i xcore.xchi.eg_p {wire_all*0.55144f}
cw_all_131 igm_i xcore.xchi.em {wire_all*6.78736f}
cw_all_132 igm_q 0 {wire_all*0.15422f}
cw_all_133 igm_q 0 {wire_all*0.12854f}
cw_all_134 igm_q 0 {wire_all*0.00599f}
cw_all_135 igm_q rfq_n {wire_all*0.7753f}
cw_all_136 igm_q rfq_p {wire_all*0.41815f}
cw_all_137 igm_q xcore.xchq.eg_n {wire_all*1.00898f}
cw_all_138 igm_q xcore.xchq.eg_p {wire_all*0.55144f}
cw_all_139 igm_q xcore.xchq.em {wire_all*6.78736f}
cw_all_140 lol_n lol_p {wire_all*1.6897f}
cw_all_141 lol_n lou_n {wire_all*1.21117f}
cw_all_142 lol_n lou_p {wire_all*2.35744f}
cw_all_143 lol_n rfi_n {wire_all*0.00809f}
cw_all_144 lol_n rfi_p {wire_all*0.02357f}
cw_all_145 lol_n rfq_n {wire_all*0.00811f}
cw_all_146 lol_n rfq_p {wire_all*0.0236f}
cw_all_147 lol_n xcore.xchi.cg_n {wire_all*1.68335f}
cw_all_148 lol_n xcore.xchi.cg_p {wire_all*1.70031f}
cw_all_149 lol_n xcore.xchi.eg_n {wire_all*0.05019f}
cw_all_150 lol_n xcore.xchi.eg_p {wire_all*0.0147f}
cw_all_151 lol_n xcore.xchq.cg_n {wire_all*1.70138f}
cw_all_152 lol_n xcore.xchq.cg_p {wire_all*1.71787f}
cw_all_153 lol_n xcore.xchq.eg_n {wire_all*0.05019f}
cw_all_154 lol_n xcore.xchq.eg_p {wire_all*0.01482f}
cw_all_155 lol_p lou_n {wire_all*2.66998f}
cw_all_156 lol_p lou_p {wire_all*1.41195f}
cw_all_157 lol_p rfi_p {wire_all*0.00431f}
cw_all_158 lol_p rfq_p {wire_all*0.0043f}
cw_all_159 lol_p xcore.xchi.cg_n {wire_all*1.65453f}
cw_all_160 lol_p xcore.xchi.cg_p {wire_all*1.76051f}
cw_all_161 lol_p xcore.xchi.eg_n {wire_all*0.04263f}
cw_all_162 lol_p xcore.xchi.eg_p {wire_all*0.00638f}
cw_all_163 lol_p xcore.xchq.cg_n {wire_all*1.63651f}
cw_all_164 lol_p xcore.xchq.cg_p {wire_all*1.74507f}
cw_all_165 lol_p xcore.xchq.eg_n {wire_all*0.04263f}
cw_all_166 lol_p xcore.xchq.eg_p {wire_all*0.00638f}
cw_all_167 lou_n lou_p {wire_all*3.04651f}
cw_all_168 lou_n vdd {wire_all*0.00445f}
cw_all_169 lou_n xcore.xchi.cg_n {wire_all*0.08176f}
cw_all_170 lou_n xcore.xchi.cg_p {wire_all*0.13266f}
cw_all_171 lou_n xcore.xchq.cg_n {wire_all*0.08127f}
cw_all_172 lou_n xcore.xchq.cg_p {wire_all*0.12797f}
cw_all_173 lou_p vdd {wire_all*0.00226f}
cw_all_174 lou_p xcore.xchi.cg_n {wire_all*0.09085f}
cw_all_175 lou_p xcore.xchi.cg_p {wire_all*0.15718f}
cw_all_176 lou_p xcore.xchq.cg_n {wire_all*0.09134f}
cw_all_177 lou_p xcore.xchq.cg_p {wire_all*0.16122f}
cw_all_178 0 vdd {wire_all*0.47446f}
cw_all_179 0 vdd {wire_all*0.47071f}
cw_all_180 0 xcore.xchq.eg_n {wire_all*0.19324f}
cw_all_181 0 vdd {wire_all*0.47892f}
cw_all_182 0 xcore.xchq.eg_n {wire_all*0.19324f}
cw_all_183 0 rfq_p {wire_all*0.05601f}
cw_all_184 0 xcore.xchq.em {wire_all*0.00942f}
cw_all_185 0 xcore.xchq.eg_p {wire_all*0.19324f}
cw_all_186 0 vdd {wire_all*0.47003f}
cw_all_187 0 xcore.xchq.em {wire_all*0.09625f}
cw_all_188 0 rfq_n {wire_all*0.05601f}
cw_all_189 0 xcore.xchq.eg_p {wire_all*0.03491f}
cw_all_190 0 xcore.xchq.em {wire_all*0.00942f}
cw_all_191 0 xcore.xchq.eg_p {wire_all*0.19324f}
cw_all_192 0 vdd {wire_all*0.47446f}
cw_all_193 0 xcore.xchi.eg_p {wire_all*0.19324f}
cw_all_194 0 vdd {wire_all*0.47071f}
cw_all_195 0 vdd {wire_all*0.47892f}
cw_all_196 0 xcore.xchi.eg_n {wire_all*0.19324f}
cw_all_197 0 xcore.xchi.eg_n {wire_all*0.19324f}
cw_all_198 0 rfi_p {wire_all*0.05601f}
cw_all_199 0 xcore.xchi.em {wire_all*0.00942f}
cw_all_200 0 xcore.xchi.eg_p {wire_all*0.19324f}
cw_all_201 0 xcore.xchi.em {wire_all*0.09625f}
cw_all_202 0 rfi_n {wire_all*0.05601f}
cw_all_203 0 xcore.xchi.eg_p {wire_all*0.03491f}
cw_all_204 0 xcore.xchi.em {wire_all*0.00942f}
cw_all_205 0 vdd {wire_all*0.47003f}
cw_all_206 rfi_n rfi_p {wire_all*5.58037f}
cw_all_207 rfi_n rfq_n {wire_all*0.02587f}
cw_all_208 rfi_n rfq_p {wire_all*0.00103f}
cw_all_209 rfi_n xcore.xchi.cg_n {wire_all*0.12944f}
cw_all_210 rfi_n xcore.xchi.cg_p {wire_all*0.05245f}
cw_all_211 rfi_n xcore.xchi.eg_n {wire_all*1.10282f}
cw_all_212 rfi_n xcore.xchi.eg_p {wire_all*4.76786f}
cw_all_213 rfi_n xcore.xchi.em {wire_all*0.02559f}
cw_all_214 rfi_p rfq_n {wire_all*0.00103f}
cw_all_215 rfi_p rfq_p {wire_all*0.63108f}
cw_all_216 rfi_p xcore.xchi.cg_n {wire_all*0.61853f}
cw_all_217 rfi_p xcore.xchi.cg_p {wire_all*0.32898f}
cw_all_218 rfi_p xcore.xchi.eg_n {wire_all*0.57485f}
cw_all_219 rfi_p xcore.xchi.eg_p {wire_all*1.21647f}
cw_all_220 rfi_p xcore.xchi.em {wire_all*0.02545f}
cw_all_221 rfq_n rfq_p {wire_all*5.58037f}
cw_all_222 rfq_n xcore.xchq.cg_n {wire_all*0.12944f}
cw_all_223 rfq_n xcore.xchq.cg_p {wire_all*0.05245f}
cw_all_224 rfq_n xcore.xchq.eg_n {wire_all*1.10282f}
cw_all_225 rfq_n xcore.xchq.eg_p {wire_all*4.76786f}
cw_all_226 rfq_n xcore.xchq.em {wire_all*0.02559f}
cw_all_227 rfq_p xcore.xchq.cg_n {wire_all*0.61853f}
cw_all_228 rfq_p xcore.xchq.cg_p {wire_all*0.32898f}
cw_all_229 rfq_p xcore.xchq.eg_n {wire_all*0.57485f}
cw_all_230 rfq_p xcore.xchq.eg_p {wire_all*1.21647f}
cw_all_231 rfq_p xcore.xchq.em {wire_all*0.02545f}
cw_all_232 xcore.xchi.cg_n xcore.xchi.cg_p {wire_all*1.56686f}
cw_all_233 xcore.xchi.cg_n xcore.xchi.eg_n {wire_all*1.87063f}
cw_all_234 xcore.xchi.cg_n xcore.xchi.eg_p {wire_all*0.07401f}
cw_all_235 xcore.xchi.cg_p xcore.xchi.eg_n {wire_all*1.98342f}
cw_all_236 xcore.xchi.cg_p xcore.xchi.eg_p {wire_all*1.05374f}
cw_all_237 xcore.xchi.eg_n xcore.xchi.eg_p {wire_all*6.20291f}
cw_all_238 xcore.xchi.eg_n xcore.xchi.em {wire_all*0.23667f}
cw_all_239 xcore.xchi.eg_n xcore.xchq.eg_n {wire_all*0.02873f}
cw_all_240 xcore.xchi.eg_p xcore.xchi.em {wire_all*0.44595f}
cw_all_241 xcore.xchi.eg_p xcore.xchq.eg_p {wire_all*0.00762f}
cw_all_242 xcore.xchi.em xcore.xchq.em {wire_all*0.00174f}
cw_all_243 xcore.xchq.cg_n xcore.xchq.cg_p {wire_all*1.56686f}
cw_all_244 xcore.xchq.cg_n xcore.xchq.eg_n {wire_all*1.87063f}
cw_all_245 xcore.xchq.cg_n xcore.xchq.eg_p {wire_all*0.07401f}
cw_all_246 xcore.xchq.cg_p xcore.xchq.eg_n {wire_all*1.98342f}
cw_all_247 xcore.xchq.cg_p xcore.xchq.eg_p {wire_all*1.05374f}
cw_all_248 xcore.xchq.eg_n xcore.xchq.eg_p {wire_all*6.20291f}
cw_all_249 xcore.xchq.eg_n xcore.xchq.em {wire_all*0.23667f}
cw_all_250 xcore.xchq.eg_p xcore.xchq.em {wire_all*0.44595f}
