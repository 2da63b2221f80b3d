* noise: charge that leaves with the first integrator's top plates in its phase-2 network, loop closed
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

* Charge of each top plate over Cs1, formed by a chain of noiseless VCVS, one for each net that
* couples to the plate. .control sets the gains from the netlist's capacitors at this corner. The
* last of each side is driven from ground and counts every other net as quiet.
Eq0 qp1 0 xint1.tpp xint1.bsp 0
Eq1 qp2 qp1 xint1.tpp xint1.bdp 0
Eq2 qp3 qp2 xint1.tpp xint1.btp0 0
Eq3 qp4 qp3 xint1.tpp xint1.btp1 0
Eq4 qp5 qp4 xint1.tpp xint1.btp2 0
Eq5 qp6 qp5 xint1.tpp xint1.btp3 0
Eq6 qp7 qp6 xint1.tpp xint1.btp4 0
Eq7 qp8 qp7 xint1.tpp sp 0
Eq8 qp9 qp8 xint1.tpp sn 0
Eq9 qp10 qp9 xint1.tpp xint1.tpn 0
Eq10 qp11 qp10 xint1.tpp outp 0
Eq11 qp12 qp11 xint1.tpp outn 0
Eq12 qp13 qp12 xint1.tpp vcmi 0
Eq13 qp qp13 xint1.tpp 0 0
Eq14 qn1 0 xint1.tpn xint1.bsn 0
Eq15 qn2 qn1 xint1.tpn xint1.bdn 0
Eq16 qn3 qn2 xint1.tpn xint1.btn0 0
Eq17 qn4 qn3 xint1.tpn xint1.btn1 0
Eq18 qn5 qn4 xint1.tpn xint1.btn2 0
Eq19 qn6 qn5 xint1.tpn xint1.btn3 0
Eq20 qn7 qn6 xint1.tpn xint1.btn4 0
Eq21 qn8 qn7 xint1.tpn sn 0
Eq22 qn9 qn8 xint1.tpn sp 0
Eq23 qn10 qn9 xint1.tpn xint1.tpp 0
Eq24 qn11 qn10 xint1.tpn outn 0
Eq25 qn12 qn11 xint1.tpn outp 0
Eq26 qn13 qn12 xint1.tpn vcmi 0
Eq27 qn qn13 xint1.tpn 0 0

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

* charge chain gains
compose gains values `python3 $ROOT/bench/noise.py gains`
let index = 0
while index < length(gains)
  alter eq$&index gain = gains[index]
  let index = index + 1
end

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

  * top-plate charge density
  noise v(qp,qn) vbreak_p dec 40 1 1g
  setplot previous
  wrdata noise_charge_chop$state{}.dat onoise_spectrum
  setplot const
end
.endc
.end
