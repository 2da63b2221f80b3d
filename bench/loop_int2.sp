* loop_int2: differential loop gain of the second integrator in its phase-2 network, on the cell itself
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/integrator2.spice
.include ../cells/comparator.spice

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

* phase 2 held, y = +1, reset off
Vhi hi 0 {vdd}
Vlo lo 0 0

Xint2 vdd 0 vcm vcm outp outn refp refn vcm vcmi iref lo hi lo hi hi lo hi lo
+ hi lo lo hi lo hi sp sn gate_p gate_n cm cm integrator2

* loop broken between the summing nodes and the OTA's gates: the summing node returns, the gate
* is driven
Vbreak_n gate_n sn dc 0 ac 0.5
Vbreak_p gate_p sp dc 0 ac -0.5

* output load in phase 2: the comparator with its strobe low, and wire
Xcomp vdd 0 outp outn lo lo bs bsb comparator
Cw_outp outp 0 15f
Cw_outn outn 0 15f

* DC operating point only: the summing nodes are servoed to V_CMI plus or minus half the output
* difference, and the CMFB node to its balance value, each through an inductor. At 100 Hz and above
* the inductors are open, and the loop is that of the circuit.
Edm_p dm_p 0 vol='v(vcmi) + (v(outp) - v(outn)) / 2'
Ldc_p dm_p sp 1G
Edm_n dm_n 0 vol='v(vcmi) - (v(outp) - v(outn)) / 2'
Ldc_n dm_n sn 1G
Ecm cm_dc 0 vol='v(vcmi) + (v(outp) + v(outn)) / 2 - v(vcm)'
Ldc_cm cm_dc cm 1G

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
