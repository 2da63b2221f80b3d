* loop_int2: differential loop gain of the second integrator's OTA in its phase-2 network
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/ota.spice

.param vdd=1.2

* supply, bias and bench references; the other OTA's reference is a PMOS diode
Vdd vdd 0 {vdd}
Xbias vdd 0 iref_other iref vcmi bias
XMother iref_other iref_other vdd vdd sg13_lv_pmos w=2u l=2u
Vrefp refp_source 0 0.8
Rrefp refp_source refp 200
Crefp refp 0 100n
Vrefn refn_source 0 0.3
Rrefn refn_source refn 200
Crefn refn 0 100n
Vvcm vcm_source 0 0.55
Rvcm vcm_source vcm 200
Cvcm vcm 0 100n

* phase 2 held, y = +1
Vp2 p2 0 {vdd}
Vp1 p1 0 0

Xota vdd 0 gate_n gate_p outp outn iref vcmi vcm p1 vdd p2 0 0 ota

* loop broken at the OTA inputs: the summing node returns, the OTA input is driven
Vbreak_n gate_n sn dc 0 ac 0.5
Vbreak_p gate_p sp dc 0 ac -0.5

* plus side of the phase-2 network: Cs2 and Cdac2 on the top plate, Ci2 to the output
XCsp tpp bsp cap_cmim w=8.1u l=8.1u m=7
XCdp tpp bdp cap_cmim w=8.1u l=8.1u m=2
XCip sp outp cap_cmim w=8.1u l=8.1u m=6
XMtsum_p tpp vdd sp 0 sg13_lv_nmos w=0.3u l=0.13u
XMtpk_p tpp 0 vcmi 0 sg13_lv_nmos w=0.3u l=0.13u
XMscm_pn bsp vdd vcm 0 sg13_lv_nmos w=0.5u l=0.13u
XMscm_pp bsp 0 vcm vdd sg13_lv_pmos w=1u l=0.13u
XMdrp_pn bdp vdd refp 0 sg13_lv_nmos w=0.5u l=0.13u
XMdrp_pp bdp 0 refp vdd sg13_lv_pmos w=1u l=0.13u
XMclr_sp sp 0 vcmi 0 sg13_lv_nmos w=0.3u l=0.13u
Cw_sp sp 0 5f
Cw_tpp tpp 0 5f
Cw_bsp bsp 0 5f
Cw_bdp bdp 0 5f

* minus side
XCsn tpn bsn cap_cmim w=8.1u l=8.1u m=7
XCdn tpn bdn cap_cmim w=8.1u l=8.1u m=2
XCin sn outn cap_cmim w=8.1u l=8.1u m=6
XMtsum_n tpn vdd sn 0 sg13_lv_nmos w=0.3u l=0.13u
XMtpk_n tpn 0 vcmi 0 sg13_lv_nmos w=0.3u l=0.13u
XMscm_nn bsn vdd vcm 0 sg13_lv_nmos w=0.5u l=0.13u
XMscm_np bsn 0 vcm vdd sg13_lv_pmos w=1u l=0.13u
XMdrn_nn bdn vdd refn 0 sg13_lv_nmos w=0.5u l=0.13u
XMdrn_np bdn 0 refn vdd sg13_lv_pmos w=1u l=0.13u
XMclr_sn sn 0 vcmi 0 sg13_lv_nmos w=0.3u l=0.13u
Cw_sn sn 0 5f
Cw_tpn tpn 0 5f
Cw_bsn bsn 0 5f
Cw_bdn bdn 0 5f

* output load in phase 2: clear switches, the comparator's input pair and wire
XMclr_opn outp 0 vcm 0 sg13_lv_nmos w=1u l=0.13u
XMclr_opp outp vdd vcm vdd sg13_lv_pmos w=2u l=0.13u
XMclr_onn outn 0 vcm 0 sg13_lv_nmos w=1u l=0.13u
XMclr_onp outn vdd vcm vdd sg13_lv_pmos w=2u l=0.13u
XMcomp_p cmp_d outp cmp_s 0 sg13_lv_nmos w=4u l=0.5u ng=2
XMcomp_n cmp_d outn cmp_s 0 sg13_lv_nmos w=4u l=0.5u ng=2
Vcmp_d cmp_d 0 {vdd}
Vcmp_s cmp_s 0 0
Cw_outp outp 0 30f
Cw_outn outn 0 30f

* DC operating point only: the summing nodes are servoed to V_CMI plus or minus half the output
* difference, and the CMFB node to its balance value, each through an inductor. At 100 Hz and above
* the inductors are open, and the loop is that of the circuit.
Edm_p dm_p 0 vol='v(vcmi) + (v(outp) - v(outn)) / 2'
Ldc_p dm_p sp 1G
Edm_n dm_n 0 vol='v(vcmi) - (v(outp) - v(outn)) / 2'
Ldc_n dm_n sn 1G
Ecm cm_dc 0 vol='v(vcmi) + (v(outp) + v(outn)) / 2 - v(vcm)'
Ldc_cm cm_dc xota.cm 1G

.options method=gear reltol=1e-4
.control
op
ac dec 20 100 100meg
let ret = v(sn) - v(sp)
let drive = v(gate_n) - v(gate_p)
let loop = -ret / drive
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac gain_100hz_db find loop_db at=100
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg at=ugf_hz
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end
