* integrator1: first integrator, chopped OTA, Cs1 = Cdac1 = 1.91 pF, Ci1 = 7 Cs1, 5-bit trim on the Cdac1 top plate
.subckt integrator1 VDD VSS INP INN OUTP OUTN REFP REFN VCM VCMI IREF P1 P1B P1A P1AB P2 P2B P2A P2AB
+ DP DPB DN DNB RST RSTB T0 T1 T2 T3 T4 CH CHB CHN CHBN SP SN CP CN GP GN CMS CMG

* amplifier
* The input chopper's outputs CP and CN are pins apart from the OTA's gates GP and GN, and so are the
* CMFB's sensed node CMS and the gate CMG of its pair. The level above joins each pair with one
* short strap, and the loop benches break the loops there.
Xota VDD VSS GN GP oap oan IREF VCMI VCM P1 P1B P2 P2B RST CMS CMG ota1

* input chopper, NMOS at V_CMI
* Straight while CH is high, crossed while CHB is high. Either way Ci1 runs from SP to OUTP, so the
* loop keeps its sign, and the OTA's offset and flicker reach the charge balance at fs/2.
XMci_pp SP CH CP VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, little injection
XMci_np SN CHB CP VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, little injection
XMci_nn SN CH CN VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, little injection
XMci_pn SP CHB CN VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, little injection

* output chopper, transmission gates at VCM
XMco_ppn oap CH OUTP VSS sg13_lv_nmos w=2u l=0.13u $ pole far above unity gain
XMco_ppp oap CHN OUTP VDD sg13_lv_pmos w=4u l=0.13u $ twice n, mid-rail at slow_cold
XMco_nnn oan CH OUTN VSS sg13_lv_nmos w=2u l=0.13u $ pole far above unity gain
XMco_nnp oan CHN OUTN VDD sg13_lv_pmos w=4u l=0.13u $ twice n, mid-rail at slow_cold
XMco_pnn oap CHB OUTN VSS sg13_lv_nmos w=2u l=0.13u $ pole far above unity gain
XMco_pnp oap CHBN OUTN VDD sg13_lv_pmos w=4u l=0.13u $ twice n, mid-rail at slow_cold
XMco_npn oan CHB OUTP VSS sg13_lv_nmos w=2u l=0.13u $ pole far above unity gain
XMco_npp oan CHBN OUTP VDD sg13_lv_pmos w=4u l=0.13u $ twice n, mid-rail at slow_cold

* output load, across the outputs, one MIM each way
* The outputs' noise above the loop's unity-gain frequency is the class-AB stage's and Rz's, and
* the capacitance on the outputs sets how much of it the top plates take away.
XClp OUTP OUTN cap_cmim w=36.5u l=36.5u $ 2 pF
XCln OUTN OUTP cap_cmim w=36.5u l=36.5u $ 2 pF

* sampling capacitors, one unit each
XCsp tpp bsp cap_cmim w=35.6u l=35.6u $ 1.91 pF, one drawn trim unit a 0.75 mV step
XCsn tpn bsn cap_cmim w=35.6u l=35.6u $ 1.91 pF, one drawn trim unit a 0.75 mV step

* DAC capacitors, one unit each
XCdp tpp bdp cap_cmim w=35.6u l=35.6u $ same unit as Cs1
XCdn tpn bdn cap_cmim w=35.6u l=35.6u $ same unit as Cs1

* integrating capacitors, seven units a side
XCip1 SP OUTP cap_cmim w=35.6u l=35.6u $ unit of Ci1 = 7 Cs1
XCip2 SP OUTP cap_cmim w=35.6u l=35.6u $ unit of Ci1 = 7 Cs1
XCip3 SP OUTP cap_cmim w=35.6u l=35.6u $ unit of Ci1 = 7 Cs1
XCip4 SP OUTP cap_cmim w=35.6u l=35.6u $ unit of Ci1 = 7 Cs1
XCip5 SP OUTP cap_cmim w=35.6u l=35.6u $ unit of Ci1 = 7 Cs1
XCip6 SP OUTP cap_cmim w=35.6u l=35.6u $ unit of Ci1 = 7 Cs1
XCip7 SP OUTP cap_cmim w=35.6u l=35.6u $ unit of Ci1 = 7 Cs1
XCin1 SN OUTN cap_cmim w=35.6u l=35.6u $ unit of Ci1 = 7 Cs1
XCin2 SN OUTN cap_cmim w=35.6u l=35.6u $ unit of Ci1 = 7 Cs1
XCin3 SN OUTN cap_cmim w=35.6u l=35.6u $ unit of Ci1 = 7 Cs1
XCin4 SN OUTN cap_cmim w=35.6u l=35.6u $ unit of Ci1 = 7 Cs1
XCin5 SN OUTN cap_cmim w=35.6u l=35.6u $ unit of Ci1 = 7 Cs1
XCin6 SN OUTN cap_cmim w=35.6u l=35.6u $ unit of Ci1 = 7 Cs1
XCin7 SN OUTN cap_cmim w=35.6u l=35.6u $ unit of Ci1 = 7 Cs1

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

* trim bottom-plate drivers, shared by every set unit
* Node trefn takes REFN in phase 2 and trefp REFP, both VCM in phase 1. The code only steers
* each unit to its driver or to VCM, so the bit switches never toggle with the phases.
XMtn_rn trefn P2 REFN VSS sg13_lv_nmos w=0.5u l=0.13u $ settles in ns at slow_cold
XMtn_rp trefn P2B REFN VDD sg13_lv_pmos w=1u l=0.13u $ twice n, mid-rail at slow_cold
XMtn_cn trefn P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u $ settles in ns at slow_cold
XMtn_cp trefn P1B VCM VDD sg13_lv_pmos w=1u l=0.13u $ twice n, mid-rail at slow_cold
XMtp_rn trefp P2 REFP VSS sg13_lv_nmos w=0.5u l=0.13u $ settles in ns at slow_cold
XMtp_rp trefp P2B REFP VDD sg13_lv_pmos w=1u l=0.13u $ twice n, mid-rail at slow_cold
XMtp_cn trefp P1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u $ settles in ns at slow_cold
XMtp_cp trefp P1B VCM VDD sg13_lv_pmos w=1u l=0.13u $ twice n, mid-rail at slow_cold

* code inverters
XMti0_n tb0 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ long, little leakage
XMti0_p tb0 T0 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ long, little leakage
XMti1_n tb1 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ long, little leakage
XMti1_p tb1 T1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ long, little leakage
XMti2_n tb2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ long, little leakage
XMti2_p tb2 T2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ long, little leakage
XMti3_n tb3 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ long, little leakage
XMti3_p tb3 T3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ long, little leakage
XMti4_n tb4 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ long, little leakage
XMti4_p tb4 T4 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ long, little leakage

* Set units of weight 1 to 8 take REFN on the plus side and REFP on the minus side in phase 2, so
* code +1 adds +0.75 mV at the input. The 16-unit is wired the other way round (weight -16).
Xtsp0 VDD VSS btp0 trefn VCM T0 tb0 integrator1_trimswitch $ bit switches
Xtsp1 VDD VSS btp1 trefn VCM T1 tb1 integrator1_trimswitch $ bit switches
Xtsp2 VDD VSS btp2 trefn VCM T2 tb2 integrator1_trimswitch $ bit switches
Xtsp3 VDD VSS btp3 trefn VCM T3 tb3 integrator1_trimswitch $ bit switches
Xtsp4 VDD VSS btp4 trefp VCM T4 tb4 integrator1_trimswitch $ bit switches
Xtsn0 VDD VSS btn0 trefp VCM T0 tb0 integrator1_trimswitch $ bit switches
Xtsn1 VDD VSS btn1 trefp VCM T1 tb1 integrator1_trimswitch $ bit switches
Xtsn2 VDD VSS btn2 trefp VCM T2 tb2 integrator1_trimswitch $ bit switches
Xtsn3 VDD VSS btn3 trefp VCM T3 tb3 integrator1_trimswitch $ bit switches
Xtsn4 VDD VSS btn4 trefn VCM T4 tb4 integrator1_trimswitch $ bit switches

* trim units, 1.15 um squares on the Cdac1 top plate
XCtp0_0 tpp btp0 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp1_0 tpp btp1 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp1_1 tpp btp1 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp2_0 tpp btp2 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp2_1 tpp btp2 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp2_2 tpp btp2 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp2_3 tpp btp2 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp3_0 tpp btp3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp3_1 tpp btp3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp3_2 tpp btp3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp3_3 tpp btp3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp3_4 tpp btp3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp3_5 tpp btp3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp3_6 tpp btp3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp3_7 tpp btp3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_0 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_1 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_2 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_3 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_4 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_5 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_6 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_7 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_8 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_9 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_10 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_11 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_12 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_13 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_14 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtp4_15 tpp btp4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn0_0 tpn btn0 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn1_0 tpn btn1 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn1_1 tpn btn1 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn2_0 tpn btn2 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn2_1 tpn btn2 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn2_2 tpn btn2 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn2_3 tpn btn2 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn3_0 tpn btn3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn3_1 tpn btn3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn3_2 tpn btn3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn3_3 tpn btn3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn3_4 tpn btn3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn3_5 tpn btn3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn3_6 tpn btn3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn3_7 tpn btn3 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_0 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_1 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_2 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_3 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_4 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_5 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_6 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_7 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_8 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_9 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_10 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_11 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_12 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_13 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_14 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
XCtn4_15 tpn btn4 cap_cmim w=1.15u l=1.15u $ unit, above MIM.f area
.ends integrator1

* one trim bottom plate: to its driver when set, to VCM when idle
.subckt integrator1_trimswitch VDD VSS B DRIVE VCM T TB
XMdn B T DRIVE VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, 2 fF units
XMdp B TB DRIVE VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum, 2 fF units
XMcn B TB VCM VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, 2 fF units
XMcp B T VCM VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum, 2 fF units
.ends integrator1_trimswitch
