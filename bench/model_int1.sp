* model_int1: first integrator's slew rate and output swing for the behavioural model, loop closed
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

* -1 V differential input, ramped in after the operating point
* With y = +1 this is a step of -1.5 V / 7 at the output, half as large again as the loop's largest.
Vinput input 0 pwl(0 0 2u 0 3u -0.5)
Einp inp 0 vol='v(vcm) + v(input)'
Einn inn 0 vol='v(vcm) - v(input)'

* y = +1, trim code 0, both loops closed
Xint1 vdd 0 inp inn outp outn refp refn vcm vcmi iref p1 p1b p1 p1b p2 p2b p2 p2b
+ p2 p2b lo hi lo hi lo lo lo lo lo ch chb chn chbn sp sn cp cn cp cn cms cms integrator1

* overdrive: a current into the summing nodes from 70 us drives the outputs to their limits
Iover sn sp pwl(0 0 70u 0 71u 300n)

* output load as in loop_int1
Xnext_p outp vcm vcmi p1 p1b p2 p2b vdd 0 int2_input
Xnext_n outn vcm vcmi p1 p1b p2 p2b vdd 0 int2_input
Cw_outp outp 0 20f
Cw_outn outn 0 20f

.options method=gear reltol=1e-4
.control
* phase 2 for the operating point, phase 1 from 1 us to 21 us, then phase 2 to the end
alter @vphase[pwl] = [ 0 0 1u 0 1.005u 1 21u 1 21.005u 0 ]
tran 10n 200u 0 50n
let output = v(outp) - v(outn)
wrdata model_int1.dat output
.endc
.end
