* offset: first integrator offset before trim, and after trim over supply and temperature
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
* Every vector that lives across runs is made before the first run, in the constant plot,
* because a vector made after a run belongs to that run's plot and is gone after the next one.
let step = 0.75e-3
let period = 1 / 16384
* Four periods are two whole chop periods, so both readings see the chopper in the same state
* and the OTA's own offset drops out of the count. With mismatch the reading still drifts by
* about 0.1 mV over the first ten periods after reset, so the window keeps the centre of the
* longer one that it replaced (second to tenth CLKS rise).
let counted = 4
let first = 4
let final = first + counted
let temps = vector(10)
let supplies = vector(10)
let codes = vector(10)
let offsets = vector(10)
let point = 0
let last = 0
let again = 0
let chosen = 0
let first_sweep = 10
let best = 0
let code = 0
let index = 0
let value = 0
let worst = 0
let untrimmed_mv = 0
let residual_mv = 0
let trimmed_mv = 0
* bench source timing, as the fixture sets it
let release = 100e-6 - period
let release_end = release + 10e-9
let clk_delay = period / 8
let clk_width = period / 4 - 10e-9
let clk_period = period / 2
let y_delay = 7 * period / 8
let y_width = period - 10e-9
let y_period = 2 * period
let unsigned = 0
let level = 0
let temps[0] = 27
let supplies[0] = 1.2
let codes[0] = 0

* code 0 at 27 C and 1.2 V, the rounded code and one neighbour, then supply and temperature
while point <= last

  * A rounded code of 0 repeats the first point exactly, so its result is copied, not run again.
  let again = 0
  if point = 1
    if codes[1] = codes[0]
      let again = 1
    end
  end
  if again = 1
    let offsets[1] = offsets[0]
  else

    * supply, bench logic levels, code and temperature, set without reloading the netlist
    let value = supplies[point]
    alter Vdd dc = $&value
    alter @Vclk[pulse] = [ 0 $&value $&clk_delay 10n 10n $&clk_width $&clk_period ]
    alter @Vy[pulse] = [ 0 $&value $&y_delay 10n 10n $&y_width $&y_period ]
    alter @Vrst[pwl] = [ 0 0 $&release 0 $&release_end $&value ]
    let unsigned = codes[point] + 32 * (codes[point] lt 0)
    foreach bit 0 1 2 3 4
      let level = floor(unsigned / 2^$bit) - 2 * floor(unsigned / 2^($bit + 1))
      alter Etrim$bit gain = $&level
    end
    let value = temps[point]
    option temp = $&value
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
  end
  if point = 0
    let untrimmed_mv = offsets[0] * 1e3
    let chosen = floor(-offsets[0] / step + 0.5)
    if chosen > 15
      let chosen = 15
    end
    if chosen < -16
      let chosen = -16
    end
    let codes[1] = chosen
    let temps[1] = 27
    let supplies[1] = 1.2
    let last = 1
  end
  * Code +1 adds +0.75 mV and the transfer rises with the code, so only the neighbour on the
  * residual's other side can leave less.
  if point = 1
    let codes[2] = chosen - 1
    if offsets[1] < 0
      let codes[2] = chosen + 1
    end
    let temps[2] = 27
    let supplies[2] = 1.2
    let last = 2
    if codes[2] > 15
      let last = 1
    end
    if codes[2] < -16
      let last = 1
    end
  end
  if point = last
    if point < 3
      let best = 1
      if last = 2
        if abs(offsets[2]) < abs(offsets[1])
          let best = 2
        end
      end
      let code = codes[best]
      let residual_mv = offsets[best] * 1e3
      let worst = abs(offsets[best])
      let index = last + 1
      foreach temperature -40 27 105
        foreach supply 1.08 1.32
          let temps[index] = $temperature
          let supplies[index] = $supply
          let codes[index] = code
          let index = index + 1
        end
      end
      let first_sweep = last + 1
      let last = index - 1
    end
  end
  if point >= first_sweep
    if abs(offsets[point]) > worst
      let worst = abs(offsets[point])
    end
  end
  let point = point + 1
end
let trimmed_mv = worst * 1e3
print untrimmed_mv code residual_mv trimmed_mv
rusage time
.endc
.end
