* offset: first integrator offset before trim, and after trim over supply and temperature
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

.control
* Every vector that lives across runs is made before the first run, in the constant plot,
* because a vector made after a run belongs to that run's plot and is gone after the next one.
let step = 0.75e-3
let half_step = 0.34e-3
let period = 1 / 16384
let release = 100e-6 - period

* Each window is one chop period, readings 2 periods apart, so both see the chopper in the same
* state. With mismatch the reading drifts for about ten periods after reset, so the first window
* (fifth to seventh CLKS rise) keeps the centre of the older 4-period one. A supply step comes
* in the phase 1 after it, and the second window starts 3 periods after the step, once the bias
* and the loop have settled to the new supply.
let firsts = vector(2)
let firsts[0] = 5
let firsts[1] = 11
let stops = vector(2)
let stops[0] = 8.2 * period
let stops[1] = 14.2 * period
let supply_step = 8.9 * period
let ramp = 1e-6

* supply, clock, DAC and reset as PWL sources, sized for the longer run
let cycles = floor((stops[1] - period / 8) / (period / 2)) + 1
let clock = 0 * vector(8 * cycles)
let pulses = floor((stops[1] - 7 * period / 8) / (2 * period)) + 1
let dac = 0 * vector(8 * pulses + 4)
let reset = 0 * vector(10)
let supply = 0 * vector(6)

* runs: 0 code 0, 1 rounded code, 2 neighbour (each at 27 C and 1.2 V), 3 supply step
let kinds = 0 * vector(6)
let temps = 27 + 0 * vector(6)
let highs = 1.2 + 0 * vector(6)
let lows = 1.2 + 0 * vector(6)
let codes = 0 * vector(6)
let offsets = 0 * vector(6)
let seconds = 0 * vector(6)
let kinds[0] = 0
let point = 0
let last = 0
let chosen = 0
let neighbour = 0
let scheduled = 0
let residual = 0
let untrimmed_mv = 0
let residual_mv = 0
let neighbour_mv = 0
let trimmed_mv = 0
let code = 0
let cold_high_mv = 0
let cold_low_mv = 0
let hot_high_mv = 0
let hot_low_mv = 0
let windows = 0
let window = 0
let worst = 0
let high = 0
let low = 0
let level = 0
let unsigned = 0
let t0 = 0
let k = 0
let j = 0
let rise = 0
let copied = 0

while point <= last

  * supply and logic levels, stepping from high to low at supply_step in a two-window run
  let windows = 1 + (kinds[point] eq 3)
  let high = highs[point]
  let low = lows[point]
  let k = 0
  while k < cycles
    let t0 = period / 8 + k * period / 2
    let level = high
    if t0 > supply_step
      let level = low
    end
    let clock[8 * k] = t0
    let clock[8 * k + 1] = 0
    let clock[8 * k + 2] = t0 + 10n
    let clock[8 * k + 3] = level
    let clock[8 * k + 4] = t0 + period / 4
    let clock[8 * k + 5] = level
    let clock[8 * k + 6] = t0 + period / 4 + 10n
    let clock[8 * k + 7] = 0
    let k = k + 1
  end

  * The step falls in a high DAC pulse, which gets two more vertices.
  let k = 0
  let j = 0
  while k < pulses
    let t0 = 7 * period / 8 + 2 * k * period
    let level = high
    if t0 > supply_step
      let level = low
    end
    let dac[j] = t0
    let dac[j + 1] = 0
    let dac[j + 2] = t0 + 10n
    let dac[j + 3] = level
    let j = j + 4
    if t0 < supply_step
      if t0 + period > supply_step
        let dac[j] = supply_step
        let dac[j + 1] = high
        let dac[j + 2] = supply_step + ramp
        let dac[j + 3] = low
        let j = j + 4
        let level = low
      end
    end
    let dac[j] = t0 + period
    let dac[j + 1] = level
    let dac[j + 2] = t0 + period + 10n
    let dac[j + 3] = 0
    let j = j + 4
    let k = k + 1
  end
  let reset[2] = release
  let reset[4] = release + 10n
  let reset[5] = high
  let reset[6] = supply_step
  let reset[7] = high
  let reset[8] = supply_step + ramp
  let reset[9] = low
  let supply[1] = high
  let supply[2] = supply_step
  let supply[3] = high
  let supply[4] = supply_step + ramp
  let supply[5] = low
  alter Vdd dc = $&high
  alter @Vdd[pwl] = [ $&supply ]
  alter @Vclk[pwl] = [ $&clock ]
  alter @Vy[pwl] = [ $&dac ]
  alter @Vrst[pwl] = [ $&reset ]

  * code and temperature
  let unsigned = codes[point] + 32 * (codes[point] lt 0)
  foreach bit 0 1 2 3 4
    let level = floor(unsigned / 2^$bit) - 2 * floor(unsigned / 2^($bit + 1))
    alter Etrim$bit gain = $&level
  end
  let level = temps[point]
  option temp = $&level

  * A neighbour at code 0 repeats the first run exactly, so its reading is copied, not run again.
  let copied = (kinds[point] eq 2) * (codes[point] eq 0)
  if copied = 1
    let offsets[point] = offsets[0]
  else
    let level = stops[windows - 1]
    tran 2u $&level 0 6u
    rusage tranpoints
    let v1 = v(v1p) - v(v1n)
    let window = 0
    while window < windows
      let rise = firsts[window]
      meas tran edge_a when v(clks)=0.5 rise=$&rise
      let rise = rise + 2
      meas tran edge_b when v(clks)=0.5 rise=$&rise
      let read_a = edge_a - period / 16
      let read_b = edge_b - period / 16
      meas tran v1_a find v1 at=$&read_a
      meas tran v1_b find v1 at=$&read_b
      if window = 0
        let offsets[point] = 7 * (v1_b - v1_a) / 2
      else
        let seconds[point] = 7 * (v1_b - v1_a) / 2
      end
      let window = window + 1
    end
  end

  * rounded code, its own reading unless it is 0
  let scheduled = 0
  if kinds[point] = 0
    let untrimmed_mv = offsets[0] * 1e3
    let residual = offsets[0]
    let chosen = floor(-offsets[0] / step + 0.5)
    if chosen > 15
      let chosen = 15
    end
    if chosen < -16
      let chosen = -16
    end
    if chosen <> 0
      let last = last + 1
      let kinds[last] = 1
      let codes[last] = chosen
      let scheduled = 1
    end
  end
  if kinds[point] = 1
    let residual = offsets[point]
  end

  * A reading within half the smallest step of its code's centre cannot be beaten by a neighbour.
  * Past it, code +1 adds offset, so only the neighbour on the residual's other side can leave
  * less, and the better of the two is kept, as the trim controller does.
  if kinds[point] < 2
    if scheduled = 0
      if abs(residual) > half_step
        let neighbour = chosen - 1 + 2 * (residual lt 0)
        if neighbour >= -16
          if neighbour <= 15
            let last = last + 1
            let kinds[last] = 2
            let codes[last] = neighbour
            let scheduled = 1
          end
        end
      end
    end
  end
  if kinds[point] = 2
    let neighbour_mv = offsets[point] * 1e3
    print neighbour neighbour_mv
    if abs(offsets[point]) < abs(residual)
      let chosen = neighbour
      let residual = offsets[point]
    end
  end

  * the four extremes: 1.32 V then 1.08 V in one run at each temperature
  if kinds[point] < 3
    if scheduled = 0
      let residual_mv = residual * 1e3
      let worst = abs(residual)
      foreach temperature -40 105
        let last = last + 1
        let kinds[last] = 3
        let codes[last] = chosen
        let temps[last] = $temperature
        let highs[last] = 1.32
        let lows[last] = 1.08
      end
    end
  end
  if kinds[point] = 3
    if abs(offsets[point]) > worst
      let worst = abs(offsets[point])
    end
    if abs(seconds[point]) > worst
      let worst = abs(seconds[point])
    end
  end
  let point = point + 1
end

let code = chosen
let trimmed_mv = worst * 1e3
let cold_high_mv = offsets[last - 1] * 1e3
let cold_low_mv = seconds[last - 1] * 1e3
let hot_high_mv = offsets[last] * 1e3
let hot_low_mv = seconds[last] * 1e3
print untrimmed_mv code residual_mv cold_high_mv cold_low_mv hot_high_mv hot_low_mv trimmed_mv
rusage time
.endc
.end
