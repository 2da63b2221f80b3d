* settle_int1: settling of the first integrator's phase-2 step, loop closed, on the cell itself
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

* +0.25 V differential input around VCM, ramped in after the operating point
* With the input applied, the operating point at slow_cold failed every stepping method.
Vinput input 0 pwl(0 0 2u 0 3u 0.125)
Einp inp 0 vol='v(vcm) + v(input)'
Einn inn 0 vol='v(vcm) - v(input)'

* y = +1, trim code 0, both loops closed
Xint1 vdd 0 inp inn outp outn refp refn vcm vcmi iref p1 p1b p1 p1b p2 p2b p2 p2b
+ p2 p2b lo hi lo hi lo lo lo lo lo ch chb chn chbn sp sn cp cn cp cn cms cms integrator1

* output load as in loop_int1
Xnext_p outp vcm vcmi p1 p1b p2 p2b vdd 0 int2_input
Xnext_n outn vcm vcmi p1 p1b p2 p2b vdd 0 int2_input
Cw_outp outp 0 20f
Cw_outn outn 0 20f

.options method=gear reltol=1e-4
.control
* The operating point is taken in phase 2, phase 1 samples the input from 1 us to 21 us, and
* phase 2 starts again at 21 us. The bench's phases change together, without the clock
* generator's non-overlap, so the end of phase 2 is read 70 ns early (30.45 us after its start)
* and the final value 90 us later.
alter @vphase[pwl] = [ 0 0 1u 0 1.005u 1 21u 1 21.005u 0 ]
let worst = 0
foreach state 1 0
  alter vchop dc=$state
  tran 10n 141u 0 50n

  * A failed measure keeps its old value, so each is cleared first.
  unlet before ending final
  let output = v(outp) - v(outn)
  meas tran before find output at=20.9u
  meas tran ending find output at=51.45u
  meas tran final find output at=141u
  let step = 1e3 * (final - before)
  let error = 100 * abs((ending - final) / (final - before))
  echo "step_chop$state{}_mv = $&step"
  echo "settle_chop$state{}_pct = $&error"
  if error > worst
    let worst = error
  end
end
echo "settle_error_pct = $&worst"
.endc
.end
