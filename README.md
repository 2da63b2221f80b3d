# rufsigmadelta

rufsigmadelta is the bridge-to-bitstream modulator of a loop-powered (4-20 mA) pressure-transmitter
chip. It is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator
on IHP SG13G2, built from sg13_lv devices only. It runs from 1.08 V to 1.32 V and from -40 C to
105 C, samples at 16.384 kHz from a 32.768 kHz clock and resolves a 32 Hz band (OSR 256), and it
carries a 5-bit offset trim on the first integrator's summing node.

```
            REFP REFN VCM                         CLK  RST_N
              |    |   |                            |    |
  INP --+  +--v----v---v--+   v1   +--------------+ | +--v-------+
        +->| integrator1  |------->| integrator2  | | | clockgen |--> CLKS
  INN --+  | Cs1 = Cdac1  |  Cs2   | k = 1/3      | | | /2, NOR  |
           | Ci1 = 7 Cs1  |        | Ci2 = 600 fF | | | non-     |
 TRIM[4:0]>| trim array   |        +------+-------+ | | overlap  |
           +------^-------+          v2   |         | +--^---+---+
                  |                       v         |    |   | phases, DAC drive
              +---+---+            +------------+   |    |   v
              | bias  |-- V_CMI -->| comparator |---+----+--> BS
              +-------+  IB1, IB2  | StrongARM  |  y
                                   +------------+
```

Both integrators are delaying and share one OTA design: a PMOS-input two-stage Miller amplifier
whose output stage is class AB under floating class-AB control, with a series nulling resistor and
switched-capacitor common-mode feedback. Switches on capacitor bottom plates are transmission gates,
the top plates switch at V_CMI (0.25 V, the OTA input common mode), and every capacitor is
cap_cmim. The trim units hang on the switched top-plate node of Cdac1, so each set unit moves a
fixed charge into the first integrator every period.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V | macro supply |
| INP, INN | in | VCM +/- 0.125 V each at -6 dBFS | differential input, INP - INN = +/-0.5 V at full scale |
| REFP, REFN | in | 0.80 V, 0.30 V | reference from the bench, 0.5 V differential |
| VCM | in | 0.55 V | input and output common mode |
| CLK | in | 32.768 kHz, CMOS | master clock |
| RST_N | in | CMOS | low: integrators cleared, phase 1 held, bitstream 0 |
| TRIM4..TRIM0 | in | CMOS | offset trim, two's complement; code +1 adds +0.75 mV at the input |
| BS | out | CMOS | bitstream, 1 for a positive input |
| CLKS | out | CMOS | 16.384 kHz sample clock; BS is stable at its rising edge |

## Results

All figures come from schematic simulations by `signoff run signoff/rufsigmadelta.toml` on this
machine, each bench at the three corners of the specification (typical: tt, 1.2 V, 27 C;
slow_cold: ss, 1.08 V, -40 C, res and cap wcs; fast_hot: ff, 1.32 V, 105 C, res and cap bcs).
Nothing is drawn yet, so no figure comes from an extracted layout. Rows that are not met yet are
listed in `signoff/pending` with their reasons.

| Row | Limit | typical | slow_cold | fast_hot | Bench | Status |
|---|---|---|---|---|---|---|
| gain_typical, gain | 0.98 to 1.02 | not measured | not measured | 0.99971 | modulator | open: the whole-modulator transient stops (doc/design_notes.rst, "Modulator transient stops") |
| power | at most 5 uW, typical | not measured | | | modulator | open, same cause |
| phase_margin_int1 | at least 55 deg | 97.6 | 99.7 | 98.7 | loop_int1 | met |
| phase_margin_int2 | at least 55 deg | 102.8 | 99.4 | 105.5 | loop_int2 | met |
| bias_startup | at most 200 us | 6.04 | 7.39 | 5.00 | startup | met |
| offset_trimmed | at most 1.0 mV | 0.108, 0.277 (2 of 10 samples) | none of 10 | 0.396 (1 of 10) | offset | open: 25 of 30 mismatch runs stopped or lost clock edges, and 2 more gave 62 mV and 125 mV from records whose DAC alternation went wrong |
| offset_untrimmed | reported | -0.75, 0.14, 0.32, -4.59 (4 samples) | | 0.22 (1 sample) | offset | stretch, not measured in 25 of 30 runs |
| trim step against 0.75 mV (project row) | at most 10 % | 0.749 mV, 0.19 % | | | trim | met |
| trim transfer, monotonic (project row) | rising with the code | -11.944, -0.716, +0.032, +0.781, +11.262 mV at codes -16, -1, 0, +1, +15 | | | trim | met |
| reset common mode, OTA1 input (project row) | at most 10 mV | | not measured | | reset | open, same cause as the modulator |
| bias settled, V_CMI window (project rows) | +/-5 %, 200 mV to 300 mV | 0.0002 %, 250.6 mV | 0.0001 %, 256.1 mV | -0.0002 %, 230.3 mV | startup | met |
| clock non-overlap, advance (project rows) | at least 20 ns, 5 ns | 30.8, 13.8 ns | 34.0, 16.7 ns | 26.0, 11.0 ns | clockgen | met |
| clock reset: phase 1 held, ends first after release (project row) | 1 | 1 | 1 | 1 | clockgen | met |
| comparator decisions and time (project rows) | 0 errors, at most 1000 ns | 0, 1.99 ns | 0, 3.74 ns | 0, 1.10 ns | comparator | met |

The loop benches hold the OTA in its phase-2 network with the bias block's real currents, and
close the DC loop through inductors that are open above 100 Hz. The OTA's open-loop gain is about
69 dB in the first integrator's network and 66 dB in the second's at 100 Hz (the loop gain
printed by the benches, divided by the feedback factor).

At fast_hot the modulator record runs through all 18 ms: in the CI run of `bash .ci/run` on a
fresh clone, signoff read a gain of 0.99971 from it (+249.93 mV and -249.93 mV estimated for
+/-250 mV at the pins), after 1792 s of CPU and 70,976 time points. The bench's power figure
there is 5.94 uW at 1.32 V and 105 C, where the specification sets no limit. The gain rows stay
open until typical and slow_cold run through as well.

CPU time (review finding R3): the modulator bench's deck took 2.6 s of CPU a sample period at
typical over its first 2.5 ms in a hand run of the same deck, so its 294 periods would need about
13 minutes a corner against the 6 minutes planned. At slow_cold the modulator record stopped at
0.36 ms, so its CPU time there is not measured yet. The offset bench's ngspice reported 14 s to
45 s of analysis time a slow_cold mismatch sample, while its processes showed up to about
5.5 minutes of CPU each in ps during the run, so ngspice's analysis time does not cover most of
it, and the 2 minute budget a sample is not met. The long benches print their time and time
points as cpu_s and time_points. The whole sign-off run took 31 minutes of wall time on 8 cores.

## Running it

The project needs the sign-off command `signoff`, ngspice with the IHP SG13G2 kit under
`PDK_ROOT`, GNU make and Python 3 with numpy. Only a `signoff` run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the list in
`signoff/pending`.

```
make setup sim     # install what is missing, then run the modulator at typical: gain and power
make setup test    # install what is missing, then the unit tests and the whole sign-off run
```

`make setup` stops with a clear message where the kit or `signoff` is missing. CI runs
`bash .ci/run`, which does the same as the second command on a fresh clone.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, ota, integrator1, integrator2, comparator, clockgen, modulator |
| bench/ | ngspice testbenches for the specification's and the project's rows, the gain calculation (bench/gain.py) and the run statistics (bench/runstats.py) |
| signoff/ | sign-off configuration, the copy of the locked limits, and the list of open items |
| tests/ | unit tests of the project's own measurement code; tests/cases/ holds their input writers |
| doc/ | design review, design notes |
| tools/ | setup script |
