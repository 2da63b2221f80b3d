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

Both integrators are delaying and share one OTA topology: a PMOS-input two-stage Miller amplifier
whose output stage is class AB under floating class-AB control, with a series nulling resistor and
switched-capacitor common-mode feedback. The first integrator's OTA (cells/ota1.spice) has
floating-branch sources of low gm on a reference of its own and 13 pF of Cc, and the first
integrator carries 2 pF each way across its outputs, all for the noise. Switches on capacitor bottom
plates are transmission gates, the top plates switch at V_CMI (0.25 V, the OTA input common mode),
and every capacitor is cap_cmim. The trim units hang on the switched top-plate node of Cdac1, so
each set unit moves a fixed charge into the first integrator every period.

The first OTA is chopped at fs/2, because its flicker noise alone would cost about 10 dB of the
78 dB. An input chopper of four NMOS switches at V_CMI sits between the summing nodes and the OTA's
gates, and an output chopper of four transmission gates between the OTA and OUTP, OUTN. Ci1 still
runs from the summing node to its own output, so the loop keeps its sign in either state, and the
OTA's offset and flicker reach the charge balance multiplied by +1, -1, +1, ... (a tone and noise
near 8.192 kHz, which the decimator removes). CH and CHB come from a toggle flip-flop in the clock
generator, clocked by the divider as phase 1 starts. They change once a sample period, break before
make, while the summing nodes see only Ci1 and the OTA's gates, so a chop edge integrates nothing.

The trim code is found at 27 C with the input shorted by a small controller, rtl/trim_ctrl.sv. It
forms a sinc2 word of the bitstream every 256 periods, sets the five bits by successive
approximation, compares the codes c and c + 1 and keeps the better one, and checks the last word
against half the step it has just measured plus the word's error, all in 0.328 s. The kit's stock
OpenROAD flow places and routes it (flow/trim_flow.sh).

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the operating conditions,
every figure at each corner with its source, the trim procedure with its timing, and the plots.

## Results

Every figure below comes from the CI run of `bash .ci/run` on a fresh clone of commit 9ba632a, whose
`signoff run signoff/rufsigmadelta.toml` ended SIGNOFF OPEN with reset_common_mode its one open
row, and whose `signoff run signoff/integrator1.toml` ended SIGNOFF PASS. Each bench ran at the
three corners of the specification (typical: tt, 1.2 V, 27 C; slow_cold: ss, 1.08 V, -40 C, res and
cap wcs; fast_hot: ff, 1.32 V, 105 C, res and cap bcs). The first integrator is simulated from its
extracted layout in every bench that holds it, and every other block from its schematic (signoff
prints such rows as "on the schematic"). Rows that are not met are listed in `signoff/pending`
with their reasons.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| gain_typical, gain | 0.98 to 1.02 | 0.99910 | fast_hot | transistors, first integrator extracted | met |
| power | at most 5 uW at typical | 3.634 uW | typical | transistors, first integrator extracted | met |
| phase_margin_int1, worse chop state | at least 55 deg | 66.6 deg | slow_cold | loop bench, extracted | met |
| phase_margin_int2 | at least 55 deg | 87.9 deg | slow_cold | loop bench, schematic | met |
| bias_startup | at most 200 us | 7.39 us | slow_cold | start-up bench, schematic | met |
| offset_trimmed, 10 samples a corner | at most 1.0 mV | 0.39 mV | fast_hot | offset bench, extracted | met |
| model_sndr, -6 dBFS at 10.25 Hz | at least 78 dB | 82.99 dB | fast_hot | behavioural model | met |
| model_gain_agreement | at most 1 % | 0.083 % | fast_hot | model against transistors | met |
| trim_bench, trim_reset | 0 failures, 0 unknown outputs | 0 of 20 cases, 0 of 12,843 checks | typical | controller around the model, Icarus | met |
| trim_route, trim_setup_slack, trim_hold_slack | 0, at least 0 ns, at least 0 ns | 0, 24,410 ns, 0.133 ns | slow and fast | stock OpenROAD flow | met |
| reset_common_mode | at most 10 mV | 35.7 mV | slow_cold | reset bench, extracted | open |
| model_sndr_stretch | at least 84 dB | 84.26, 85.78, 82.99 dB (typical, slow_cold, fast_hot) | fast_hot | behavioural model | stretch, met at typical and slow_cold |
| inband_noise_stretch | at most 11 uV at typical | 10.71 uV | typical | .noise with kT/C, extracted | stretch, met |

The project's own rows in the same run (the loop check, hold-phase and common-mode margins, the
first loop's noise estimate, settling, the chopper, the clocks, the comparator and the trim step)
are all met, and the run's spec/table.md lists each at every corner. The planted bias start-up
fault (the start-up capacitor taken to VDD) was caught by bias_startup in the same run, the
planted layout fault by LVS, the planted chop fault (the chop flip-flop fed from its own Q, so that
CH never toggles) by model_sndr, which fell to 73.75, 74.76 and 72.26 dB (typical, slow_cold,
fast_hot), and the planted logic fault (the comparison of c and c + 1 reversed) by trim_bench, with
14 of its 20 cases missed.

The modulator bench shows that the loop works, not only that it ran. bench/loopcheck.py reads
the same record as the gain calculation and compares it with the ideal loop: v1 at the end of
each phase 2 (the ideal loop reaches 0.18 V at +/-0.25 V), the second integrator's outputs
against both rails at every point, the bit density of each counted window, the DAC level that
each step of the first integrator shows against the bit on BS, and every CLKS period. The power
figure adds the magnitude of each reference pin's current times its voltage to the supply's
power. At typical VDD carries 3.018 uA, REFP 10.19 nA, REFN -10.45 nA and VCM 0.58 nA.

After release from reset at slow_cold, the OTA1 input common mode leaves V_CMI by 35.7 mV, so the
row stays open. The deepest dip comes as phase 1 starts, where both chopper clocks are low for about
26 ns and the falling one, wired beside the OTA's floating gate nets, pulls them down. The outputs'
hump in phase 2 reads +14.0 mV. 2 pF from each gate net to VSS brought the row to 11.9 mV in a hand
run, but moved one slow_cold sample's trimmed offset to 0.96 mV, so they are not drawn (design
notes, "Reset common mode on the drawn block").

The noise row is the circuit's share of the noise budget, counted by the charge that each side's
top-plate node carries away when its phase-2 switch opens: the sum of C (V_T - V) over every
capacitor on that node (Cs1, Cdac1, the trim units and the extracted wiring, at the corner's MIM
value), formed by noiseless sources in the first integrator's phase-2 network. Its .noise density
from 1 kHz to 1 GHz, over Cs1 and the root of the OSR, in the worse chop state, is added to 4 kT /
(Cs1 OSR) for phase 1. It read 10.71, 8.92 and 12.60 uV (typical, slow_cold, fast_hot), of which
kT/C is 5.83, 4.90 and 6.89 uV, against 12.53, 10.04 and 15.02 uV before the first integrator had an
OTA of its own. The noise gain NG = C_T / Cs1 is 2.129, 2.120 and 2.139 on the extracted block. The
chop bench checks it on the offset: with the chopper held straight, 5 mV in series with one OTA gate
moves the offset by 10.53, 9.07 and 10.41 mV (NG 2.11, 1.81 and 2.08). The low slow_cold reading is
new with this OTA (10.64 mV before) and is not traced yet. The noise row is an estimate from .noise
and kT/C, not a spectrum; the behavioural model turns it into SNDR (below; design notes, "Noise
counted at the top plates" and "Sampled noise of the first loop").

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
from seeded sources: a white sequence a period with the sampled variance of the top-plate charge,
and a bank of first-order sections for the 1/f part below fs/2.

The model bench (bench/model.py) takes every parameter from transistor runs at its own corner,
through the same header and netlist that signoff gives every bench. The noise bench's deck gives
the first OTA's DC gain, the first loop's unity-gain frequency, the noise gain, the sampled noise a
period and, from the top-plate charge's density below fs/2, the 1/f coefficient, all on the
extracted block. Transients of each integrator give its slew rate and swing, the second integrator's loop
bench its gain and bandwidth, and a short run of the clock generator after reset the chop
sequence, so a chopper that stops toggling shows in the model. Cs, Cdac, Ci and the trim units are
read from the netlist (the extraction for the first integrator). The spectrum takes 65,536 periods
of a -6 dBFS tone at 10.25 Hz, removes the mean, applies a Blackman-Harris window and counts noise
and distortion from 1 Hz to 32 Hz. The printed noise_uv is the estimate from .noise and kT/C that
the model injects, and the spectrum's own in-band noise read 10.83, 9.09 and 12.53 uV against it.

The parameters of the CI run of 9ba632a:

| Parameter | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| OTA1 DC gain, gates to outputs | 5234 | 7285 | 2056 | noise deck, extracted |
| first loop's unity-gain frequency | 59.4 kHz | 46.4 kHz | 71.4 kHz | noise deck, extracted |
| noise gain ng1 = C_T / Cs1 | 2.129 | 2.120 | 2.139 | noise deck, extracted netlist |
| sampled OTA noise a period, from the top-plate charge | 67.5 uV | 56.3 uV | 78.9 uV | noise deck, extracted |
| 1/f coefficient K | 0.77e-10 V2 | 0.61e-10 V2 | 1.07e-10 V2 | noise deck, extracted |
| kT/C a period, input-referred | 93.2 uV | 78.4 uV | 110.3 uV | 4 kT / Cs1, Cs1 the MIM at the corner |
| first integrator's slew rate and swing, differential | 0.50 V/us, 1.198 V | 0.81 V/us, 1.079 V | 0.26 V/us, 1.313 V | bench/model_int1.sp, extracted |
| second loop's DC gain and unity-gain frequency | 625, 25.0 kHz | 513, 20.8 kHz | 755, 31.5 kHz | loop_int2 deck, schematic |
| second integrator's slew rate and swing, differential | 1.17 V/us, 1.125 V | 1.03 V/us, 1.014 V | 1.27 V/us, 1.294 V | bench/model_int2.sp, schematic |
| Cs1, Cdac1, Ci1 | 1.920, 1.920, 13.48 pF | | | extracted netlist, nominal MIM |
| trim bits 0 to 4 | +0.700, +1.627, +3.008, +6.351, -12.491 mV | | | extracted netlist |
| chop sequence after reset | -1, +1, -1, +1, ... | same | same | bench/model_chop.sp, schematic |
| comparator offset and hysteresis | 0.5 mV, 1 mV | same | same | bound from the comparator bench |

The agreement bench runs the whole modulator on transistors for 4 settling and 32 counted periods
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
terminals and size from cells/integrator1.spice and cells/ota1.spice, and keeps only the placement
by device name and the layout's own choices. The input chopper ends the NMOS switches beside the
input pair, and the output chopper's transmission gates straddle the well edge beside the output
devices; each runs in an order mirrored about its centre with plus and minus exchanged, and its
stubs and the tracks of the partner nets (SP and SN, CP and CN, oap and oan) are drawn equal.
signoff/integrator1.toml judges the block alone. In the CI run of 9ba632a:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS | match |
| extraction | 10,476 fF of wiring capacitance |
| phase_margin_int1, extracted, worse chop state | 76.9, 66.6, 78.8 deg at 59.4, 46.4, 71.4 kHz (typical, slow_cold, fast_hot) |
| planted layout fault (one Ci1 unit on the other side) | caught by LVS |
| area | 862.1 um by 225.4 um, 0.194 mm2 |

### Run time

CI counts its cost in transient time points, which no host changes: at most 1.0 million in the
whole run, at most 300 a sample period in every long bench, and no run above 100,000. In the CI
run of 9ba632a:

| Bench | Time points a run | A sample period | CPU a run | Runs | Time points in all |
|---|---|---|---|---|---|
| modulator | 83,480, 79,571, 81,319 (typical, slow_cold, fast_hot) | 307, 293, 299 | 717 s, 761 s, 786 s | 3 | 244,370 |
| agreement, transistor run | 22,766, 21,614, 22,224 | 307, 291, 299 | 187 s, 200 s, 206 s | 3 | 66,604 |
| offset | 10,061 to 10,554 a sample (three runs) | 275 to 288 | 72 s to 91 s a sample | 30 | 308,869 |
| trim | 11,377 (five runs) | 277 | 87 s | 1 | 11,377 |
| reset | 13,211 | 233 | 95 s | 1 | 13,211 |
| chop | 6,685 to 6,862 (three runs) | 273 to 280 | 47 s to 48 s | 3 | 20,259 |
| clockgen, comparator, startup | 2,015 to 11,718 | | 1 s to 30 s | 9 | 66,383 |

The decks that print a count hold 731,073 time points (720,460 in the CI run of ddbbd8e, before
the first integrator had an OTA of its own). The modulator and the agreement's transistor run at
typical take 307 points a sample period, 2.4 % over the budget: the slower first loop and its
output capacitors added about 2 % and the step guard's vertices around the chopper's edge the rest
(design notes, "Step guard vertex at the chopper's edge"). The model's block transients
(bench/model_int1.sp, model_int2.sp and model_chop.sp) print no count and were not recounted for
this run; in the CI run of ddbbd8e their records held 132,697 accepted time points. The whole
`bash .ci/run` took 16.5 minutes of wall time on 8 cores; its CPU time was not measured. The CI
run of ddbbd8e took 18.9 minutes and 131.7 CPU minutes, against 46.3 minutes and 336 CPU minutes
for the CI run of 6e80233 on this machine. On 2 cores that CPU would take about 66 minutes, within
the 90 that CI allows there.

Three changes gave the time back. The step guard in bench/sources.spi has a vertex every 20 ns from
40 ns to 200 ns after each CLK rise, where it had one every 4 ns from 4 ns, and the long benches
take steps of at most 6 us where every node is settled. That was safe only once the nodes that
ran away with longer steps were slowed in the comparator and the clock generator (design notes,
"Lighter step guard"). The offset bench reads one chop period a window and runs three transients
a sample where it ran eight or nine: code 0 at 27 C, then 1.32 V and 1.08 V in one run at -40 C
and one at 105 C, with the rounded code and its neighbour at 27 C only where they are needed (no
sample of this run needed either; design notes, "Offset windows of one chop period"). The modulator and agreement benches settle 4
periods after each input step instead of 16, which moved no gain by more than 5e-5.

## Running it

The project needs the sign-off command `signoff`, ngspice with the IHP SG13G2 kit under
`PDK_ROOT`, Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and Yosys, GNU
make and Python 3 with numpy, scipy, matplotlib and the klayout module. Only a `signoff` run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the list in
`signoff/pending`.

```
make setup sim     # install what is missing, then run the modulator at typical: gain and power
make setup test    # install what is missing, then the unit tests and a whole sign-off run of each configuration
make layout        # draw the first integrator into build/gds/integrator1.gds
make crossings     # each block's shortest bench at four crossed corners, outside CI
make trim-transfer # all 32 trim codes on the extracted first integrator at typical, into bench/trim_transfer.csv
make plots RUN="CI run of 0123abc"   # the datasheet's plots from build/signoff/rufsigmadelta
```

`make setup` stops with a clear message where the kit or `signoff` is missing. CI runs
`bash .ci/run`, which does the same as the second command on a fresh clone.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, ota (second integrator), ota1 (first integrator), integrator1, integrator2, comparator, clockgen, modulator |
| bench/ | ngspice testbenches for the specification's and the project's rows, the gain calculation (bench/gain.py), the loop check (bench/loopcheck.py), the loop margins (bench/margin.py), the noise estimate (bench/noise.py), the run statistics (bench/runstats.py), the model and agreement benches (bench/model.py, bench/agreement.py), the model's runner (bench/behavioural.py) and its spectrum (bench/spectrum.py), the trim controller's bench and reset test (bench/trim_ctrl.py and the two testbenches), and the recorded trim transfer |
| rtl/ | the trim controller in SystemVerilog |
| flow/ | the trim controller's stock OpenROAD flow: script, ORFS configuration, SDC and the timing script |
| model/ | the behavioural model in real-number SystemVerilog: integrator, comparator, modulator and the testbench that reads its parameters and stimulus |
| layout/ | the first integrator's layout script (klayout.db) and the script that draws its picture |
| signoff/ | sign-off configurations of the modulator and of the drawn first integrator, the copies of the locked limits, and the list of open items |
| crossings/ | configuration of the crossed corners, run by `make crossings` |
| tests/ | unit tests of the project's own measurement code; tests/cases/ holds their input writers, tests/faults/ the planted faults |
| doc/ | datasheet and its plots (made by doc/plots.py), design review, design notes, crossed corners, layout picture |
| tools/ | setup script |
