* cmfb_int1: common-mode loop of the first integrator's OTA through its switched-capacitor CMFB, in phase 2 and in phase 1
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

* differential loop closed, trim code 0
Xint1 vdd 0 vcm vcm outp outn refp refn vcm vcmi iref p1 p1b p1 p1b p2 p2b p2 p2b
+ p2 p2b lo hi lo hi lo lo lo lo lo ch chb chn chbn sp sn cp cn cp cn cms cmg integrator1

* loop broken between the CMFB's sensed node and the gate of its pair, by a voltage and then by a current
Vbreak cmg cms dc 0 ac 1
Iinject 0 cms dc 0 ac 0

* output load: the second integrator's input branches, and wire
Xnext_p outp vcm vcmi p1 p1b p2 p2b vdd 0 int2_input
Xnext_n outn vcm vcmi p1 p1b p2 p2b vdd 0 int2_input
Cw_outp outp 0 20f
Cw_outn outn 0 20f

.options method=gear reltol=1e-4
.control
* phase 2 (sense and refresh capacitors joined) and phase 1 (refresh capacitors away), each with
* the chopper straight (1) and crossed (0)
* Every ac solves its own operating point, and from the state that the analysis before it left,
* the phase-1 point at typical came out of source stepping with milliamps drawn from REFP, REFN and
* VCM and no common-mode gain. So each analysis starts again from the parsed circuit.
foreach held 2 1
  let level = 2 - $held
  foreach state 1 0
    reset
    alter vphase dc=$&level
    alter vchop dc=$state
    alter vbreak acmag=1
    alter iinject acmag=0
    op
    ac dec 20 100 100meg
    let returned = v(cms)
    let driven = v(cmg)
    wrdata phase$held{}_chop$state{}_voltage.dat returned driven

    reset
    alter vphase dc=$&level
    alter vchop dc=$state
    alter vbreak acmag=0
    alter iinject acmag=1
    op
    ac dec 20 100 100meg
    let current = -i(vbreak)
    wrdata phase$held{}_chop$state{}_current.dat current
  end
end
.endc
.end
