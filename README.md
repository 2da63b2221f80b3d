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

Every figure below comes from a schematic simulation in the CI run of `bash .ci/run` on a fresh
clone of commit 1b2c545, whose `signoff run signoff/rufsigmadelta.toml` ended SIGNOFF OPEN. Each
bench ran at the three corners of the specification (typical: tt, 1.2 V, 27 C; slow_cold: ss,
1.08 V, -40 C, res and cap wcs; fast_hot: ff, 1.32 V, 105 C, res and cap bcs). Nothing is drawn
yet, so no figure comes from an extracted layout. Rows that are not met yet are listed in
`signoff/pending` with their reasons.

| Row | Limit | typical | slow_cold | fast_hot | Bench | Status |
|---|---|---|---|---|---|---|
| gain_typical, gain | 0.98 to 1.02 | 0.99985 | 0.99996 | 0.99978 | modulator | met |
| power | at most 5 uW, typical | 3.305 uW | 1.858 uW | 6.220 uW | modulator | met (typical only) |
| phase_margin_int1 | at least 55 deg | 97.6 | 99.7 | 98.7 | loop_int1 | met |
| phase_margin_int2 | at least 55 deg | 102.8 | 99.4 | 105.5 | loop_int2 | met |
| bias_startup | at most 200 us | 6.04 | 7.39 | 5.00 | startup | met |
| offset_trimmed, 10 samples | at most 1.0 mV | 0.12 to 0.45 | 0.18 to 0.43 | 0.15 to 7.56 in 8 samples, 2 stopped | offset | open at fast_hot |
| offset_untrimmed, 10 samples | reported | -3.64 to +3.06 | -3.44 to +2.80 | -3.97 to +3.82 in 8 samples | offset | stretch |
| loop: v1 at the end of phase 2 (project row) | at most 0.25 V | 0.178 | 0.143 | 0.144 | modulator | met |
| loop: v2 headroom to the rails (project row) | at least 0.1 V | 0.403 | 0.381 | 0.373 | modulator | met |
| loop: bit density error (project row) | at most 0.03 | 0.000014 | 0.000011 | 0.0078 | modulator | met |
| loop: DAC steps against BS (project row) | 0 | 0 | 0 | 0 | modulator | met |
| loop: CLKS period error (project row) | at most 1 % | 0 | 0 | 0 | modulator | met |
| trim step against 0.75 mV (project row) | at most 10 % | 0.7486 mV, 0.18 % | | | trim | met |
| trim transfer, monotonic (project row) | rising with the code | -11.960, -0.732, +0.019, +0.765, +11.249 mV at codes -16, -1, 0, +1, +15 | | | trim | met |
| reset common mode, OTA1 input (project row) | at most 10 mV | | 177.1 mV | | reset | open |
| bias settled, V_CMI window (project rows) | +/-5 %, 200 mV to 300 mV | 0.0002 %, 250.6 mV | 0.0001 %, 256.1 mV | -0.0002 %, 230.3 mV | startup | met |
| clock non-overlap, advance (project rows) | at least 20 ns, 5 ns | 31, 13 ns | 33, 14 ns | 26, 10 ns | clockgen | met |
| clock reset: phase 1 held, ends first after release (project row) | 1 | 1 | 1 | 1 | clockgen | met |
| comparator decisions and time (project rows) | 0 errors, at most 1000 ns | 0, 70.9 ns | 0, 82.7 ns | 0, 69.3 ns | comparator | met |

The modulator bench shows that the loop works, not only that it ran. bench/loopcheck.py reads
the same record as the gain calculation and compares it with the ideal loop: v1 at the end of
each phase 2 (the ideal loop reaches 0.18 V at +/-0.25 V), the second integrator's outputs
against both rails at every point, the bit density of each counted window, the DAC level that
each step of the first integrator shows against the bit on BS, and every CLKS period. The power
figure adds the magnitude of each reference pin's current times its voltage to the supply's
power. At typical VDD carries 2.748 uA, REFP 7.03 nA, REFN -6.81 nA and VCM -0.49 nA.

At fast_hot the offset bench sweeps the ff process to -40 C, where the first OTA loses its
common-mode feedback and its outputs sit at VDD. There the offset reads 1.35 mV with no
mismatch in a hand run of the same deck, and in the CI run three samples read 1.60 mV, 2.33 mV
and 7.56 mV and two stopped with a time step too small at that point. After release from reset at slow_cold, the OTA1 input common mode leaves V_CMI by 177 mV in the
first phase 2. A hand run of the same deck shows 22 mV left at the end of that period, under
10 mV after about four periods, and still 2 mV after 24. The design notes describe both.

The loop benches hold the OTA in its phase-2 network with the bias block's real currents, and
close the DC loop through inductors that are open above 100 Hz. The OTA's open-loop gain is about
69 dB in the first integrator's network and 66 dB in the second's at 100 Hz (the loop gain
printed by the benches, divided by the feedback factor).

### Run time

The long benches print their CPU time and time points (cpu_s, time_points). In the CI run above,
on a host that ran every bench 2.5 to 3 times slower than the host of the CI run of 78b0ec9:

| Bench | CPU a run | Time points a run | Runs | CPU in the run of 78b0ec9 |
|---|---|---|---|---|
| modulator | 2903 s, 2898 s, 3048 s (typical, slow_cold, fast_hot) | 182,589 to 190,223 | 3 | 1087 s, 1118 s, 1122 s |
| offset | 751 s to 1142 s a sample | about 74,000 | 30 | 405 s to 476 s, 10 runs of 13 periods |
| trim | 496 s | 39,676 | 1 | 189 s |
| reset | 313 s | 32,821 | 1 | 159 s |

The whole `bash .ci/run` took 80.5 minutes of wall time on 8 cores here, of which the
sign-off's spec check took 4821 s; the run of 78b0ec9 took 36.5 minutes. The modulator bench
costs 3 to 9 times the 6 CPU minutes a corner that were planned, and the offset bench 3 to 10
times the 2 a sample, on the two hosts. The step guard in bench/sources.spi is most of the
difference. It keeps every step under 2 ns for 200 ns after each CLK edge, and it triples the
time points, but without it the kit's PSP models let Newton's iterate run away there and the
transient stops (design notes, "Modulator transient stops"). Two lighter guards each stopped a
run that this one runs through (design notes, "Step guard cost"), so the cost stays until the
circuits themselves are safe at the simulator's own steps.

## Running it

The project needs the sign-off command `signoff`, ngspice with the IHP SG13G2 kit under
`PDK_ROOT`, GNU make and Python 3 with numpy and the klayout module. Only a `signoff` run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the list in
`signoff/pending`.

```
make setup sim     # install what is missing, then run the modulator at typical: gain and power
make setup test    # install what is missing, then the unit tests and a whole sign-off run of each configuration
make layout        # draw the first integrator into build/gds/integrator1.gds
make crossings     # each block's shortest bench at four crossed corners, outside CI
```

`make setup` stops with a clear message where the kit or `signoff` is missing. CI runs
`bash .ci/run`, which does the same as the second command on a fresh clone.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, ota, integrator1, integrator2, comparator, clockgen, modulator |
| bench/ | ngspice testbenches for the specification's and the project's rows, the gain calculation (bench/gain.py), the loop check (bench/loopcheck.py) and the run statistics (bench/runstats.py) |
| layout/ | the first integrator's layout script (klayout.db) and the script that draws its picture |
| signoff/ | sign-off configurations of the modulator and of the drawn first integrator, the copies of the locked limits, and the list of open items |
| crossings/ | configuration of the crossed corners, run by `make crossings` |
| tests/ | unit tests of the project's own measurement code; tests/cases/ holds their input writers, tests/faults/ the planted faults |
| doc/ | design review, design notes, crossed corners, layout picture |
| tools/ | setup script |
