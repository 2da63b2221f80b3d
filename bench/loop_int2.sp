* loop_int2: differential loop gain of the second integrator in its phase-2 network, on the cell itself
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/integrator2.spice
.include ../cells/comparator.spice
.param phase=0
.include loop_fixture.spi

* bias; the other OTA's reference is a PMOS diode
Xbias vdd 0 iref_other iref vcmi bias
XMother iref_other iref_other vdd vdd sg13_lv_pmos w=2u l=2u

* phase 2, y = +1: Cs2 and Cdac2 join the summing node
Xint2 vdd 0 vcm vcm outp outn refp refn vcm vcmi iref p1 p1b p1 p1b p2 p2b p2 p2b
+ p2 p2b lo hi lo hi sp sn gate_p gate_n cms cms integrator2

* loop broken between the summing nodes and the OTA's gates, by a voltage and then by a current
Vbreak_n gate_n sn dc 0 ac 0.5
Vbreak_p gate_p sp dc 0 ac -0.5
Iinject_n 0 sn dc 0 ac 0
Iinject_p sp 0 dc 0 ac 0

* output load: the comparator, its strobe low in phase 2, and wire
Xcomp vdd 0 outp outn p1 lo bs bsb comparator
Cw_outp outp 0 15f
Cw_outn outn 0 15f

.options method=gear reltol=1e-4
.control
op
ac dec 20 100 100meg
let returned = v(sn) - v(sp)
let driven = v(gate_n) - v(gate_p)
wrdata loop_voltage.dat returned driven

alter vbreak_n acmag=0
alter vbreak_p acmag=0
alter iinject_n acmag=0.5
alter iinject_p acmag=0.5
ac dec 20 100 100meg
let current = i(vbreak_p) - i(vbreak_n)
wrdata loop_current.dat current
.endc
.end
