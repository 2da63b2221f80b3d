* integrator2: second integrator scaled by 1/3, Cs2 = 700 fF, Cdac2 = 200 fF, Ci2 = 600 fF
.subckt integrator2 VDD VSS INP INN OUTP OUTN REFP REFN VCM VCMI IREF P1 P1B P1A P1AB P2 P2B P2A P2AB
+ DP DPB DN DNB RST RSTB

* amplifier
Xota VDD VSS sn sp OUTP OUTN IREF VCMI VCM P1 P1B P2 P2B RST ota

* sampling capacitors, 7 units of 100 fF a side
XCsp1 tpp bsp cap_cmim w=8.1u l=8.1u
XCsp2 tpp bsp cap_cmim w=8.1u l=8.1u
XCsp3 tpp bsp cap_cmim w=8.1u l=8.1u
XCsp4 tpp bsp cap_cmim w=8.1u l=8.1u
XCsp5 tpp bsp cap_cmim w=8.1u l=8.1u
XCsp6 tpp bsp cap_cmim w=8.1u l=8.1u
XCsp7 tpp bsp cap_cmim w=8.1u l=8.1u
XCsn1 tpn bsn cap_cmim w=8.1u l=8.1u
XCsn2 tpn bsn cap_cmim w=8.1u l=8.1u
XCsn3 tpn bsn cap_cmim w=8.1u l=8.1u
XCsn4 tpn bsn cap_cmim w=8.1u l=8.1u
XCsn5 tpn bsn cap_cmim w=8.1u l=8.1u
XCsn6 tpn bsn cap_cmim w=8.1u l=8.1u
XCsn7 tpn bsn cap_cmim w=8.1u l=8.1u

* DAC capacitors, 2 units a side
XCdp1 tpp bdp cap_cmim w=8.1u l=8.1u
XCdp2 tpp bdp cap_cmim w=8.1u l=8.1u
XCdn1 tpn bdn cap_cmim w=8.1u l=8.1u
XCdn2 tpn bdn cap_cmim w=8.1u l=8.1u

* integrating capacitors, 6 units a side
XCip1 sp OUTP cap_cmim w=8.1u l=8.1u
XCip2 sp OUTP cap_cmim w=8.1u l=8.1u
XCip3 sp OUTP cap_cmim w=8.1u l=8.1u
XCip4 sp OUTP cap_cmim w=8.1u l=8.1u
XCip5 sp OUTP cap_cmim w=8.1u l=8.1u
XCip6 sp OUTP cap_cmim w=8.1u l=8.1u
XCin1 sn OUTN cap_cmim w=8.1u l=8.1u
XCin2 sn OUTN cap_cmim w=8.1u l=8.1u
XCin3 sn OUTN cap_cmim w=8.1u l=8.1u
XCin4 sn OUTN cap_cmim w=8.1u l=8.1u
XCin5 sn OUTN cap_cmim w=8.1u l=8.1u
XCin6 sn OUTN cap_cmim w=8.1u l=8.1u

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

* wire loads
Cw_sp sp VSS 5f
Cw_sn sn VSS 5f
Cw_tpp tpp VSS 5f
Cw_tpn tpn VSS 5f
Cw_bsp bsp VSS 5f
Cw_bsn bsn VSS 5f
Cw_bdp bdp VSS 5f
Cw_bdn bdn VSS 5f
Cw_outp OUTP VSS 15f
Cw_outn OUTN VSS 15f
.ends integrator2
