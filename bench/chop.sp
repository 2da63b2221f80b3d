* chop: first integrator's input-referred offset with and without 5 mV in series with one OTA gate,
* with the chopper running and held straight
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

* chopper hold, open until the straight run
* 1 kohm on the chop flip-flop's slave node overrides its weak transmission gates, so CH stays
* high from release on while the clock generator's own drivers still drive the chopper.
Rhold xclock.xchop.slave 0 1e15

* The straight run reads rises 2 to 3 and 4 to 5, which see the same DAC level, and steps the
* gate source in the phase 1 between them.
.csparam straight_step={release + 4.25 * period}
.csparam straight_stop={release + 5.75 * period}

.options method=gear reltol=1e-3 trtol=30 abstol=1e-11 vntol=1e-5 noopiter
.save v(clks) v(v1p) v(v1n)
.tran 2u {stop_time} 0 6u

.control
let period = 1 / 16384

* Readings 4 sample periods apart see the chopper in the same state, so the count spans whole
* chop periods.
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

* chopper held straight, gate source stepped between the two windows
alter rhold 1k
let step_end = straight_step + 10n
alter vgate_p dc = 0
alter @vgate_p[pwl] = [ 0 0 $&straight_step 0 $&step_end 5m ]
tran 2u $&straight_stop 0 6u
rusage tranpoints
foreach rise 2 3 4 5
  meas tran edge_$rise when v(clks)=0.5 rise=$rise
  let read = edge_$rise - period / 16
  let v1 = v(v1p) - v(v1n)
  meas tran v1_$rise find v1 at=$&read
end
let gate_shift_straight_mv = abs((v1_5 - v1_4) - (v1_3 - v1_2)) * 7e3
let gate_ng = gate_shift_straight_mv / 5
print gate_shift_straight_mv gate_ng
rusage time
.endc
.end
