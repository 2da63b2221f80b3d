* integrator1: first integrator, Cs1 = Cdac1 = 1.445 pF, Ci1 = 7 Cs1, 5-bit trim on the Cdac1 top plate
.subckt integrator1 VDD VSS INP INN OUTP OUTN REFP REFN VCM VCMI IREF P1 P1B P1A P1AB P2 P2B P2A P2AB
+ DP DPB DN DNB RST RSTB T0 T1 T2 T3 T4

* amplifier
Xota VDD VSS sn sp OUTP OUTN IREF VCMI VCM P1 P1B P2 P2B RST ota

* sampling capacitors, one unit each
XCsp tpp bsp cap_cmim w=31u l=31u
XCsn tpn bsn cap_cmim w=31u l=31u

* DAC capacitors, one unit each
XCdp tpp bdp cap_cmim w=31u l=31u
XCdn tpn bdn cap_cmim w=31u l=31u

* integrating capacitors, seven units a side
XCip1 sp OUTP cap_cmim w=31u l=31u
XCip2 sp OUTP cap_cmim w=31u l=31u
XCip3 sp OUTP cap_cmim w=31u l=31u
XCip4 sp OUTP cap_cmim w=31u l=31u
XCip5 sp OUTP cap_cmim w=31u l=31u
XCip6 sp OUTP cap_cmim w=31u l=31u
XCip7 sp OUTP cap_cmim w=31u l=31u
XCin1 sn OUTN cap_cmim w=31u l=31u
XCin2 sn OUTN cap_cmim w=31u l=31u
XCin3 sn OUTN cap_cmim w=31u l=31u
XCin4 sn OUTN cap_cmim w=31u l=31u
XCin5 sn OUTN cap_cmim w=31u l=31u
XCin6 sn OUTN cap_cmim w=31u l=31u
XCin7 sn OUTN cap_cmim w=31u l=31u

* top-plate switches, NMOS at V_CMI
XMtpk_p tpp P1A VCMI VSS sg13_lv_nmos w=0.3u l=0.13u
XMtpk_n tpn P1A VCMI VSS sg13_lv_nmos w=0.3u l=0.13u
XMtsum_p tpp P2A sp VSS sg13_lv_nmos w=0.3u l=0.13u
XMtsum_n tpn P2A sn VSS sg13_lv_nmos w=0.3u l=0.13u

* input sampling, bottom plates
XMinp_n bsp P1 INP VSS sg13_lv_nmos w=0.5u l=0.13u
XMinp_p bsp P1B INP VDD sg13_lv_pmos w=1u l=0.13u
XMinn_n bsn P1 INN VSS sg13_lv_nmos w=0.5u l=0.13u
XMinn_p bsn P1B INN VDD sg13_lv_pmos w=1u l=0.13u
XMscm_pn bsp P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMscm_pp bsp P2B VCM VDD sg13_lv_pmos w=1u l=0.13u
XMscm_nn bsn P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMscm_np bsn P2B VCM VDD sg13_lv_pmos w=1u l=0.13u

* DAC bottom plates
XMdcm_pn bdp P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMdcm_pp bdp P1B VCM VDD sg13_lv_pmos w=1u l=0.13u
XMdcm_nn bdn P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMdcm_np bdn P1B VCM VDD sg13_lv_pmos w=1u l=0.13u
XMdrp_pn bdp DP REFP VSS sg13_lv_nmos w=0.5u l=0.13u
XMdrp_pp bdp DPB REFP VDD sg13_lv_pmos w=1u l=0.13u
XMdrn_pn bdp DN REFN VSS sg13_lv_nmos w=0.5u l=0.13u
XMdrn_pp bdp DNB REFN VDD sg13_lv_pmos w=1u l=0.13u
XMdrp_nn bdn DN REFP VSS sg13_lv_nmos w=0.5u l=0.13u
XMdrp_np bdn DNB REFP VDD sg13_lv_pmos w=1u l=0.13u
XMdrn_nn bdn DP REFN VSS sg13_lv_nmos w=0.5u l=0.13u
XMdrn_np bdn DPB REFN VDD sg13_lv_pmos w=1u l=0.13u

* clear: summing nodes to V_CMI, outputs to VCM
XMclr_sp sp RST VCMI VSS sg13_lv_nmos w=0.3u l=0.13u
XMclr_sn sn RST VCMI VSS sg13_lv_nmos w=0.3u l=0.13u
XMclr_opn OUTP RST VCM VSS sg13_lv_nmos w=1u l=0.13u
XMclr_opp OUTP RSTB VCM VDD sg13_lv_pmos w=2u l=0.13u
XMclr_onn OUTN RST VCM VSS sg13_lv_nmos w=1u l=0.13u
XMclr_onp OUTN RSTB VCM VDD sg13_lv_pmos w=2u l=0.13u

* trim control, one gate set a bit
Xtc0 VDD VSS T0 P1 P2 e0 e0b v0 v0b integrator1_trimbit
Xtc1 VDD VSS T1 P1 P2 e1 e1b v1 v1b integrator1_trimbit
Xtc2 VDD VSS T2 P1 P2 e2 e2b v2 v2b integrator1_trimbit
Xtc3 VDD VSS T3 P1 P2 e3 e3b v3 v3b integrator1_trimbit
Xtc4 VDD VSS T4 P1 P2 e4 e4b v4 v4b integrator1_trimbit

* Set units of weight 1 to 8 take REFN on the plus side and REFP on the minus side in phase 2, so
* code +1 adds +0.75 mV at the input. The 16-unit is wired the other way round (weight -16).
Xtsp0 VDD VSS btp0 REFN VCM e0 e0b v0 v0b integrator1_trimswitch
Xtsp1 VDD VSS btp1 REFN VCM e1 e1b v1 v1b integrator1_trimswitch
Xtsp2 VDD VSS btp2 REFN VCM e2 e2b v2 v2b integrator1_trimswitch
Xtsp3 VDD VSS btp3 REFN VCM e3 e3b v3 v3b integrator1_trimswitch
Xtsp4 VDD VSS btp4 REFP VCM e4 e4b v4 v4b integrator1_trimswitch
Xtsn0 VDD VSS btn0 REFP VCM e0 e0b v0 v0b integrator1_trimswitch
Xtsn1 VDD VSS btn1 REFP VCM e1 e1b v1 v1b integrator1_trimswitch
Xtsn2 VDD VSS btn2 REFP VCM e2 e2b v2 v2b integrator1_trimswitch
Xtsn3 VDD VSS btn3 REFP VCM e3 e3b v3 v3b integrator1_trimswitch
Xtsn4 VDD VSS btn4 REFN VCM e4 e4b v4 v4b integrator1_trimswitch

* trim units, 1.15 um squares on the Cdac1 top plate
XCtp0_0 tpp btp0 cap_cmim w=1.15u l=1.15u
XCtp1_0 tpp btp1 cap_cmim w=1.15u l=1.15u
XCtp1_1 tpp btp1 cap_cmim w=1.15u l=1.15u
XCtp2_0 tpp btp2 cap_cmim w=1.15u l=1.15u
XCtp2_1 tpp btp2 cap_cmim w=1.15u l=1.15u
XCtp2_2 tpp btp2 cap_cmim w=1.15u l=1.15u
XCtp2_3 tpp btp2 cap_cmim w=1.15u l=1.15u
XCtp3_0 tpp btp3 cap_cmim w=1.15u l=1.15u
XCtp3_1 tpp btp3 cap_cmim w=1.15u l=1.15u
XCtp3_2 tpp btp3 cap_cmim w=1.15u l=1.15u
XCtp3_3 tpp btp3 cap_cmim w=1.15u l=1.15u
XCtp3_4 tpp btp3 cap_cmim w=1.15u l=1.15u
XCtp3_5 tpp btp3 cap_cmim w=1.15u l=1.15u
XCtp3_6 tpp btp3 cap_cmim w=1.15u l=1.15u
XCtp3_7 tpp btp3 cap_cmim w=1.15u l=1.15u
XCtp4_0 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtp4_1 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtp4_2 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtp4_3 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtp4_4 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtp4_5 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtp4_6 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtp4_7 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtp4_8 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtp4_9 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtp4_10 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtp4_11 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtp4_12 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtp4_13 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtp4_14 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtp4_15 tpp btp4 cap_cmim w=1.15u l=1.15u
XCtn0_0 tpn btn0 cap_cmim w=1.15u l=1.15u
XCtn1_0 tpn btn1 cap_cmim w=1.15u l=1.15u
XCtn1_1 tpn btn1 cap_cmim w=1.15u l=1.15u
XCtn2_0 tpn btn2 cap_cmim w=1.15u l=1.15u
XCtn2_1 tpn btn2 cap_cmim w=1.15u l=1.15u
XCtn2_2 tpn btn2 cap_cmim w=1.15u l=1.15u
XCtn2_3 tpn btn2 cap_cmim w=1.15u l=1.15u
XCtn3_0 tpn btn3 cap_cmim w=1.15u l=1.15u
XCtn3_1 tpn btn3 cap_cmim w=1.15u l=1.15u
XCtn3_2 tpn btn3 cap_cmim w=1.15u l=1.15u
XCtn3_3 tpn btn3 cap_cmim w=1.15u l=1.15u
XCtn3_4 tpn btn3 cap_cmim w=1.15u l=1.15u
XCtn3_5 tpn btn3 cap_cmim w=1.15u l=1.15u
XCtn3_6 tpn btn3 cap_cmim w=1.15u l=1.15u
XCtn3_7 tpn btn3 cap_cmim w=1.15u l=1.15u
XCtn4_0 tpn btn4 cap_cmim w=1.15u l=1.15u
XCtn4_1 tpn btn4 cap_cmim w=1.15u l=1.15u
XCtn4_2 tpn btn4 cap_cmim w=1.15u l=1.15u
XCtn4_3 tpn btn4 cap_cmim w=1.15u l=1.15u
XCtn4_4 tpn btn4 cap_cmim w=1.15u l=1.15u
XCtn4_5 tpn btn4 cap_cmim w=1.15u l=1.15u
XCtn4_6 tpn btn4 cap_cmim w=1.15u l=1.15u
XCtn4_7 tpn btn4 cap_cmim w=1.15u l=1.15u
XCtn4_8 tpn btn4 cap_cmim w=1.15u l=1.15u
XCtn4_9 tpn btn4 cap_cmim w=1.15u l=1.15u
XCtn4_10 tpn btn4 cap_cmim w=1.15u l=1.15u
XCtn4_11 tpn btn4 cap_cmim w=1.15u l=1.15u
XCtn4_12 tpn btn4 cap_cmim w=1.15u l=1.15u
XCtn4_13 tpn btn4 cap_cmim w=1.15u l=1.15u
XCtn4_14 tpn btn4 cap_cmim w=1.15u l=1.15u
XCtn4_15 tpn btn4 cap_cmim w=1.15u l=1.15u

* wire loads
Cw_sp sp VSS 10f
Cw_sn sn VSS 10f
Cw_tpp tpp VSS 15f
Cw_tpn tpn VSS 15f
Cw_bsp bsp VSS 15f
Cw_bsn bsn VSS 15f
Cw_bdp bdp VSS 15f
Cw_bdn bdn VSS 15f
Cw_outp OUTP VSS 20f
Cw_outn OUTN VSS 20f
.ends integrator1

* one trim bit: reference in phase 2 when set, VCM otherwise
.subckt integrator1_trimbit VDD VSS T P1 P2 REF REFB CM CMB
XMnand_a REFB P2 mid VSS sg13_lv_nmos w=0.3u l=0.5u
XMnand_b mid T VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMnand_c REFB P2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMnand_d REFB T VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMinv1_n REF REFB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMinv1_p REF REFB VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMinv2_n TB T VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMinv2_p TB T VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMnor_a CMB P1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMnor_b CMB TB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMnor_c CMB P1 pmid VDD sg13_lv_pmos w=0.6u l=0.5u
XMnor_d pmid TB VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMinv3_n CM CMB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMinv3_p CM CMB VDD VDD sg13_lv_pmos w=0.6u l=0.5u
.ends integrator1_trimbit

* one trim bottom plate: a transmission gate to its reference and one to VCM
.subckt integrator1_trimswitch VDD VSS B REF VCM EN ENB CM CMB
XMrn B EN REF VSS sg13_lv_nmos w=0.3u l=0.13u
XMrp B ENB REF VDD sg13_lv_pmos w=0.6u l=0.13u
XMcn B CM VCM VSS sg13_lv_nmos w=0.3u l=0.13u
XMcp B CMB VCM VDD sg13_lv_pmos w=0.6u l=0.13u
.ends integrator1_trimswitch
