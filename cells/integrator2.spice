* integrator2: second integrator scaled by 1/3, Cs2 = 700 fF, Cdac2 = 200 fF, Ci2 = 600 fF
.subckt integrator2 VDD VSS INP INN OUTP OUTN REFP REFN VCM VCMI IREF P1 P1B P1A P1AB P2 P2B P2A P2AB
+ DP DPB DN DNB RST RSTB SP SN GP GN CMS CMG

* amplifier
* The OTA's gates GP and GN are pins apart from the summing nodes SP and SN, and so are the CMFB's
* sensed node CMS and the gate CMG of its pair. The level above joins each pair with one short strap,
* and the loop benches break the loops there.
Xota VDD VSS GN GP OUTP OUTN IREF VCMI VCM P1 P1B P2 P2B RST CMS CMG ota

* sampling capacitors, 7 units of 100 fF a side
XCsp1 tpp bsp cap_cmim w=8.1u l=8.1u $ 100 fF unit, 7 for Cs2
XCsp2 tpp bsp cap_cmim w=8.1u l=8.1u $ 100 fF unit, 7 for Cs2
XCsp3 tpp bsp cap_cmim w=8.1u l=8.1u $ 100 fF unit, 7 for Cs2
XCsp4 tpp bsp cap_cmim w=8.1u l=8.1u $ 100 fF unit, 7 for Cs2
XCsp5 tpp bsp cap_cmim w=8.1u l=8.1u $ 100 fF unit, 7 for Cs2
XCsp6 tpp bsp cap_cmim w=8.1u l=8.1u $ 100 fF unit, 7 for Cs2
XCsp7 tpp bsp cap_cmim w=8.1u l=8.1u $ 100 fF unit, 7 for Cs2
XCsn1 tpn bsn cap_cmim w=8.1u l=8.1u $ 100 fF unit, 7 for Cs2
XCsn2 tpn bsn cap_cmim w=8.1u l=8.1u $ 100 fF unit, 7 for Cs2
XCsn3 tpn bsn cap_cmim w=8.1u l=8.1u $ 100 fF unit, 7 for Cs2
XCsn4 tpn bsn cap_cmim w=8.1u l=8.1u $ 100 fF unit, 7 for Cs2
XCsn5 tpn bsn cap_cmim w=8.1u l=8.1u $ 100 fF unit, 7 for Cs2
XCsn6 tpn bsn cap_cmim w=8.1u l=8.1u $ 100 fF unit, 7 for Cs2
XCsn7 tpn bsn cap_cmim w=8.1u l=8.1u $ 100 fF unit, 7 for Cs2

* DAC capacitors, 2 units a side
XCdp1 tpp bdp cap_cmim w=8.1u l=8.1u $ 100 fF unit, 2 for Cdac2
XCdp2 tpp bdp cap_cmim w=8.1u l=8.1u $ 100 fF unit, 2 for Cdac2
XCdn1 tpn bdn cap_cmim w=8.1u l=8.1u $ 100 fF unit, 2 for Cdac2
XCdn2 tpn bdn cap_cmim w=8.1u l=8.1u $ 100 fF unit, 2 for Cdac2

* integrating capacitors, 6 units a side
XCip1 SP OUTP cap_cmim w=8.1u l=8.1u $ 100 fF unit, 6 for Ci2
XCip2 SP OUTP cap_cmim w=8.1u l=8.1u $ 100 fF unit, 6 for Ci2
XCip3 SP OUTP cap_cmim w=8.1u l=8.1u $ 100 fF unit, 6 for Ci2
XCip4 SP OUTP cap_cmim w=8.1u l=8.1u $ 100 fF unit, 6 for Ci2
XCip5 SP OUTP cap_cmim w=8.1u l=8.1u $ 100 fF unit, 6 for Ci2
XCip6 SP OUTP cap_cmim w=8.1u l=8.1u $ 100 fF unit, 6 for Ci2
XCin1 SN OUTN cap_cmim w=8.1u l=8.1u $ 100 fF unit, 6 for Ci2
XCin2 SN OUTN cap_cmim w=8.1u l=8.1u $ 100 fF unit, 6 for Ci2
XCin3 SN OUTN cap_cmim w=8.1u l=8.1u $ 100 fF unit, 6 for Ci2
XCin4 SN OUTN cap_cmim w=8.1u l=8.1u $ 100 fF unit, 6 for Ci2
XCin5 SN OUTN cap_cmim w=8.1u l=8.1u $ 100 fF unit, 6 for Ci2
XCin6 SN OUTN cap_cmim w=8.1u l=8.1u $ 100 fF unit, 6 for Ci2

* top-plate switches, NMOS at V_CMI
XMtpk_p tpp P1A VCMI VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, parks at V_CMI
XMtpk_n tpn P1A VCMI VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, parks at V_CMI
XMtsum_p tpp P2A SP VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, no Vds when off
XMtsum_n tpn P2A SN VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, no Vds when off

* input sampling, bottom plates
XMinp_n bsp P1 INP VSS sg13_lv_nmos w=0.5u l=0.13u $ settles in ns at slow_cold
XMinp_p bsp P1B INP VDD sg13_lv_pmos w=1u l=0.13u $ twice n, mid-rail at slow_cold
XMinn_n bsn P1 INN VSS sg13_lv_nmos w=0.5u l=0.13u $ settles in ns at slow_cold
XMinn_p bsn P1B INN VDD sg13_lv_pmos w=1u l=0.13u $ twice n, mid-rail at slow_cold
XMscm_pn bsp P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u $ settles in ns at slow_cold
XMscm_pp bsp P2B VCM VDD sg13_lv_pmos w=1u l=0.13u $ twice n, mid-rail at slow_cold
XMscm_nn bsn P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u $ settles in ns at slow_cold
XMscm_np bsn P2B VCM VDD sg13_lv_pmos w=1u l=0.13u $ twice n, mid-rail at slow_cold

* DAC bottom plates
XMdcm_pn bdp P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u $ settles in ns at slow_cold
XMdcm_pp bdp P1B VCM VDD sg13_lv_pmos w=1u l=0.13u $ twice n, mid-rail at slow_cold
XMdcm_nn bdn P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u $ settles in ns at slow_cold
XMdcm_np bdn P1B VCM VDD sg13_lv_pmos w=1u l=0.13u $ twice n, mid-rail at slow_cold
XMdrp_pn bdp DP REFP VSS sg13_lv_nmos w=0.5u l=0.13u $ settles in ns at slow_cold
XMdrp_pp bdp DPB REFP VDD sg13_lv_pmos w=1u l=0.13u $ twice n, mid-rail at slow_cold
XMdrn_pn bdp DN REFN VSS sg13_lv_nmos w=0.5u l=0.13u $ settles in ns at slow_cold
XMdrn_pp bdp DNB REFN VDD sg13_lv_pmos w=1u l=0.13u $ twice n, mid-rail at slow_cold
XMdrp_nn bdn DN REFP VSS sg13_lv_nmos w=0.5u l=0.13u $ settles in ns at slow_cold
XMdrp_np bdn DNB REFP VDD sg13_lv_pmos w=1u l=0.13u $ twice n, mid-rail at slow_cold
XMdrn_nn bdn DP REFN VSS sg13_lv_nmos w=0.5u l=0.13u $ settles in ns at slow_cold
XMdrn_np bdn DPB REFN VDD sg13_lv_pmos w=1u l=0.13u $ twice n, mid-rail at slow_cold

* clear: summing nodes to V_CMI, outputs to VCM
XMclr_sp SP RST VCMI VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, no Vds when off
XMclr_sn SN RST VCMI VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, no Vds when off
XMclr_opn OUTP RST VCM VSS sg13_lv_nmos w=1u l=0.13u $ holds output against nA
XMclr_opp OUTP RSTB VCM VDD sg13_lv_pmos w=2u l=0.13u $ holds output against nA
XMclr_onn OUTN RST VCM VSS sg13_lv_nmos w=1u l=0.13u $ holds output against nA
XMclr_onp OUTN RSTB VCM VDD sg13_lv_pmos w=2u l=0.13u $ holds output against nA

* wire loads
Cw_sp SP VSS 5f
Cw_sn SN VSS 5f
Cw_tpp tpp VSS 5f
Cw_tpn tpn VSS 5f
Cw_bsp bsp VSS 5f
Cw_bsn bsn VSS 5f
Cw_bdp bdp VSS 5f
Cw_bdn bdn VSS 5f
Cw_outp OUTP VSS 15f
Cw_outn OUTN VSS 15f
.ends integrator2
