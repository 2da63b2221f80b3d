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
  INN --+  | OTA chopped  |  Cs2   | k = 1/3      | | | /2, NOR  |
           | at fs/2      |        | Ci2 = 600 fF | | | non-     |
           | Cs1 = Cdac1  |        +------+-------+ | | overlap, |
           | Ci1 = 7 Cs1  |          v2   |         | | chop     |
 TRIM[4:0]>| trim array   |<--------------|---------|-+--+---+---+
           +------^-------+  CH, CHB      v         |    |   | phases, DAC drive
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

The first OTA is chopped at fs/2, because its flicker noise alone would cost about 10 dB of the
78 dB. An input chopper of four NMOS switches at V_CMI sits between the summing nodes and the OTA's
gates, and an output chopper of four transmission gates between the OTA and OUTP, OUTN. Ci1 still
runs from the summing node to its own output, so the loop keeps its sign in either state, and the
OTA's offset and flicker reach the charge balance multiplied by +1, -1, +1, ... (a tone and noise
near 8.192 kHz, which the decimator removes). CH and CHB come from a toggle flip-flop in the clock
generator, clocked by the divider as phase 1 starts. They change once a sample period, break before
make, while the summing nodes see only Ci1 and the OTA's gates, so a chop edge integrates nothing.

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

Every figure below comes from the CI run of `bash .ci/run` on a fresh clone of commit 0444682, whose
`signoff run signoff/rufsigmadelta.toml` ended SIGNOFF OPEN and whose `signoff run
signoff/integrator1.toml` ended SIGNOFF PASS. Each bench ran at the three corners of the
specification (typical: tt, 1.2 V, 27 C; slow_cold: ss, 1.08 V, -40 C, res and cap wcs; fast_hot:
ff, 1.32 V, 105 C, res and cap bcs). The first integrator is simulated from its extracted layout in
every bench that holds it (9418 fF of wiring capacitance and the drawn devices), and every other
block from its schematic. signoff prints these rows as "on the schematic" because the other blocks
are schematics. The model rows come from the behavioural model, with its parameters from
transistor runs at the same corner. Rows that are not met yet are listed in `signoff/pending` with
their reasons.

| Row | Limit | typical | slow_cold | fast_hot | Bench | Status |
|---|---|---|---|---|---|---|
| gain_typical, gain | 0.98 to 1.02 | 0.99963 | 0.99947 | 0.99925 | modulator | met |
| power | at most 5 uW, typical | 3.523 uW | 2.057 uW | 6.463 uW | modulator | met (typical only) |
| phase_margin_int1, worse chop state | at least 55 deg | 86.6 | 79.5 | 88.8 | loop_int1 | met |
| phase_margin_int2 | at least 55 deg | 89.0 | 87.9 | 90.3 | loop_int2 | met |
| bias_startup | at most 200 us | 6.04 | 7.39 | 5.00 | startup | met |
| offset_trimmed, 10 samples | at most 1.0 mV | 0.19 to 0.38 | 0.17 to 0.35 | 0.18 to 0.43 | offset | met |
| offset_untrimmed, 10 samples | reported | +0.15 to +0.33 | +0.08 to +0.29 | +0.18 to +0.38 | offset | stretch |
| loop: v1 at the end of phase 2 (project row) | at most 0.25 V | 0.177 | 0.178 | 0.175 | modulator | met |
| loop: v2 headroom to the rails (project row) | at least 0.1 V | 0.316 | 0.312 | 0.351 | modulator | met |
| loop: bit density error (project row) | at most 0.03 | 0.0079 | 0.0079 | 0.0002 | modulator | met |
| loop: DAC steps against BS (project row) | 0 | 0 | 0 | 0 | modulator | met |
| loop: CLKS period error (project row) | at most 1 % | 0.0001 | 0.0001 | 0 | modulator | met |
| hold-phase margin, first and second integrator (project rows) | at least 55 deg | 91.5, 87.6 | 92.6, 91.8 | 94.2, 90.8 | hold_int1, hold_int2 | met |
| common-mode loop margin, first and second integrator (project rows) | at least 55 deg | 85.3, 89.5 | 79.1, 89.1 | 87.3, 90.5 | cmfb_int1, cmfb_int2 | met |
| first loop's in-band noise at the input, an estimate from .noise and kT/C (project row) | at most 16 uV | 12.48 | 10.90 | 14.91 | noise | met |
| first integrator's phase-2 step, error at the end of phase 2 (project row) | at most 0.1 % | | 0.0009 % | | settle_int1 | met |
| chop rejection: offset shift for 5 mV at one OTA gate (project row) | at most 100 uV | 0.3 | 6.7 | 2.2 | chop | met |
| chop period error, break before make, delay after CLK (project rows) | at most 1 %, at least 5 ns, at most 200 ns | 0.00001 %, 14 ns, 46 ns | 0.00001 %, 16 ns, 72 ns | 0.00001 %, 11 ns, 36 ns | clockgen | met |
| chop state after reset (project row) | 1 | 1 | 1 | 1 | clockgen | met |
| trim step against 0.75 mV (project row) | at most 10 % | 0.734 mV near code 0, 0.773 mV over the span, 3.0 % | | | trim | met |
| trim transfer, monotonic (project row) | rising with the code | -12.161, -0.582, +0.208, +0.886, +11.787 mV at codes -16, -1, 0, +1, +15 | | | trim | met |
| reset common mode, OTA1 input (project row) | at most 10 mV | | 40.8 mV | | reset | open |
| bias settled, V_CMI window (project rows) | +/-5 %, 200 mV to 300 mV | 0.0002 %, 250.6 mV | 0.0001 %, 256.1 mV | -0.0002 %, 230.3 mV | startup | met |
| clock non-overlap, advance (project rows) | at least 20 ns, 5 ns | 31, 13 ns | 32, 14 ns | 26, 10 ns | clockgen | met |
| clock reset: phase 1 held, ends first after release (project row) | 1 | 1 | 1 | 1 | clockgen | met |
| comparator decisions and time (project rows) | 0 errors, at most 1000 ns | 0, 70.9 ns | 0, 82.7 ns | 0, 69.3 ns | comparator | met |
| model_sndr, -6 dBFS at 10.25 Hz (behavioural model) | at least 78 dB | 83.02 dB | 84.06 dB | 81.48 dB | model | met |
| model_sndr_stretch (behavioural model) | at least 84 dB | 83.02 dB | 84.06 dB | 81.48 dB | model | stretch, met at slow_cold only |
| inband_noise_stretch, an estimate from .noise and kT/C | at most 11 uV, typical | 12.48 uV | | | model | stretch, not met |
| model_gain_agreement: model gain against the transistors' | at most 1 % | 0.042 % (0.99987 against 0.99945) | 0.067 % (0.99991 against 0.99924) | 0.094 % (0.99979 against 0.99886) | agreement | met |

The planted bias start-up fault (the start-up capacitor taken to VDD) was caught by bias_startup
in the same run, the planted layout fault by LVS, and the planted chop fault (the chop flip-flop
fed from its own Q, so that CH never toggles) by model_sndr, which fell to 71.2, 72.2 and 70.0 dB (typical, slow_cold, fast_hot).

The modulator bench shows that the loop works, not only that it ran. bench/loopcheck.py reads
the same record as the gain calculation and compares it with the ideal loop: v1 at the end of
each phase 2 (the ideal loop reaches 0.18 V at +/-0.25 V), the second integrator's outputs
against both rails at every point, the bit density of each counted window, the DAC level that
each step of the first integrator shows against the bit on BS, and every CLKS period. The power
figure adds the magnitude of each reference pin's current times its voltage to the supply's
power. At typical VDD carries 2.926 uA, REFP 10.17 nA, REFN -10.45 nA and VCM 0.60 nA.

After release from reset at slow_cold, the OTA1 input common mode leaves V_CMI by 40.8 mV, so the
row stays open. It is a dip in the first 15 ns of every phase 2, where the two top-plate switches
pass Cdac1's charge at different speeds; a 2 pF capacitor across each floating class-AB pair has
already brought the hump that followed it, from the weak output pull-down, from +77.4 mV to
+16.8 mV (schematic; design notes, "Output pull-down").

The noise row is the circuit's share of the noise budget: the summing nodes' .noise density in the
first integrator's phase-2 network, integrated from 1 kHz to ten times the loop's unity-gain
frequency (sampled noise a period), times the noise gain over the root of the OSR, with 4 kT / (Cs1
OSR) for phase 1. The noise gain (2.41, 2.39 and 2.46) and Cs1 are read from the extracted block
itself. It is an estimate from .noise and kT/C, not a spectrum; the behavioural model turns it into SNDR
(below; design notes, "First loop noise" and "First loop noise on the extraction").

The loop benches hold each integrator in one phase with bench sources and break its loop at the
pins that the level above joins: the OTA's gates for the differential loops, and the CMFB pair's
gate for the common-mode loops. bench/margin.py takes the loop gain from a voltage and a current
injection at the break. The first integrator's loop benches hold CH at each level, and the rows
take the worse. The operating points of hold_int1, cmfb_int1, hold_int2 and cmfb_int2 converged
only through ngspice's transient fallback in some analyses, which signoff notes in the run.
Crossed corners are run outside CI and recorded in doc/crossings.rst.

### Behavioural model

model/ holds the modulator as real-number SystemVerilog, one block a file, run in Icarus Verilog one
sample period a step. Each integrator is the delaying difference equation with the OTA's finite
gain, exponential settling over half a period with a slew limit, and clipping at its swing. The
first one multiplies its OTA's offset and noise by the chop state, the second is scaled by k = 1/3
as drawn, and the comparator has an offset and a hysteresis. kT/C and the first OTA's noise come
from seeded sources: a white sequence a period with the sampled variance of the summing nodes, and
a bank of first-order sections for the 1/f part below fs/2.

The model bench (bench/model.py) takes every parameter from transistor runs at its own corner,
through the same header and netlist that signoff gives every bench. The noise bench's deck gives
the first OTA's DC gain, the first loop's unity-gain frequency, the noise gain, the sampled noise a
period and, from the summing nodes' density below fs/2, the 1/f coefficient, all on the extracted
block. Transients of each integrator give its slew rate and swing, the second integrator's loop
bench its gain and bandwidth, and a short run of the clock generator after reset the chop
sequence, so a chopper that stops toggling shows in the model. Cs, Cdac, Ci and the trim units are
read from the netlist (the extraction for the first integrator). The spectrum takes 65,536 periods
of a -6 dBFS tone at 10.25 Hz, removes the mean, applies a Blackman-Harris window and counts noise
and distortion from 1 Hz to 32 Hz. The printed noise_uv is the estimate from .noise and kT/C that
the model injects, and the spectrum's own in-band noise reads within 0.2 uV of it at each corner.

The parameters of the CI run of 0444682:

| Parameter | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| OTA1 DC gain, gates to outputs | 5136 | 7129 | 3311 | noise deck, extracted |
| first loop's unity-gain frequency | 80.9 kHz | 66.3 kHz | 101.3 kHz | noise deck, extracted |
| noise gain ng1 | 2.414 | 2.391 | 2.458 | noise deck, extracted |
| sampled OTA noise a period at the summing nodes | 75.0 uV | 66.6 uV | 88.9 uV | noise deck, extracted |
| 1/f coefficient K at the summing nodes | 1.11e-10 V2 | 0.88e-10 V2 | 1.37e-10 V2 | noise deck, extracted |
| kT/C a period, input-referred | 83.9 uV | 71.2 uV | 95.3 uV | 4 kT / Cs1, Cs1 from the noise deck |
| first integrator's slew rate and swing, differential | 1.97 V/us, 1.198 V | 1.18 V/us, 1.080 V | 1.79 V/us, 1.313 V | bench/model_int1.sp, extracted |
| second loop's DC gain and unity-gain frequency | 625, 25.0 kHz | 513, 20.8 kHz | 755, 31.4 kHz | loop_int2 deck, schematic |
| second integrator's slew rate and swing, differential | 1.17 V/us, 1.125 V | 1.05 V/us, 1.014 V | 1.27 V/us, 1.294 V | bench/model_int2.sp, schematic |
| Cs1, Cdac1, Ci1 | 1.920, 1.920, 13.48 pF | | | extracted netlist, nominal MIM |
| trim bits 0 to 4 | +0.700, +1.627, +3.008, +6.351, -12.491 mV | | | extracted netlist |
| chop sequence after reset | -1, +1, -1, +1, ... | same | same | bench/model_chop.sp, schematic |
| comparator offset and hysteresis | 0.5 mV, 1 mV | same | same | bound from the comparator bench |

The agreement bench runs the whole modulator on transistors for 16 settling and 32 counted periods
at each of +0.25 V and -0.25 V, and the model, with its noise off as the transistors' is in a
transient, over the same windows. bench/gain.py takes both gains, from the transient record and
from the model's record of one entry a period.

### The drawn first integrator

![integrator1 layout](doc/integrator1_layout.png)

layout/integrator1.py draws integrator1 with the kit's PCells (picture drawn by
layout/integrator1_png.py). The capacitor array holds Cs1, Cdac1 and the seven Ci1 units of each
side in three rows of six 35.6 um units, integrating units interleaved and the sampling and DAC
units in the middle row, inside a ring of dummy MIMs. The trim units of each side form a 4 by 8
array on one top-plate sheet, with the bits placed point-symmetrically and a ring of dummies. The
OTA's input pair is drawn in common centroid (ABBA) with a shorted dummy at each end, and every
net runs on its own Metal3 track with a VSS shield beside it. The script reads every device's type,
terminals and size from cells/integrator1.spice and cells/ota.spice, and keeps only the placement
by device name and the layout's own choices. The input chopper ends the NMOS switches beside the
input pair, and the output chopper's transmission gates straddle the well edge beside the output
devices; each runs in an order mirrored about its centre with plus and minus exchanged, and its
stubs and the tracks of the partner nets (SP and SN, CP and CN, oap and oan) are drawn equal.
signoff/integrator1.toml judges the block alone. In the CI run of 0444682:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS | match |
| extraction | 9418 fF of wiring capacitance |
| phase_margin_int1, extracted, worse chop state | 86.6, 79.5, 88.8 deg at 81.0, 66.3, 101 kHz (typical, slow_cold, fast_hot) |
| planted layout fault (one Ci1 unit on the other side) | caught by LVS |
| area | 742.3 um by 224.4 um, 0.167 mm2 |

### Run time

The long benches print their CPU time and time points (cpu_s, time_points). In the CI run of
0444682:

| Bench | CPU a run | Time points a run | Runs |
|---|---|---|---|
| modulator | 1411 s, 1398 s, 1430 s (typical, slow_cold, fast_hot) | 190,340, 183,580, 194,420 | 3 |
| agreement, transistor run | 458 s, 452 s, 465 s | 63,321, 60,938, 64,534 | 3 |
| offset | 304 s to 348 s a sample, 9331 s in all | 48,386 to 54,956 | 30 |
| trim | 180 s | 29,422 | 1 |
| reset | 206 s | 32,891 | 1 |
| chop | 72 s to 75 s | 11,626 to 11,894 | 3 |

The whole `bash .ci/run` took 38.0 minutes of wall time on 8 cores, within the 45 minutes that CI
may take, and the sign-off's spec check of rufsigmadelta took 2168 s. The CI run of 0b2b23e, which
adds only unit tests, gave the same value in every row in 38.1 minutes. The agreement bench's
transistor runs added 1375 s of CPU. The offset, trim and chop benches now count 4 periods from the
fourth CLKS rise instead of 8 from the second, which took 17 % of their time points away (design
notes, "Offset reading after reset"); the offset bench used 9331 s against 13,018 s in the CI run
of b5946d4. In hand runs the model bench took about a minute a corner, most of it in its transistor
runs, and one Icarus run of 65,536 periods about 2 s. The CPU figures of this run are about 15 %
below those of b5946d4 for the same time points (the modulator 1411 s against 1674 s at
typical), so runs on this machine still differ by that much. The modulator bench still costs about
four times the 6 CPU minutes a corner that were planned, and the step guard in bench/sources.spi
is most of it. It keeps every step under 2 ns for 200 ns after each CLK edge and triples the time
points, but without it the kit's PSP models let Newton's iterate run away there and the transient
stops (design notes, "Modulator transient stops"). Two lighter guards each stopped a run that this
one runs through (design notes, "Step guard cost").

## Running it

The project needs the sign-off command `signoff`, ngspice with the IHP SG13G2 kit under
`PDK_ROOT`, Icarus Verilog, GNU make and Python 3 with numpy, scipy and the klayout module. Only a `signoff` run whose last line is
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
| bench/ | ngspice testbenches for the specification's and the project's rows, the gain calculation (bench/gain.py), the loop check (bench/loopcheck.py), the loop margins (bench/margin.py), the noise estimate (bench/noise.py), the run statistics (bench/runstats.py), the model and agreement benches (bench/model.py, bench/agreement.py), the model's runner (bench/behavioural.py) and its spectrum (bench/spectrum.py) |
| model/ | the behavioural model in real-number SystemVerilog: integrator, comparator, modulator and the testbench that reads its parameters and stimulus |
| layout/ | the first integrator's layout script (klayout.db) and the script that draws its picture |
| signoff/ | sign-off configurations of the modulator and of the drawn first integrator, the copies of the locked limits, and the list of open items |
| crossings/ | configuration of the crossed corners, run by `make crossings` |
| tests/ | unit tests of the project's own measurement code; tests/cases/ holds their input writers, tests/faults/ the planted faults |
| doc/ | design review, design notes, crossed corners, layout picture |
| tools/ | setup script |
