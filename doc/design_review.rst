Design review
=============

The plan was reviewed before any circuit was designed, from the specification and the plan alone.
The table keeps each finding with its failing case, severity, the fix that the design carries, and
the test or run that covers it now. A second review of the plan added R10 and R11, the review of
the first cut added R12 to R16, and the extraction of the drawn first integrator added R17. The
review of the chopped first integrator added R18 and R24 to R27, and the behavioural model brought
R19 to R23 with it. R22 was closed with the trim controller, in the CI run of 6e80233. The review
of the model and the controller added R28 to R33; R32 belongs to the power-down mode and R33 to
the first loop's noise, and both are open.
Figures name the run that made them, and each says whether it comes from a schematic or from the
extracted first integrator. 'The CI run of c48441a' (and of 44ac2a1 before it) is `bash .ci/run` on
a fresh clone of that commit, in which every bench that holds the first integrator simulated its
extraction. 'The CI run of 0444682' is the same for the model, the agreement bench and the
planted chop fault.

.. list-table::
   :header-rows: 1
   :widths: 5 18 7 22 22 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Trim units on the summing node inject no net charge, so every code gives the same offset.
     - high
     - Trim top plates sit on the switched top-plate node of Cdac1 (V_CMI in phase 1, summing node in phase 2), shared with Cs1.
     - bench trim at typical: codes -16, -1, 0, +1, +15.
     - Held: offsets -12.161, -0.582, +0.208, +0.886 and +11.787 mV, monotonic, 0.734 mV a step near code 0 (3.0 % from 0.75 mV over the span), first integrator extracted, CI run of 0444682.
   * - R2
     - Two's complement code on an array whose bits all add.
     - high
     - The 16-unit takes the other reference, weight -16.
     - The same trim sweep.
     - Held: the span from -16 to +15 is 23.95 mV, 31 steps of 0.773 mV, first integrator extracted, CI run of 0444682.
   * - R3
     - CI CPU time several times over budget.
     - high
     - Offset bench measures code 0, rounds the code, measures the one neighbour on the residual's other side, then sweeps supply and temperature, 4 periods to settle and 4 counted a point.
     - Each long bench prints cpu_s and time_points; README records the modulator's rate.
     - Closed by R28 in the CI run of ddbbd8e (131.7 CPU minutes, 18.9 minutes on 8 cores). Before it, in the CI run of b5946d4 the modulator bench took 1674 s, 1663 s and 1697 s of CPU (typical, slow_cold, fast_hot) against 6 minutes, and the offset bench 399 s to 469 s a sample against 2 minutes, most of it for the step guard of R12; the whole CI run took 42.7 minutes on 8 cores, within the 45 minutes but close: the same benches took 46.9 minutes in the CI run of 5abc06f on the same machine (48.2 for c48441a before the offset bench stopped repeating its first point, 42.3 for 44ac2a1 before the chopper). See README.
   * - R4
     - A sign-only binary search leaves a full step.
     - medium
     - The offset bench keeps the smaller of the rounded code and its neighbour on the residual's other side (the other neighbour can only leave more, as the transfer rises with the code). The controller measures the other of c and c + 1 after its five sign decisions and keeps the smaller word.
     - Offset bench residual at 27 C; trim_bench, around the model with the measured bit weights.
     - Held: trim_bench met in the CI run of 6e80233, where every case ended at the nearest code (+2.26 mV at -3), and either code at each exact half step. The planted fault that reverses the comparison gave 14 misses of 20 in the same run's fault check, and 14 in a hand run.
   * - R5
     - The OTA noise gain was left out of the noise budget.
     - medium
     - The noise bench counts the charge that leaves with the top plates, so the noise gain is C_T / Cs1 from the extracted block (2.12 to 2.14, R29); the input pair is chopped, so its flicker no longer sets its area (10 um2 a device).
     - inband_noise_circuit at every corner; the model bench (not built).
     - Held: 12.53, 10.04 and 15.02 uV (typical, slow_cold, fast_hot), extracted, CI run of ddbbd8e; the model injects the same estimate.
   * - R6
     - The minimum MIM unit breaks MIM.f.
     - medium
     - Unit 1.15 um square (1.32 um2, 2.17 fF).
     - KLayout DRC of the drawn first integrator, in signoff/integrator1.toml.
     - Held: zero errors in the kit's deck on the drawn block, with every trim unit a 1.15 um square, CI run of c48441a.
   * - R7
     - A reset across Ci moves the OTA input common mode to the output's.
     - medium
     - Reset ties the summing nodes to V_CMI and the outputs to VCM, holds phase 1, and clamps each OTA first-stage output to its replica so that the output stage does not fight the clear switches.
     - bench reset at slow_cold: OTA1 input common mode within 10 mV of V_CMI over 24 periods after a 2 ms reset.
     - Open: the reset bench runs through at slow_cold and reads 35.7 mV in the CI run of 9ba632a (40.8 mV in that of c48441a, 93.8 mV in that of 44ac2a1, 177.1 mV in that of 1b2c545). The clamp leaves only a few millivolts at release since the OTA's reference fix; the figure is a dip as each phase 1 starts (R18).
   * - R8
     - The port table gave the input pins twice the -6 dBFS level.
     - medium
     - VCM +/- 0.125 V on each pin.
     - bench/gain.py refuses a record whose INP - INN is not +/-250 mV within 2 mV; tests/test_gain.py covers it.
     - Held: the CI run of c48441a read +249.905/-250.165 mV, +249.907/-250.047 mV and +249.848/-250.188 mV at typical, slow_cold and fast_hot.
   * - R9
     - The gain estimate needs the exact bit window.
     - medium
     - v1 is read in phase 1, when the first integrator holds its end-of-phase-2 value, and the bits are read in the middle of the phase-2 intervals between the two readings.
     - tests/test_gain.py: known answers, a record whose bits lag by one period, a case where a window one bit out of place moves the gain by 2 %, and missing, cut and garbled records.
     - Held: the gain tests pass in make unit, with repeated and backwards time points added.
   * - R10
     - Trim polarity opposite to its natural reading: code +1 acted as -0.75 mV, so a controller written for +0.75 mV runs away.
     - high
     - The units of weight 1 to 8 take REFN on the plus side and REFP on the minus side, so code +1 adds +0.75 mV; the controller's bench model must take the signed step from the trim bench.
     - bench trim: step_mv is +0.734 mV in the CI run of c48441a, and trim_step would read 200 % for a reversed sign.
     - Held at typical; the controller rule is in its signoff/pending entry.
   * - R11
     - The start-up bench passes a bias that never starts, because its final value comes from its own record.
     - high
     - The final value comes from a separate operating point of the running bias, and t90 is printed only when the current at the end of the record lies within 5 % of it.
     - bench startup, rows bias_startup and bias_settled at every corner.
     - Held: the record ends within 0.0003 % of the operating point at every corner (schematic, CI run of c48441a). A scratch copy without the start-up device printed t90_us = failed at slow_cold.
   * - R12
     - Long transients stop with a NaN from a regenerative node: a Newton iterate ran to 1e7 V or more within a 5 ns to 30 ns step across a comparator decision, and the kit's PSP models return NaN there.
     - high
     - The StrongARM, the SR latch and every flip-flop are slowed by long devices and MIM loads on their state nodes. The long benches keep the step under 2 ns for 200 ns after each CLK rising edge with a breakpoint source.
     - bench modulator at every corner, bench reset at slow_cold, bench offset over its mismatch samples, all on the stock ngspice.
     - Held in the CI run of c48441a: the modulator ran all its periods at every corner, the reset bench ran through at slow_cold, and all ten offset samples ran at every corner, each with the first integrator extracted and chopped. The fast_hot samples that stopped in the CI run of 1b2c545 were mended by the OTA's reference fix (design notes, "First OTA at ff and -40 C"). The comparator decides in 70.9 ns, 82.7 ns and 69.3 ns.
   * - R13
     - The loop can misbehave while the gain reads right: BS fell with the end of the strobe, the DAC applied the wrong level and the second integrator sat at its rails, while the gain read 0.994.
     - high
     - bench/loopcheck.py reads the modulator record: v1 at the end of each phase 2, the second integrator's outputs against both rails, the bit density of each window, the DAC level that each first-integrator step shows against the bit on BS, and every CLKS period.
     - Rows loop_v1_swing, loop_v2_headroom, loop_density, loop_dac and loop_clks_period at every corner; tests/test_loopcheck.py (ideal loop, a rail, a lost CLKS edge, a swapped bit, an inverted BS, missing and garbled records).
     - Held in the CI run of c48441a: v1 at most 0.178 V, v2 at least 0.312 V from a rail, density within 0.0079, no DAC step against BS, no CLKS period off.
   * - R14
     - Power netted out current pushed into a bench source.
     - medium
     - The supply's power plus, for REFP, REFN and VCM, the magnitude of each pin's average current times its voltage. The bench prints I(VDD) and each pin's current.
     - bench modulator, row power.
     - Held: 3.523 uW at typical in the CI run of c48441a, with VDD at 2.926 uA, REFP 10.17 nA, REFN -10.45 nA and VCM 0.60 nA.
   * - R15
     - The loop benches rebuild the phase-2 network by hand, so an extracted first integrator would never enter the phase-margin rows.
     - medium
     - The OTA's gates and the summing nodes are separate pins of each integrator, and so are the CMFB's sensed node and the gate of its pair; the level above joins each pair. The loop benches instantiate integrator1 and integrator2 with their phases held by bench sources and break the loops at those pins, by a voltage and then by a current injection (design notes, "Loop benches on hand-built networks" and "Loop gain from one injection").
     - phase_margin_int1 and phase_margin_int2, the project's hold-phase and common-mode rows, and phase_margin_int1 in signoff/integrator1.toml.
     - Held: phase_margin_int1 reads 86.6, 79.5 and 88.8 deg on the extracted block (typical, slow_cold, fast_hot), the worse of the two chop states, CI run of c48441a.
   * - R16
     - Each alterparam and reset reloaded the netlist and the kit's models, about 16 s of CPU a point.
     - medium
     - The offset and trim benches set the supply, the bench's logic levels, the code and the temperature with alter and option temp. The modulator and reset decks no longer run their transient twice (design notes, "Transient run twice").
     - cpu_s and time_points of every long bench, recorded in the README.
     - Held for the reloads: the offset bench loads its netlist once a sample. The whole CI run of 0444682 took 38.0 minutes on 8 cores with the model and agreement benches, within the 45 minutes (42.7 for b5946d4 without them), and the long benches are still over their CPU budget (R3).
   * - R17
     - The drawn trim unit is larger than its MIM: each 1.15 um unit carries about 0.8 fF of top-plate wiring, so the step read 0.975 mV near code 0 and 1.017 mV over the span on the extracted block.
     - high
     - Cs1, Cdac1 and the Ci1 unit are 35.6 um squares (1.91 pF), so that one drawn unit is a 0.75 mV step (design notes, "Trim unit on the drawn block").
     - bench trim on the extracted first integrator, rows trim_step and trim_monotonic.
     - Held: 0.734 mV near code 0 and 0.773 mV over the span, 3.0 % from 0.75 mV, first integrator extracted, CI run of 0444682.
   * - R18
     - The first OTA's output pulled up hard and down weakly: at the start of each phase 2 both outputs sat high for about 200 ns and Ci1 carried the step to the summing nodes, so reset_common_mode read 93.8 mV at slow_cold (CI run of 44ac2a1, extracted).
     - medium
     - A 2 pF MIM across each floating class-AB pair (XCab1, XCab2, gb to ga) makes the NMOS gate follow the PMOS gate in a step; the hump fell from +77.4 mV to +16.8 mV (schematic). Resizing the output NMOS (with its replica and the sinks in the first attempt) was tried four ways and not kept (design notes, "Output pull-down").
     - reset_common_mode at slow_cold; the margins, loop rows and power at every corner.
     - Open: 35.7 mV at slow_cold, extracted, CI run of 9ba632a (40.8 mV in those of c48441a and 0444682, 93.8 mV in that of 44ac2a1). The deepest dip comes as phase 1 starts, where the falling chopper clock pulls the OTA's floating gate nets down, not from the top-plate switches: three switch sizes left the row near 39 mV. 2 pF from each gate net to VSS gave 11.9 mV but moved one slow_cold sample's trimmed offset to 0.96 mV and is not drawn (design notes, "Reset common mode on the drawn block"). The row is in signoff/pending with its attempts.
   * - R19
     - An offset in the model reads as noise: with 65,536 periods under a Blackman-Harris window a DC level fills bins 0 to 3, and 0.142 mV counted from bin 1 adds 100 uV against a 14 uV floor (65.0 dB against 82.4 dB by the loop equations).
     - high
     - bench/spectrum.py removes the record's mean (printed as the model's offset) and counts noise from bin 4 (1 Hz) to 32 Hz; the model bench's 1/f fit starts at 1 Hz.
     - tests/test_spectrum.py (0.142 mV added to a record moves its noise by less than 1e-6) and tests/test_model.py (0.2 mV at the model's input with the circuit's noise moves the SNDR by 0.07 dB).
     - Held. On the noiseless ideal loop the same 0.2 mV moves the SNDR by 1.96 dB through the loop's pattern noise, a listed miss (design notes, "Model test misses"), and a drift below 1 Hz still leaks into bins 4 and 5.
   * - R20
     - A model built with k = 1 clips its second integrator: clipped at +/-0.5 V it gives 75.8 dB and 21,734 of 65,536 bits differ from the unclipped loop.
     - high
     - The model keeps k = 1/3 as drawn (Cs2, Cdac2 and Ci2 read from the netlist) and clips v2 at the swing that its own integrator run gives (clip2 1.125 V, 1.014 V and 1.294 V differential at typical, slow_cold and fast_hot, CI run of 0444682).
     - tests/test_model.py: k = 1 and k = 1/3 give the same bits on the unclipped ideal loop; k = 1 clipped at 0.5 V changes 21,734 bits and reads 75.5 dB.
     - Held: the model's v2 peaks at 0.338 V at -6 dBFS (CI run of 0444682).
   * - R21
     - Every noise source could silently be zero, because $dist_normal takes and returns integers.
     - medium
     - Every source draws with a standard deviation of 1,000,000 and is scaled by sigma times 1e-6, each from a seed of its own.
     - tests/test_model.py: each source's whole-record variance (0.999 of sigma squared for kT/C, 1.004 for the OTA's white noise), the OTA's white noise in band (0.95 of its estimate), the 1/f source above the band (0.946).
     - Held for the draws. The in-band test within 10 % from one record fails for kT/C (0.607, seed 1) and for the 1/f source (0.877), because one record scatters by about 15 %; both stay in as listed misses (design notes, "Model test misses").
   * - R22
     - The trim controller's DONE window passes offsets past the range, and the drawn steps are not uniform.
     - medium
     - The whole transfer was measured once outside CI (``make trim-transfer``, extracted, typical, commit cb9e738). Half the widest step (0.528 mV) cannot reject +12.9 mV, which leaves 0.531 mV at code -16, so the window is half the step measured at trim time between c and c + 1, capped at half the widest (69 counts), plus 10 counts for the word's error (design notes, "Trim controller's DONE window"). The bench takes each bit's measured weight.
     - trim_bench cases +12.9 mV and -12.4 mV, which must end in FAIL; offset_trimmed.
     - Held: in the CI run of 6e80233, +12.9 mV ended at -16 with a word of 70 counts and -12.4 mV at +15 with -108, both FAIL, and offset_trimmed read at most 0.43 mV.
   * - R23
     - The agreement bench's transistor run would push CI past 45 minutes.
     - medium
     - The agreement record is 4 settling and 32 counted periods a polarity, 74.2 periods with its release against the modulator bench's 271.6 (16 settling periods until the CI run of ddbbd8e). The offset, trim and chop benches count 4 periods from the fourth CLKS rise instead of 8 from the second, with 17 % fewer time points (design notes, "Offset reading after reset").
     - CPU and time points of every long bench in the README, and the CI run's wall time.
     - Held: the agreement's transistor runs took 711 s of CPU and 65,650 time points in the CI run of ddbbd8e. Before R28, the whole CI run of 0444682 took 38.0 minutes on 8 cores. The agreement's transistor runs took 1375 s of CPU (458, 452 and 465 s) and the offset bench 9331 s against 13,018 s in the CI run of b5946d4; every long bench ran all its periods at every corner and sample with the loop rows met.
   * - R24
     - The first OTA's flicker noise was far over the budget: 33 uV, 23 uV and 70 uV from 1 Hz to 32 Hz at its input (typical, slow_cold, fast_hot, extracted), 67.6 dB by the loop equations.
     - high
     - The first OTA is chopped at fs/2: an input chopper of four NMOS switches at V_CMI between the summing nodes and the OTA's gates, an output chopper of four transmission gates between the OTA and OUTP, OUTN, and CH, CHB from a toggle flip-flop in the clock generator, break before make (README, the chopper paragraph).
     - chop_rejection (5 mV in series with one OTA gate), the chop rows of the clock generator, offset_untrimmed, model_sndr, and the planted fault of a chop flip-flop fed from its own Q.
     - Held: 5 mV in series with one OTA gate moves the offset by 0.3, 6.7 and 2.2 uV (typical, slow_cold, fast_hot), extracted, CI run of 0444682; the untrimmed offset over the 30 samples fell from 3.3 mV to 0.38 mV at most. The model gives 83.0, 84.1 and 81.5 dB, and 71.2, 72.2 and 70.0 dB with the chopper stuck (planted fault), CI run of 0444682.
   * - R25
     - The OTA's white noise, sampled over the loop's bandwidth, folds into the band: 164 uV, 142 uV and 203 uV a sample at the summing nodes (extracted, before the chopper), about 22 uV and 27 uV in band at the input at typical and fast_hot.
     - high
     - The noise bench estimates the in-band noise from .noise and kT/C, with the noise gain read from the extraction; the dominant devices were found with noiseless copies of the kit's models before sizing. The floating branch is bypassed to the first-stage outputs (2 pF), Cc is 10 pF, Rz 104 kohm, the pair smaller and its tail and sinks larger (design notes, "First loop noise" and "First loop noise on the extraction").
     - inband_noise_circuit at every corner; settling_int1 at slow_cold; model_sndr and the noise stretch row.
     - Held: 12.5, 10.9 and 14.9 uV (typical, slow_cold, fast_hot) against 16 uV, noise gain 2.41, 2.39 and 2.46, extracted, CI run of c48441a; the step of settle_int1 settles to 0.0009 % at slow_cold. The model injects the same estimate, and its spectrum reads 12.49, 11.07 and 14.91 uV in band for 83.0, 84.1 and 81.5 dB (CI run of 0444682). The switches' phase-2 noise above ten times the unity-gain frequency is still left out (design notes, "First loop noise"), and the stretch row (11 uV at typical) is not met.
   * - R26
     - A model noise source fitted to the density would be 17 dB too quiet.
     - high
     - The model's white OTA term a period carries the sampled variance at the summing nodes (ota_sigma, 75.0 uV at typical), times the noise gain and the chop state, and its 1/f part is fitted to the .noise density below fs/2.
     - tests/test_model.py: a run with only the OTA's white noise reproduces the estimate within 1 dB (-0.23 dB) and misses it with sigma doubled (+5.8 dB); the model bench's spectrum against its estimate.
     - Held: 12.49 uV in band against the 12.48 uV estimate at typical, 11.07 against 10.90 at slow_cold and 14.91 against 14.91 at fast_hot, CI run of 0444682.
   * - R27
     - The chop flip-flop might switch outside the step guard's 200 ns after each CLK rising edge.
     - medium
     - The toggle flip-flop is clocked by the divider with the other latches, slowed like them, and its CH, CHB edges follow the CLK edge within the guard.
     - clockgen at every corner (chop_delay, chop_nonoverlap, chop_period, chop_reset); the modulator bench at every corner and the reset bench at slow_cold run through.
     - Held: CH and CHB's last edge 46, 72 and 36 ns after CLK, break before make by 14, 16 and 11 ns (typical, slow_cold, fast_hot), period within 0.00001 %, reset state right, schematic, CI run of c48441a; the modulator and reset benches ran through.

   * - R28
     - CI failed on a host half as fast: the modulator bench ran past its 60 minutes at every corner. The whole run was about 2.4 million transient time points (offset 1.5 million, modulator 0.57 million, agreement 0.19 million), 613 a sample period, 500 of them in the 4 ns step guard's windows.
     - high
     - The nodes that ran away with longer steps were found with the diagnostic ngspice and slowed (comparator outputs, buffers, SR latch and StrongARM, clock generator inverters and CLKS, the next stages' outputs), and the guard then lightened to a vertex every 20 ns from 40 ns to 200 ns, with steps of at most 6 us where the circuit is settled (design notes, "Lighter step guard"). The offset bench runs three transients a sample with one-chop-period windows and both supplies in one run (design notes, "Offset windows of one chop period"), and the modulator and agreement benches settle 4 periods instead of 16.
     - Time points and CPU of every long bench in the README, from the CI run; every long bench runs through at every corner and sample.
     - Held: in the CI run of ddbbd8e the decks that print a count held 720,460 time points (and the model's block transients about 133,000 more), at most 298 a sample period (modulator at fast_hot) and 80,983 a run; 18.9 minutes on 8 cores and 131.7 CPU minutes, every row met before still met. In the CI run of 9ba632a, with the first integrator's own OTA, they held 731,073 and the modulator and the agreement's transistor run at typical 307 a sample period, 2.4 % over the budget (design notes, "Step guard vertex at the chopper's edge"); 16.5 minutes on 8 cores. On one run at typical on the circuits of 9eda647, 8 of the 10 samples' trimmed offsets agreed with the older bench within 0.05 mV and samples 1 and 2 read 0.059 mV and 0.057 mV less, because the reading still drifts after reset (design notes, "Offset windows of one chop period"); all codes agreed.
   * - R29
     - The noise count was right only by cancelling errors: summing-node density to ten times the unity-gain frequency, a noise gain of (C_T + C_pS) / Cdac1 = 2.41 to 2.46, and Cs1 for kT/C from the DAC pin's current.
     - medium
     - The noise bench counts the charge that leaves with each top-plate node, sum C (V_T - V) over every capacitor on it at the corner's MIM value, from 1 kHz to 1 GHz in both chop states, over Cs1 itself, with kT/C from Cs1 itself; NG = C_T / Cs1 serves the noise, the offset and the model (design notes, "Noise counted at the top plates").
     - inband_noise_circuit and the model's noise at every corner; the chop bench's straight run; tests/test_noise.py on known densities and capacitor lists.
     - Held: 10.71, 8.92 and 12.60 uV with NG 2.129, 2.120 and 2.139 (typical, slow_cold, fast_hot), extracted, CI run of 9ba632a (12.53, 10.04 and 15.02 uV in that of ddbbd8e). With the chopper held straight 5 mV at one OTA gate moved the offset by 10.53, 9.07 and 10.41 mV, an NG of 2.11, 1.81 and 2.08; the slow_cold reading came with the first integrator's own OTA (10.64 mV in the CI run of ddbbd8e) and is not traced yet.
   * - R30
     - One bench cannot carry both the gain and the agreement, since the locked rows name modulator.gain and agreement.gain_error_pct.
     - high
     - The agreement keeps its own bench and its short record (4 settling and 32 counted periods a polarity).
     - signoff lock and the spec check.
     - Held: lock passed and model_gain_agreement read 0.049, 0.066 and 0.081 %, CI run of ddbbd8e.
   * - R31
     - An offset bench that computes the code is not the controller: a sample at -0.36 mV rounds to code 0 where the controller keeps +1.
     - medium
     - The bench keeps the code-0 run and runs the neighbour on the residual's other side at 27 C and 1.2 V when the reading lies more than 0.34 mV from a code's centre, keeping the code that leaves less.
     - offset_trimmed; the bench prints the code and the neighbour's reading.
     - Held: in a hand run at fast_hot on the circuits of 9eda647 a sample read 0.357 mV at code 0, code -1 read -0.465 mV and code 0 was kept (design notes, "Offset windows of one chop period"). No sample of the CI run of ddbbd8e needed the neighbour.
   * - R32
     - Power-down as first planned cannot wake the bias, since the start-up node stays at VDD with the core off.
     - high
     - In power-down the start-up node is pulled to VSS and the kick device cut off by a series PMOS, both released with the core. Part of the power-down mode.
     - A wake-up bench from the power-down operating point at every corner, and the power-down supply current.
     - Open: the power-down mode is not built.
   * - R33
     - 84 dB at fast_hot lies beyond the OTA's levers within 4 uW.
     - medium
     - The loop's figure was split into the switches' part and the OTA's device groups before sizing. The first integrator now has an OTA of its own (cells/ota1.spice): floating-branch sources of low gm on a reference of their own and Cc 13 pF, with 2 pF each way across the integrator's outputs.
     - model_sndr_stretch printed at every corner; the noise bench's split in the design notes.
     - Open at fast_hot: model_sndr_stretch read 84.26, 85.78 and 82.99 dB (typical, slow_cold, fast_hot) and inband_noise_stretch 10.71 uV, CI run of 9ba632a (82.84, 84.95 and 81.48 dB and 12.53 uV in that of ddbbd8e). The split and the budget are in the design notes ("Sampled noise of the first loop"); at fast_hot 84 dB needs more pair current than 4 uW allows, and macro power at typical is 3.634 uW.

R10 and R11 came from a second reading of the plan, with no simulation. Two changes of the plan
were made while designing and are recorded here for the next review: reset holds phase 1 instead
of holding both phases low (with both low, every capacitor plate floated and the operating point
failed), and the OTA's refresh capacitors join the outputs in phase 2, so the comparator's strobe
at the start of phase 1 sees no charge-sharing step.
