* One side of the second integrator's input branch, the first integrator's load in either phase.
.subckt int2_input IN VCM VCMI P1 P1B P2 P2B VDD VSS
XMsample_n IN P1 bottom VSS sg13_lv_nmos w=0.5u l=0.13u
XMsample_p IN P1B bottom VDD sg13_lv_pmos w=1u l=0.13u
XMcm_n bottom P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u
XMcm_p bottom P2B VCM VDD sg13_lv_pmos w=1u l=0.13u
XCs1 top bottom cap_cmim w=8.1u l=8.1u
XCs2 top bottom cap_cmim w=8.1u l=8.1u
XCs3 top bottom cap_cmim w=8.1u l=8.1u
XCs4 top bottom cap_cmim w=8.1u l=8.1u
XCs5 top bottom cap_cmim w=8.1u l=8.1u
XCs6 top bottom cap_cmim w=8.1u l=8.1u
XCs7 top bottom cap_cmim w=8.1u l=8.1u

* The top plate parks at V_CMI in phase 1 and joins the second summing node, also at V_CMI, in phase 2.
XMpark top P1 VCMI VSS sg13_lv_nmos w=0.3u l=0.13u
XMsum top P2 VCMI VSS sg13_lv_nmos w=0.3u l=0.13u
Cw_bottom bottom VSS 5f
Cw_top top VSS 5f
.ends int2_input
