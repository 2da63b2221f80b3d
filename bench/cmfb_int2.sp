* cmfb_int2: common-mode loop of the second integrator's OTA through its switched-capacitor CMFB, in phase 2 and in phase 1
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

* differential loop closed
Xint2 vdd 0 vcm vcm outp outn refp refn vcm vcmi iref p1 p1b p1 p1b p2 p2b p2 p2b
+ p2 p2b lo hi lo hi sp sn sp sn cms cmg integrator2

* loop broken between the CMFB's sensed node and the gate of its pair, by a voltage and then by a current
Vbreak cmg cms dc 0 ac 1
Iinject 0 cms dc 0 ac 0

* output load: the comparator, strobed in phase 1, and wire
Xcomp vdd 0 outp outn p1 lo bs bsb comparator
Cw_outp outp 0 15f
Cw_outn outn 0 15f

.options method=gear reltol=1e-4
.control
* phase 2, sense and refresh capacitors joined
op
ac dec 20 100 100meg
let returned = v(cms)
let driven = v(cmg)
wrdata phase2_voltage.dat returned driven
alter vbreak acmag=0
alter iinject acmag=1
ac dec 20 100 100meg
let current = -i(vbreak)
wrdata phase2_current.dat current

* phase 1, refresh capacitors away
alter vphase dc=1
alter vbreak acmag=1
alter iinject acmag=0
ac dec 20 100 100meg
let returned = v(cms)
let driven = v(cmg)
wrdata phase1_voltage.dat returned driven
alter vbreak acmag=0
alter iinject acmag=1
ac dec 20 100 100meg
let current = -i(vbreak)
wrdata phase1_current.dat current
.endc
.end
