* chop: first integrator's input-referred offset with and without 5 mV in series with one OTA gate
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/integrator1.spice
.include ../cells/integrator2.spice
.include ../cells/clockgen.spice
.include int1_fixture.spi

.options method=gear reltol=1e-3 trtol=30 abstol=1e-11 vntol=1e-5 noopiter
.save v(clks) v(v1p) v(v1n)
.tran 2u {stop_time}

.control
* Readings 4 sample periods apart see the chopper in the same state, so the count spans whole
* chop periods.
let period = 1 / 16384
let counted = 4
let first = 4
let final = first + counted
let offsets = vector(2)
let point = 0
foreach source 0 5m
  alter Vgate_p dc = $source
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
let offset_mv = offsets[0] * 1e3
let offset_5mv_mv = offsets[1] * 1e3
let gate_shift_uv = abs(offsets[1] - offsets[0]) * 1e6
print offset_mv offset_5mv_mv gate_shift_uv
rusage time
.endc
.end
