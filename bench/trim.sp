* trim: first integrator offset against the trim code, the trim transfer
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/ota1.spice
.include ../cells/integrator1.spice
.include ../cells/integrator2.spice
.include ../cells/clockgen.spice
.include int1_fixture.spi

.options method=gear reltol=1e-3 trtol=30 abstol=1e-11 vntol=1e-5 noopiter
.save v(clks) v(v1p) v(v1n)
.tran 2u {8.2 * period} 0 6u

.control
* one code a run, one chop period from the fifth CLKS rise
* Codes are not stepped within a run. The reading still drifts after reset without mismatch, so a
* code read in a later window reads less than in a run of its own (design notes, "Offset windows
* of one chop period").
let period = 1 / 16384
let counted = 2
let first = 5
let final = first + counted
let codes = vector(5)
let codes[0] = -16
let codes[1] = -1
let codes[2] = 0
let codes[3] = 1
let codes[4] = 15
let offsets = vector(5)
let unsigned = 0
let level = 0
let point = 0
while point < 5
  let unsigned = codes[point] + 32 * (codes[point] lt 0)
  foreach bit 0 1 2 3 4
    let level = floor(unsigned / 2^$bit) - 2 * floor(unsigned / 2^($bit + 1))
    alter Etrim$bit gain = $&level
  end
  run
  rusage tranpoints
  meas tran edge_a when v(clks)=0.5 rise=$&first
  meas tran edge_b when v(clks)=0.5 rise=$&final
  let read_a = edge_a - period / 16
  let read_b = edge_b - period / 16
  let v1 = v(v1p) - v(v1n)
  meas tran v1_a find v1 at=$&read_a
  meas tran v1_b find v1 at=$&read_b
  let offsets[point] = 7 * (v1_b - v1_a) / counted
  let point = point + 1
end

* code +1 must add +0.75 mV at the input
let step_mv = (offsets[3] - offsets[1]) / 2 * 1e3
let span_step_mv = (offsets[4] - offsets[0]) / 31 * 1e3
let step_error_pct = 100 * abs(step_mv / 0.75 - 1)
if abs(span_step_mv / 0.75 - 1) * 100 > step_error_pct
  let step_error_pct = 100 * abs(span_step_mv / 0.75 - 1)
end
let monotonic = 1
let point = 1
while point < 5
  if offsets[point] <= offsets[point - 1]
    let monotonic = 0
  end
  let point = point + 1
end
let offset_m16_mv = offsets[0] * 1e3
let offset_m1_mv = offsets[1] * 1e3
let offset_0_mv = offsets[2] * 1e3
let offset_p1_mv = offsets[3] * 1e3
let offset_p15_mv = offsets[4] * 1e3
print offset_m16_mv offset_m1_mv offset_0_mv offset_p1_mv offset_p15_mv
print step_mv span_step_mv step_error_pct monotonic
rusage time
.endc
.end
