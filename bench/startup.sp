* Bias start-up from a 10 us supply ramp

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice

.param vdd=1.2

* supply ramp
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Vsense_dd vdd vdd_bias 0

Xdut vdd_bias 0 ib1 ib2 vcmi bias

* OTA reference diodes
XMload1 load1 load1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1
Vsense_ib1 load1 ib1 0
XMload2 load2 load2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1
Vsense_ib2 load2 ib2 0

* switch parasitics
Cswitch vcmi 0 1p

.control
save i(vsense_ib1) i(vsense_ib2) i(vsense_dd) v(vcmi)

* running operating point
let ib1_op = -1
op
let ib1_op = i(vsense_ib1)
set ib1_final = "$&ib1_op"
let ib1_op_na = ib1_op * 1e9
echo "ib1_op_na = $&ib1_op_na"

* ramp from zero
tran 0.2u 400u uic

* A failed measure keeps its old value, so each one starts at -1.
let t90 = -1
let ib1_end = -1
let vcmi_end = -1
let idd_end = -1
let ib1_final = $ib1_final
let target = 0.9 * ib1_final
meas tran t90 when i(vsense_ib1)=$&target rise=last
meas tran ib1_end avg i(vsense_ib1) from=380u to=400u
meas tran vcmi_end avg v(vcmi) from=380u to=400u
meas tran idd_end avg i(vsense_dd) from=380u to=400u

* A core that never starts settles too, at a few pA, so t90 counts only when the record ends within 5 % of the operating point.
* The operating point must also carry more than 10 nA, to avoid taking a dead operating point as the final value.
let settle_error_pct = 100 * (ib1_end - ib1_final) / ib1_final
if ib1_final > 10n and ib1_end > 0 and abs(settle_error_pct) <= 5 and t90 > 0
  let t90_us = t90 * 1e6
  echo "t90_us = $&t90_us"
else
  echo "t90_us = failed"
end
if ib1_end > 0
  echo "settle_error_pct = $&settle_error_pct"
else
  echo "settle_error_pct = failed"
end
if vcmi_end > 0
  let vcmi_mv = vcmi_end * 1e3
  echo "vcmi_mv = $&vcmi_mv"
else
  echo "vcmi_mv = failed"
end
if idd_end > 0
  let idd_na = idd_end * 1e9
  echo "idd_na = $&idd_na"
else
  echo "idd_na = failed"
end

* run cost
rusage time tranpoints
.endc

.end
