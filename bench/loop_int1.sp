* loop_int1: differential loop gain of the first integrator in its phase-2 network, on the cell itself
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/ota1.spice
.include ../cells/integrator1.spice
.param phase=0
.include loop_fixture.spi
.include int2_input.spi

* bias; the other OTA's reference is a PMOS diode
Xbias vdd 0 iref iref_other vcmi bias
XMother iref_other iref_other vdd vdd sg13_lv_pmos w=2u l=2u

* phase 2, y = +1, trim code 0: Cs1, Cdac1 and the idle trim array join the summing node
Xint1 vdd 0 vcm vcm outp outn refp refn vcm vcmi iref p1 p1b p1 p1b p2 p2b p2 p2b
+ p2 p2b lo hi lo hi lo lo lo lo lo ch chb chn chbn sp sn cp cn gate_p gate_n cms cms integrator1

* loop broken between the input chopper and the OTA's gates, by a voltage and then by a current
Vbreak_n gate_n cn dc 0 ac 0.5
Vbreak_p gate_p cp dc 0 ac -0.5
Iinject_n 0 cn dc 0 ac 0
Iinject_p cp 0 dc 0 ac 0

* output load: the second integrator's input branches, switched to VCM in phase 2, and wire
Xnext_p outp vcm vcmi p1 p1b p2 p2b vdd 0 int2_input
Xnext_n outn vcm vcmi p1 p1b p2 p2b vdd 0 int2_input
Cw_outp outp 0 20f
Cw_outn outn 0 20f

.options method=gear reltol=1e-4
.control
* chopper straight (1), then crossed (0)
foreach state 1 0
  alter vchop dc=$state
  alter vbreak_n acmag=0.5
  alter vbreak_p acmag=-0.5
  alter iinject_n acmag=0
  alter iinject_p acmag=0
  op
  ac dec 20 100 100meg
  let returned = v(cn) - v(cp)
  let driven = v(gate_n) - v(gate_p)
  wrdata loop_chop$state{}_voltage.dat returned driven

  alter vbreak_n acmag=0
  alter vbreak_p acmag=0
  alter iinject_n acmag=0.5
  alter iinject_p acmag=0.5
  ac dec 20 100 100meg
  let current = i(vbreak_p) - i(vbreak_n)
  wrdata loop_chop$state{}_current.dat current
end
.endc
.end
