* Supply, bench references, held phases and DC servos of the loop benches, whose deck sets phase
.param vdd=1.2

* supply and bench references
Vdd vdd 0 {vdd}
Vrefp refp_source 0 0.8
Rrefp refp_source refp 200
Crefp refp 0 100n
Vrefn refn_source 0 0.3
Rrefn refn_source refn 200
Crefn refn 0 100n
Vvcm vcm_source 0 0.55
Rvcm vcm_source vcm 200
Cvcm vcm 0 100n

* held phases, y = +1, reset off
* v(phase) is 1 in phase 1 and 0 in phase 2, so a deck changes phase with one alter and no reload.
* The advanced phases and the DAC switch drivers follow their main phases.
Vphase phase 0 {phase}
Ep1 p1 0 vol='v(vdd) * v(phase)'
Ep1b p1b 0 vol='v(vdd) * (1 - v(phase))'
Ep2 p2 0 vol='v(vdd) * (1 - v(phase))'
Ep2b p2b 0 vol='v(vdd) * v(phase)'
Vhi hi 0 {vdd}
Vlo lo 0 0

* held chopper of the first integrator: v(chop) is 1 for straight and 0 for crossed
Vchop chop 0 1
Ech ch 0 vol='v(vdd) * v(chop)'
Echn chn 0 vol='v(vdd) * (1 - v(chop))'
Echb chb 0 vol='v(vdd) * (1 - v(chop))'
Echbn chbn 0 vol='v(vdd) * v(chop)'

* DC operating point only: the summing nodes are servoed to V_CMI plus or minus half the output
* difference, and the CMFB sensed node to its balance value, each through an inductor. At 100 Hz
* and above the inductors are open, and the loops are those of the circuit.
Edm_p dm_p 0 vol='v(vcmi) + (v(outp) - v(outn)) / 2'
Ldc_p dm_p sp 1G
Edm_n dm_n 0 vol='v(vcmi) - (v(outp) - v(outn)) / 2'
Ldc_n dm_n sn 1G
Ecm cm_dc 0 vol='v(vcmi) + (v(outp) + v(outn)) / 2 - v(vcm)'
Ldc_cm cm_dc cms 1G

* Started from zero, the operating point in phase 1 fails or takes a minute of source stepping.
* At slow_cold every stepping method also failed while the bias core was left free, and ngspice
* then took a transient operating point with the outputs near 0.12 V, so the start-up node and the
* core's gates get hints too.
.nodeset v(outp)=0.55 v(outn)=0.55 v(sp)=0.25 v(sn)=0.25 v(cms)=0.25
.nodeset v(xbias.start)={vdd} v(xbias.pgate)={vdd - 0.45} v(xbias.cascode)={vdd - 0.5} v(xbias.ngate)=0.27
