* model_int2: second integrator's slew rate and output swing for the behavioural model, loop closed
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

* -0.2 V differential from the first integrator, ramped in after the operating point
* With y = +1 this is a step of -0.4 V at the output, the loop's largest.
Vinput input 0 pwl(0 0 2u 0 3u -0.1)
Einp inp 0 vol='v(vcm) + v(input)'
Einn inn 0 vol='v(vcm) - v(input)'

* y = +1, both loops closed
Xint2 vdd 0 inp inn outp outn refp refn vcm vcmi iref p1 p1b p1 p1b p2 p2b p2 p2b
+ p2 p2b lo hi lo hi sp sn sp sn cms cms integrator2

* overdrive: a current into the summing nodes from 70 us drives the outputs to their limits
Iover sn sp pwl(0 0 70u 0 71u 100n)

* output load: the comparator, its strobe low, and wire
Xcomp vdd 0 outp outn lo lo bs bsb comparator
Cw_outp outp 0 15f
Cw_outn outn 0 15f

.options method=gear reltol=1e-4
.control
* phase 2 for the operating point, phase 1 from 1 us to 21 us, then phase 2 to the end
alter @vphase[pwl] = [ 0 0 1u 0 1.005u 1 21u 1 21.005u 0 ]
tran 10n 200u 0 50n
let output = v(outp) - v(outn)
wrdata model_int2.dat output
.endc
.end
