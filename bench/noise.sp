* noise: sampled noise of the first integrator's summing nodes in its phase-2 network, loop closed
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/integrator1.spice
.param phase=0
.include loop_fixture.spi
.include int2_input.spi

* bias; the other OTA's reference is a PMOS diode
Xbias vdd 0 iref iref_other vcmi bias
XMother iref_other iref_other vdd vdd sg13_lv_pmos w=2u l=2u

* phase 2, y = +1, trim code 0, references through probes
Xint1 vdd 0 vcm vcm outp outn refp_pin refn_pin vcm vcmi iref p1 p1b p1 p1b p2 p2b p2 p2b
+ p2 p2b lo hi lo hi lo lo lo lo lo ch chb chn chbn sp sn cp cn gate_p gate_n cms cms integrator1
Vprobe_refp refp refp_pin dc 0
Vprobe_refn refn refn_pin dc 0

* loop closed through the break sources, which also inject for the loop gain
Vbreak_n gate_n cn dc 0 ac 0
Vbreak_p gate_p cp dc 0 ac 0
Iinject_n 0 cn dc 0 ac 0
Iinject_p cp 0 dc 0 ac 0

* output load as in loop_int1
Xnext_p outp vcm vcmi p1 p1b p2 p2b vdd 0 int2_input
Xnext_n outn vcm vcmi p1 p1b p2 p2b vdd 0 int2_input
Cw_outp outp 0 20f
Cw_outn outn 0 20f

.options method=gear reltol=1e-4
.control
* The DC servos resonate with Ci1 near 1 Hz at 1 GH and put a false peak into the noise, so they
* are raised to 1e15 H, which moves the resonance to about 1 mHz.
alter ldc_p 1e15
alter ldc_n 1e15
alter ldc_cm 1e15

* chopper straight (1), then crossed (0)
foreach state 1 0
  alter vchop dc=$state
  op
  let cm_error = (v(outp) + v(outn)) / 2 - v(vcm)
  let sum_error = (v(sp) + v(sn)) / 2 - v(vcmi)
  let diff_error = v(sp) - v(sn)
  print cm_error sum_error diff_error > op_chop$state{}.txt

  * loop gain by voltage and current injection, as loop_int1
  alter vbreak_n acmag=0.5
  alter vbreak_p acmag=-0.5
  ac dec 20 1 100meg
  let returned = v(cn) - v(cp)
  let driven = v(gate_n) - v(gate_p)
  wrdata loop_chop$state{}_voltage.dat returned driven
  let output = v(outp) - v(outn)
  wrdata gain_chop$state{}.dat output driven
  alter vbreak_n acmag=0
  alter vbreak_p acmag=0
  alter iinject_n acmag=0.5
  alter iinject_p acmag=0.5
  ac dec 20 1 100meg
  let current = i(vbreak_p) - i(vbreak_n)
  wrdata loop_chop$state{}_current.dat current
  alter iinject_n acmag=0
  alter iinject_p acmag=0

  * DAC gain and Cdac1 current from a differential reference swing
  alter vrefp acmag=0.5
  alter vrefn acmag=-0.5
  ac lin 3 100 300
  let output = v(outp) - v(outn)
  let reference = v(refp) - v(refn)
  let plate = i(vprobe_refp)
  let drive = v(refp)
  wrdata dac_chop$state{}.dat output reference plate drive
  alter vrefp acmag=0
  alter vrefn acmag=0

  * noise densities at the summing nodes and at the outputs
  noise v(sp,sn) vbreak_p dec 40 1 100meg
  setplot previous
  wrdata noise_sum_chop$state{}.dat onoise_spectrum
  setplot const
  noise v(outp,outn) vbreak_p dec 40 1 100meg
  setplot previous
  wrdata noise_out_chop$state{}.dat onoise_spectrum
  setplot const
end
.endc
.end
