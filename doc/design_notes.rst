Design notes
============

Each entry is a failure met while designing, with its cause and the fix that is now in the
netlists or the layout. Every figure comes from a schematic simulation, a hand run of the block's
bench or of a cut-down deck while designing, unless the entry says extracted or names the signoff
run.

OTA output railed at typical
----------------------------
The first OTA sized its first-stage sinks for 325 nA, more than the input pair, the floating
class-AB branch and the whole CMFB pair could supply, so the output sat at VDD with the CMFB pair
at its limit. The sinks were cut to 300 nA nominal and the CMFB tail doubled to two reference
units, so the CMFB pair delivers about half its current at typical and stays in range at
slow_cold and fast_hot.

Narrow mirror devices
---------------------
A 0.5 um wide replica mirrored into a 2.6 um wide sink gave 351 nA where 260 nA was meant at
slow_cold, because the narrow device has a higher threshold. Every NMOS of the replica family is
now made of 1 um fingers at one length, and the PMOS output device uses the same finger width as
its replica.

Kit device limits
-----------------
The kit's layout cells take at most 10 um of length and width, so the 16 um long NMOS of the
first OTA became 10 um and the 20 um wide input devices became two 10 um devices in parallel.

Loop bench latched
------------------
The first loop-gain fixture tied each summing node to its own output through a level shift. That
path also carries the common mode, and with the PMOS input pair it closes a positive common-mode
loop, so the operating point latched with the outputs at VDD. The fixture now servos the summing
nodes to V_CMI plus or minus half the output difference only.

Gate leakage against a 1 Tohm bias
----------------------------------
At fast_hot the input pair's gate leakage is tens of pA, so 1 Tohm bias resistors on the
summing nodes left them near 1 V. The loop benches now close their DC paths through inductors,
which are open above 100 Hz.

Phase margin near the limit
---------------------------
With a 52 kohm nulling resistor the first integrator's loop had 57 degrees at typical. The
resistor is now 208 kohm (0.5 um by 400 um of rppd), which puts the zero near the output pole,
and the margin is about 100 degrees at every corner.

Reset operating point
---------------------
With both phases low in reset, every bottom plate and top plate floated and the operating point
failed with a time step too small. Reset now holds phase 1, so the top plates are parked at V_CMI
and the bottom plates on their inputs, and every capacitor plate is driven.

Reset current
-------------
Clearing the integrator by holding its outputs at VCM fought the class-AB output stage, which
followed its open-loop first stage to a rail. The operating point drew 523 uA. In reset the OTA
now clamps each first-stage output to the replica node of its output stage, so both output
devices carry their quiescent current and the clear switches hold the outputs with nanoamps.

Comparator metastable at the operating point
--------------------------------------------
Phase 1 is held in reset, so the StrongARM was strobed with equal inputs and the operating point
sat on its metastable point, drawing 27 uA. The strobe is now gated by reset, so the StrongARM
stays precharged until the first phase 1 after release.

Comparator clock node
---------------------
At slow_cold the comparator bench stopped with a time step too small on its clock input once a
gate was added there. The bench drove that node through 1 kohm with only 20 fF of wire. It now
carries the rest of the P1A net (300 fF), as in the macro, and runs at every corner.

Simulation cost
---------------
The modulator at reltol=1e-3 took 8.8 s of CPU a sample period, so the modulator bench would
need about 43 minutes a corner. Most time points cluster on the clock edges. With trtol=30 the
step grows through the settled part of each phase, and the cost fell to 1.5 s a period. A first
integrator clocked by ideal phases gave the same integrator steps to 2e-5 with and without it.

Trim drivers without load
-------------------------
With code 0 the two shared trim drivers carried no unit, only switch junctions. At the end of
phase 2 their nodes floated on a few femtofarads and the modulator transient stopped with a time
step too small near REFP after 20 periods. Each driver node now carries its 10 fF wire estimate,
and 41 periods ran clean.

Bias sinks too soft
-------------------
A plain long-channel NMOS sink in weak inversion still changed its current by about 8 % between
0.45 V and 1.0 V on its drain, even at L = 40 um, so IB1 could not hold 3 % over the OTA
reference's range. Every sink is now cascoded from a reference stacked on the mirror diode, which
costs no extra current, and IB1 moves from 99.51 nA to 99.83 nA over that range at 1.08 V.

V_CMI from a plain PTAT tap
---------------------------
A tap carrying the PTAT core current gave 0.19 V at -40 C and 0.32 V at 105 C, outside the
0.2 V to 0.3 V window of the OTA input. A shunt of two stacked diode-connected NMOS now takes
about a quarter of the tap current at 27 C, more when hot and less when cold, and V_CMI stays
within 0.224 V to 0.275 V over the corners, supply and temperature.

Comparator hysteresis
---------------------
The SR latch's gates loaded the two StrongARM outputs differently in each latch state, which gave
1 mV to 2 mV of hysteresis. Small buffers now sit between the StrongARM and the latch.

Comparator leakage
------------------
Minimum-length PMOS and a 2 um tail leaked 43 nA to 62 nA at fast_hot. The PMOS are now 0.3 um
to 0.5 um long and the tail 1 um wide, and the leakage was 16 nA to 18 nA. Since the
regenerative loops were slowed (see "Modulator transient stops"), the comparator bench reads
97 nA decided and 54 nA precharged at fast_hot in the CI run, against 6.0 nA and 1.8 nA at
typical. The cause is not traced yet. No power limit applies at fast_hot.

Clock latches decided by the solver
-----------------------------------
Plain transmission-gate flip-flops clocked from an inverter chain worked at reltol=1e-4 and
0.5 us steps, but at the modulator bench's 2 us steps the clock edge and the data change fell in
one time step, and the divider missed edges or ran at the CLK rate. The master node is now written
through 4 um long devices into 24 fF, so it cannot follow data that changes with the clock, and
the divide-by-two gives every CLKS period at 61.035 us at reltol=1e-3 and trtol=30.

Divider released early
----------------------
With D taken from the inverted output, the slow master disagreed with the cleared slave and the
divider left reset half a period early. Its next state is now NOR(q, reset), which is cleared
with it.

Clock input time step
---------------------
At slow_cold the transient stopped with a time step too small on CLK. A 10 kohm rppd in series
with the clock input removed it in every run since.

Internal clock name
-------------------
An internal node named clk was the CLK port, because ngspice ignores case, so an inverter drove
the clock pin. The internal clocks are now named clock and clock_n.

Ideal reference capacitors
--------------------------
With an ideal 100 nF capacitor on REFP, REFN and VCM, the modulator transient stopped with a time
step too small on REFP at the end of a phase 2, once the step had been cut so far that the
capacitor's admittance swamped the node. Each bench capacitor now has 1 ohm in series, as a board
capacitor and its trace would, and the same run goes through.

Modulator transient stops
-------------------------
The whole-modulator transient stopped with a time step too small, reported on REFP or VCM, 10 ns
to 70 ns after a CLK rising edge (0.43 ms at typical and 0.36 ms at slow_cold in the first
signoff run). The node named is a NaN in the solution. Within one Newton iteration of a 5 ns to
30 ns step across a comparator decision, the iterate of a regenerative node ran to 1e7 V or
more, where the kit's PSP models return NaN, and ngspice retries each smaller step from that
diverged iterate, so no step recovers. The same weakness also let the solver settle a latch in its
other state with no NaN: in one record that ran through, BS fell with the end of the strobe, the
DAC fed back the wrong level, and the second integrator sat at its rails while the gain still
read 0.994.

Two changes together fixed it, and neither alone did:

- Every regenerative loop is slowed well below the simulator's steps. The StrongARM has an 8 um
  long tail, 1 um long gates, 200 fF on its outputs and 100 fF on the input pair's drains. The SR
  latch gates are 1 um long with 100 fF on each latch node. Each flip-flop has 1 um long
  transmission gates, 100 fF on its slave node and 50 fF on its other latch nodes. The
  comparator still decides 70 ns to 83 ns after the strobe at the three corners, against the
  30 us of phase 1.
- The long benches keep the step short where the loops switch. ngspice has no maximum step for a
  window, but it never steps across a source breakpoint, so bench/sources.spi has a source on a
  node of its own with a vertex every 4 ns for 200 ns after each CLK rising edge. The phases
  switch 62 ns to 69 ns after the edge at typical, and BS 105 ns to 111 ns after it at typical,
  90 ns to 122 ns at fast_hot and 130 ns to 180 ns at slow_cold. A first guard from 20 ns to
  144 ns let the slow_cold modulator stop at 13.3 ms and the reset bench at 3.03 ms, each within
  about 50 ns of a stretch that it left open.

With both, the modulator runs all its periods, and its record matches the ideal loop (v1 within
+/-0.143 V at the end of phase 2, a bit density within one bit of ideal, every DAC step with the
sign of its bit, and every CLKS period at 61.035 us). A run of the slow_cold deck without the
guard, through a diagnostic ngspice that restarts each retry from the last accepted solution,
listed 13 runaway iterates in 18 ms, at tried steps of 8 ns to 39 ns and 26 ns to 136 ns after a
CLK edge: in the comparator, a clock generator driver, switches of both integrators, an OTA's
class-AB stack, the bias and the CLKS load. That build is for diagnosis only, and every figure
here comes from the stock ngspice.

Step guard cost
---------------
After each breakpoint ngspice cuts the step to a tenth of the spacing and the order to one, then
doubles the step, so the guard takes about four steps a vertex. It triples the time points (about
600 a period against 166 without it, in a hand run of a cut-down modulator deck at typical, on
the schematic) and doubles the CPU time. On a host that ran the same benches 2.5 to 3 times
slower than the host of the CI run of 78b0ec9, the CI run of 6dd6be5 (3229 s of CPU against
1087 s for the modulator at typical, schematic) was stopped after 55 minutes with a third of its
offset samples done. Two lighter guards were tried in CI, and each stopped a run that the guard
above runs through (all schematic):

- a vertex every 5 ns, for 150 ns after the CLK rise where CLKS rises and 200 ns after the one
  where the comparator is strobed (CI run of 8f612a0): the modulator's time points at typical
  fell to 145,585 from the 185,392 of the CI run of 1b2c545, but its CPU time only to 2815 s from
  2903 s, and one slow_cold offset sample stopped with a time step too small 85 ns after a CLK
  edge, inside the window;
- a vertex every 4 ns with the same windows, 152 ns and 200 ns (CI run of f39d636): that offset
  sample ran through in a hand run, but the modulator at typical stopped at 3.79 ms, 73 ns after
  a CLKS edge, again inside the window.

So whether a run meets a runaway turns on the whole step pattern, and a guard that keeps the step
under 2 ns in its windows does not make the circuits safe. The guard stays as above, with which the
modulator at every corner and all ten slow_cold offset samples ran through in the CI run of
78b0ec9, and the lasting fix is in the circuits: regenerative loops slow enough that ngspice's own
steps near an edge cannot run away. The offset bench was made cheaper instead: it measures the one
neighbour of the rounded code on the residual's other side, as the other one can only leave more,
and it stops after its last reading, 9 runs of 11.75 periods after release a sample instead of 10
of 13.

First OTA at ff and -40 C
-------------------------
The offset bench sweeps each process corner to -40 C and 105 C. At ff and -40 C the first OTA's
outputs sat at VDD with its first-stage outputs near 0.22 V, and the offset read 1.35 mV with no
mismatch; two of ten mismatch samples stopped there in the CI run of 1b2c545. Operating points of
the loop bench's network showed the cause. The half reference unit that sets the NMOS stack was a
single 1 um wide device, and it delivered 0.53 to 0.59 of a unit over the corners because the
narrow device runs strong. The first-stage sinks copy it six times, so they pulled 5 % to 19 %
more than the sources could supply, and the CMFB pair already sat at 80 % of its range at
typical. Single devices of other lengths gave 0.49 to 0.55 and moved the balance from one end of
the CMFB range to the other. The half unit is now two whole units in series, which gives 0.492 to
0.507 over the corners, and the CMFB pair sits at 0.46 to 0.54 of its range. In hand runs of the
offset bench on the schematic, the nominal ff offset fell to 0.03 mV, and all ten fast_hot samples
ran through at 0.165 mV to 0.517 mV. The class-AB quiescent current at typical fell from 323 nA to
275 nA a side.

Input common mode after reset
-----------------------------
At slow_cold the reset bench read 177.1 mV (CI run of 1b2c545). We took the cause to be the output
clamp to VCM in reset, and a run with the outputs saved showed that it is only a small part. The
output common mode stepped by 19 mV at release, the CMFB balance error at ss and -40 C, and left
15 mV at the end of the first phase 2. The larger effect is a spike about 0.16 us into every
phase 2, with or without a reset. The output that must rise is pulled up hard by its PMOS device,
while the one that must fall is pulled down slowly by the long output NMOS, so both outputs sit
high for about 200 ns and Ci1 carries that to the summing nodes, which are back within 2.5 mV
after 1 us. After the reference fix above, the release step is 7.5 mV and the spike is 132.9 mV
in steady state on the schematic (hand runs). With the extracted first integrator and Cs1 of
1.91 pF the row reads 93.8 mV (CI run of 44ac2a1). The row stays open. It needs a class-AB output
that pulls down as hard as it pulls up, or a faster common-mode path.

Transient run twice
-------------------
The modulator and reset decks held .meas lines and ran the transient from their control blocks. In
batch mode ngspice then runs the whole transient a second time after the control block, so the
modulator bench took 2066 s of CPU at typical for 918 s of work, and the second pass failed its
parameter measures. Both decks now end their control block with quit.

Run statistics across runs
--------------------------
The offset and trim benches now set the supply, code and temperature with alter and option temp
between runs, so the netlist and the kit's models are loaded once. ngspice's time point and
analysis time counters then run on from one run to the next, and the old script added them up
as if each run started again. bench/runstats.py now adds each counter's increments and starts
again only where the counter falls, as it does after a reset.

First integrator swing at the start of phase 2
----------------------------------------------
For about 65 ns after phase 2 begins, v1 jumps to 0.31 V differential while the charge of Cs1 and
Cdac1 reaches Ci1, and then settles to the loop state. The loop check reads v1 as the loop state,
at the end of each phase 2, where the record at typical stays within +/-0.143 V like the ideal
loop. The second integrator's headroom is checked at every point of the windows.

Loop benches on hand-built networks
-----------------------------------
The loop benches first copied the phase-2 network by hand around a bare OTA, because the loop has
to be broken at the OTA's gates and those sat inside integrator1. An extracted first integrator
would then never have entered the phase-margin rows. The OTA's gates (GP, GN) and the summing
nodes (SP, SN) are now separate pins of each integrator, and so are the CMFB's sensed node (CMS)
and the gate of its pair (CMG). The modulator joins each pair with one net, as the top-level
layout will with one short strap beside the pins, and the loop benches put their break source
there. The cells' own switches, capacitors and trim array now load the loop, and the figures at
typical did not move: 97.6 deg for the first integrator and 102.9 deg for the second (hand runs
of loop_int1 and loop_int2, schematic). The trim bench at typical gave the same five offsets as
in the CI run of 1b2c545 after the change (hand run, schematic).

Wire loads of the drawn block
-----------------------------
The schematic of integrator1 and of its OTA carried estimated wire capacitors. They are gone,
because LVS refuses ideal elements and the extraction of the drawn block now gives the real
wiring. The second integrator shares the OTA's netlist, so it lost the OTA's 20 fF of internal
wire estimates as well and keeps its own on its outer nodes.

Loop gain from one injection
----------------------------
The loop benches first injected a voltage at the break alone. That reads the loop gain correctly
only where the driven side does not load the break, and the gates of the 80 um2 input pair do.
The benches now run a second sweep that injects a current at the same break, and bench/margin.py
combines the two after Middlebrook. On the schematic at typical the first integrator's phase-2
margin went from 94.5 deg by the voltage alone to 91.6 deg, and the second integrator's from 101.8
deg to 92.4 deg (hand runs). A unit test loads a known loop at 1.5 times its impedance, where the
voltage alone never crosses unity.

Trim unit on the drawn block
----------------------------
On the extracted first integrator the trim step read 0.975 mV near code 0 and 1.017 mV over the
span, 36 % above 0.75 mV, where the schematic gave 0.749 mV (hand runs of the trim bench). Each
1.15 um unit carries about 0.8 fF of top-to-bottom-plate wiring on top of its 2.17 fF, because the
TopMetal1 top plate must be at least 1.64 um wide and overhangs the Metal5 border that every MIM
needs. Separate top-plate squares would only bring it to about 20 % above. We kept the layout and
sized Cs1 to the drawn unit instead: Cs1, Cdac1 and the Ci1 unit are now 35.6 um squares
(1.91 pF), so the extracted step reads 0.741 mV near code 0 and 0.773 mV over the span (hand run
of the trim bench, extracted, typical). The ratios of the loop are unchanged, and the larger Cs1
lowers kT/C noise.

Block area
----------
The drawn first integrator is 632.2 um by 216.4 um, 0.137 mm2, against the 0.04 mm2 that the plan
budgets for its core. The capacitor arrays take less than half of it. Every transistor sits in one
632 um row, and every net has its own Metal3 track in an 84-track channel with a VSS shield between
neighbours. Folding the transistor row under the arrays and sharing shields would bring it near the
budget, and has not been tried. The area is no row of the specification.

Operating point of the loop benches at slow_cold
------------------------------------------------
At slow_cold every stepping method failed on the operating point of the loop fixture, and ngspice
went on from a transient operating point with the first integrator's outputs near 0.12 V and its
summing nodes 60 mV below V_CMI. The loop, hold and noise benches then read their figures around
that state. A DC sweep of VCM from 0.41 V reached the real operating point (outputs 6 mV below
VCM), so the point exists and the solver did not find it. The bias core was the cause: with its
start-up node free, the beta multiplier had no hint of its running state. The fixture now sets
nodesets on the start-up node (VDD) and on the core's gates, and loop_int1, hold_int1, cmfb_int1,
loop_int2, noise and settle_int1 find the point directly at every corner (hand runs, schematic).
With the real point, loop_int1 at slow_cold read 83.9 deg instead of 76.6 deg before the OTA
changes below. hold_int2 and cmfb_int2 at slow_cold still fall back to a transient operating point
for some of their analyses, which is open. With the extracted first integrator, the CI run of
c48441a noted a transient fallback in hold_int1, cmfb_int1, hold_int2 and cmfb_int2 (signoff names
the bench, not the corner), so those four are open too.

First loop noise
----------------
The noise bench runs .noise on the first integrator's phase-2 network with the loop closed, once
for each chop state, and integrates the differential summing-node density from 1 kHz to ten times
the unity-gain frequency that the same deck finds by voltage and current injection. That gives the
OTA's noise as the end of phase 2 samples it, one value a sample. The bench then refers it to the
input with the noise gain and the OSR and adds kT/C of phase 1::

    noise = sqrt(sigma^2 NG^2 / 256 + 4 kT / (256 Cs1))

We read NG without parsing the netlist. Every OTA noise source reaches the outputs through Ci1 from
the summing nodes, so the ratio of the output density to the summing-node density between 20 kHz and
60 kHz is 1 + (Cs1 + Cdac1 + Ctrim + Cp) / Ci1, with the pair's gates inside Cp. A reference swing
through the DAC gives Cdac1 / Ci1, and Cs1 is the same drawn unit. Below 20 kHz the gate leakage's
noise charges Ci1 directly and the ratio creeps up. Cs1 for kT/C is taken from the reference current
into Cdac1 at 100 Hz, which counts the bottom plate's wiring too and so reads a little high. The
bench refuses an operating point whose output common mode is more than 30 mV from VCM.

We found the sources by running the bench's network with one group of devices made noiseless, a
copy of the kit's PSP card with its thermal and flicker coefficients set to zero, and kept the
device's DC behaviour. At typical, before any change (summing nodes 170.8 uV from 1 kHz to 2.7
MHz), the shares of the variance were:

========================================================  =====
Devices made noiseless                                    share
========================================================  =====
floating-branch sources XMip1, XMip2                      40 %
floating class-AB devices XMnab1, XMpab1, XMnab2, XMpab2  16 %
input pair                                                13 %
first-stage sinks XMn1, XMn2                              12 %
CMFB pair and its tail                                    5 %
output devices                                            4 %
tail, references and class-AB stacks                      0 %
========================================================  =====

Between 20 kHz and 200 kHz the pair, the sinks and XMip1 and XMip2 each gave about 30 %, all of it
current landing on the first-stage outputs over the pair's gm. Above 300 kHz XMip1 and XMip2 gave
45 % and the floating devices 21 %, because their noise moves the output PMOS gate (gb1, gb2)
directly, where the loop no longer holds it. That part is what a larger Miller capacitor could not
reach. Summing-node noise and input-referred estimate at typical, for each attempt in order:

======================================================================  ========  =======  ======
Change (each keeps the ones above)                                      sigma     UGF      noise
======================================================================  ========  =======  ======
none                                                                    170.8 uV  271 kHz  24.0 uV
1 pF from gb to ga on each side (XCab1, XCab2)                          136.3 uV  270 kHz  19.4 uV
Cc 2 pF to 3.9 pF                                                       114.3 uV  147 kHz  16.6 uV
tail 3 to 5 units, sinks 6 to 8 units, pair 80 um2 to 20 um2 a side     109.6 uV  261 kHz  15.4 uV
Cc 3.9 pF to 7.8 pF                                                     95.4 uV   145 kHz  13.7 uV
Rz 208 kohm to 52 kohm, XCab 2 pF                                       88.3 uV   106 kHz  12.9 uV
======================================================================  ========  =======  ======

With Cc at 7.8 pF fast_hot still read 17.0 uV (119.8 uV at 195 kHz). Made noiseless one group at a
time there, XMip1 and XMip2 gave 29 %, the pair 20 %, Rz and the other resistors 16 %, the sinks
13 %, the floating devices 8 %, the output devices 7 % and the CMFB pair 5 %. The smaller Rz
(thermal noise at the output) and the larger XCab brought it to 15.0 uV. Cc at 3.9 pF with the other
changes gave 17.2 uV at fast_hot. The noise bench with the schematic now reads:

===========  ==============  ==============  ==============
Corner       typical         slow_cold       fast_hot
===========  ==============  ==============  ==============
sigma        88.3 uV         82.7 uV         103.0 uV
UGF          106 kHz         87.6 kHz        133 kHz
NG           2.084           2.100           2.092
noise        12.9 uV         11.9 uV         15.0 uV
before       24.0 uV         19.0 uV         30.4 uV
===========  ==============  ==============  ==============

The smaller pair lowered NG from 2.18 to 2.08, since its gates were most of Cp. It is chopped, so
its flicker and offset no longer set its area. The pair now takes 250 nA of each sink's 400 nA. The
first integrator's phase-2 step settles to 0.0008 % of its final value by the end of phase 2 at
slow_cold (settle_int1), so the narrower loop costs nothing there. The OTA's gain from its gates to
the outputs at 1 Hz is 74.2 dB at typical, 77.1 dB at slow_cold and 70.3 dB at fast_hot. Every
phase margin of both integrators stays at 67.8 deg or more (loop_int1 at slow_cold the least). The
two OTAs draw 0.32 uA more from VDD at typical (0.20 uA and 0.12 uA, operating points of loop_int1
and loop_int2). A hand run of the modulator bench at typical with the new OTA read 3.50 uW, a gain
of 0.99987, 0.143 V of v1 swing and 0.43 V of v2 headroom, with every loop row met (42 CPU
minutes).

Two things stay open. The second integrator shares the OTA, so its loop is slower too: loop_int2
reads 27 kHz at slow_cold against 61 kHz before, about five time constants in a phase. The
modulator bench at slow_cold (hand run) still met every loop row with it (gain 0.99995, v1 swing
0.143 V, v2 headroom 0.39 V), but the second integrator's own settling is not checked. Also, the
estimate stops at ten times the unity-gain frequency. Integrated to 100 MHz the summing nodes carry
166 uV, 199 uV and 171 uV (typical, slow_cold, fast_hot). At typical 55 uV of it lies between 1 MHz
and 10 MHz and 129 uV between 10 MHz and 100 MHz, and with the switches made noiseless those parts
fall to 32 uV and 58 uV. So most of what lies beyond the limit is the switches' phase-2 kT/C noise.
Counted as another 4 kT / (256 Cs1), it would bring fast_hot from 15.0 uV to about 16.3 uV.

First loop noise on the extraction
----------------------------------
The noise bench on the extracted first integrator read 16.4 uV at fast_hot with the OTA above (Cc
7.8 pF, Rz 52 kohm), against 14.9 uV on the schematic, so the row missed by 0.4 uV. The noise
gain was most of the difference: 2.46 extracted against 2.09 on the schematic. In the extraction
the summing node SP carries 442 fF of wiring (161 fF of it to VSS and 137 fF to OUTP), the
top-plate node of Cs1 and Cdac1 170 fF, and the chopper's nets CP and GP 88 fF and 87 fF, most of
it the Metal3 tracks to the ports on the left edge with their VSS shields. That is about 0.8 pF
beside the 1.91 pF of Cs1 on each side. The summing-node noise itself fell a little, from 102 uV
to 100 uV. Each attempt below ran the noise bench at fast_hot on the extracted block (signoff sim,
hand runs), with loop_int1 at slow_cold for the margin:

=========================================================  =======  =======  ========  ======
Change from Cc 7.8 pF, Rz 52 kohm                          sigma    UGF      noise     margin
=========================================================  =======  =======  ========  ======
none                                                       99.5 uV  127 kHz  16.41 uV  61.5
Cc 9 pF                                                    96.5 uV  111 kHz  15.98 uV  63.9
Cc 10 pF                                                   94.3 uV  100 kHz  15.67 uV  65.6
tail 6 units, sinks 9 units                                99.2 uV  146 kHz  16.38 uV  56.9
Cc 10 pF, tail 6 units, sinks 9 units                      94.3 uV  115 kHz  15.68 uV  61.3
Cc 10 pF, Rz 39 kohm                                       97.5 uV  101 kHz  16.13 uV  61.9
Cc 10 pF, Rz 70 kohm                                       91.2 uV  100 kHz  15.23 uV  70.6
Cc 10 pF, Rz 104 kohm (as drawn)                           88.9 uV  101 kHz  14.91 uV  79.5
Cc 10 pF, Rz 140 kohm                                      90.3 uV  108 kHz  15.09 uV  89.0
Cc 7.8 pF, Rz 104 kohm                                     94.1 uV  129 kHz  15.64 uV  75.2
=========================================================  =======  =======  ========  ======

More current in the first stage bought nothing at fast_hot, and it cost margin; with Cc at 10 pF it
also cut the CMFB loop's gain at slow_cold in one chop state to 19.5 dB, against 28.9 dB without it
(cmfb_int1, extracted). A larger Cc narrows the loop, but much of the sampled noise lies above its
unity-gain frequency, where the density falls only slowly, so 28 % more Cc gave only 5 % less. Rz
gave a little more, with an optimum near 100 kohm (39 kohm and 140 kohm both read higher); which
mechanism sets the optimum was not traced. The kit's largest MIM is 75 um square (MIM.g), so each Cc
is two 5 pF units, and the block grew from 675.5 um to 742.3 um long; the other rows with Cc at 10
pF drew it as one 81.5 um MIM, which MIM.g forbids. The OTA's capacitors also stand 1 um further
apart than the main array's gap: with the gap alone, a top-plate pad stood 1.28 um from the plate of
a neighbour of its own height, and TM1.b asks 1.64 um. ngspice's per-device noise summary does not
add up to the total for the kit's OSDI devices (its entries summed to many times the total), so the
shares below come, as in "First loop noise", from runs of the noise bench's deck in one chop state
with one group of devices given a copy of the kit's PSP cards whose thermal and flicker coefficients
are zero. At fast_hot on the extracted block with the drawn OTA (summing nodes 88.7 uV from 1 kHz to
ten times the unity-gain frequency; hand runs):

==============================================  =====
Devices made noiseless                          share
==============================================  =====
floating-branch sources XMip1, XMip2            32 %
input pair                                      16 %
floating class-AB devices                       11 %
first-stage sinks                               10 %
output PMOS                                     9 %
CMFB pair and its tail                          4 %
output NMOS                                     3 %
switches and choppers                           1 %
tail, references and class-AB stacks            0 %
every MOS device (what is left: resistors)      87 %
==============================================  =====

The resistors, mostly Rz, carry the remaining 13 %. XMip1 and XMip2 still lead: their current
noise lands on the first-stage outputs through the bypass capacitors and is referred to the input
over the pair's gm. A source of lower gm at the same current (a longer device on a reference of
its own) is the next step if the noise must fall further; it has not been tried.
With the drawn OTA the noise bench reads, extracted (hand runs):

===========  ========  =========  ========
Corner       typical   slow_cold  fast_hot
===========  ========  =========  ========
sigma        75.0 uV   66.6 uV    88.9 uV
UGF          81.0 kHz  66.3 kHz   101 kHz
NG           2.414     2.391      2.458
kT/C         5.25 uV   4.45 uV    5.96 uV
noise        12.48 uV  10.90 uV   14.91 uV
===========  ========  =========  ========

The step of settle_int1 settles to 0.0009 % at slow_cold. The second integrator shares the OTA, and
loop_int2 now reads 20.9 kHz at slow_cold, about four time constants in a phase; its own settling is
still not checked by a row. The margins of the drawn integrator are 86.6, 79.5 and 88.8 deg
(typical, slow_cold, fast_hot). The CI run of c48441a read the same noise and margins.

Output pull-down
----------------
At the start of every phase 2 the first OTA's output that must rise was pulled up hard by its PMOS
device and the one that must fall only slowly by the long output NMOS, so both outputs sat high
for about 200 ns and Ci1 carried that to the summing nodes (reset_common_mode, 93.8 mV at
slow_cold extracted in the CI run of 44ac2a1, 77.4 mV on the schematic with the chopper). The
2 pF capacitor across each floating class-AB pair (XCab1, XCab2, from gb to ga) makes the NMOS
gate follow the PMOS gate in a step, so the falling output is pulled down while the other is
pulled up. With a 4 um by 2 um XMno the pull-up peaked at 7.3 uA against 2.9 uA of pull-down;
with the capacitor the peaks were 3.0 uA and 1.4 uA and the outputs moved together. The same
capacitor is the floating-branch bypass of "First loop noise".

Every phase 2 of the reset bench at slow_cold shows two events at the OTA gates, and the row reads
the larger. We looked at them in a shortened copy of the reset deck (release at 0.3 ms, six
periods after it; hand runs, slow_cold, schematic), with the output devices' currents read through
zero-volt sources.

* A dip of -31 mV to -34 mV in the first 15 ns. The charge of Cdac1 reaches the summing nodes
  through the two 0.3 um NMOS top-plate switches (XMtsum_p, XMtsum_n). The switch whose top plate
  falls gets more gate drive than the one whose top plate rises, so one summing node moves faster
  than the other and the outputs follow through Ci1. The OTA plays no part in it: every output
  stage below gave the same dip, and with both switches 3 um wide it was about -11 mV.
* A hump between 50 ns and 200 ns, +77.4 mV before this work. The floating pair drove the rising
  output's PMOS gate gb about 150 mV down while the falling output's NMOS gate ga rose only about
  100 mV, and gb came back slowly on the 100 nA of XMip.

The attempts, each with the reset bench at slow_cold on the schematic (signoff sim); the first
three on the OTA before "First loop noise" (Cc 2 pF, Rz 208 kohm):

.. list-table::
   :header-rows: 1

   * - Change
     - reset_common_mode (hump, dip)
     - Rows broken
   * - None (chopped first integrator)
     - 77.4 mV (+77.4, -33.6)
     -
   * - XMno 4 um by 2 um, replica XMnoutr 1 um by 2 um on a node of its own, first-stage sinks
       and XMsink on a 1 um by 10 um reference of their own (50 nA more in each OTA)
     - 38.2 mV (+38.2, -33.7)
     - every loop bench at fast_hot: loop gain at 100 Hz of -45 dB (loop_int1, hold_int1),
       -65 dB (loop_int2, hold_int2) and -18 dB (cmfb_int2)
   * - XMno 2 um by 5 um (the W/L of the 4 um by 10 um device) on the old replica, 1 pF across
       each floating pair
     - 32.6 mV (+19.1, -32.6)
     - none
   * - The same with 2 pF
     - 32.6 mV (+16.1, -32.6)
     - none
   * - The OTA of "First loop noise" (2 pF bypass, Cc 7.8 pF, Rz 52 kohm) with XMno 2 um by 5 um
     - 29.9 mV (+16.4, -29.9)
     - none, but loop_int1 at slow_cold fell to 55.1 deg and hold_int1 to 55.8 deg
   * - The same with XMno 4 um by 10 um
     - 30.3 mV (+16.8, -30.3)
     - none; loop_int1 67.8 deg, hold_int1 70.2 deg at slow_cold
   * - The same with Cc 10 pF and Rz 104 kohm (as drawn), extracted
     - 41.4 mV (+15.8, -41.4) with each Cc drawn as one MIM (hand run); 40.8 mV (+15.5, -40.8) in the CI run of c48441a
     - none

The second attempt failed at fast_hot, where a 4 um by 2 um NMOS carries 200 nA with 62 mV on its
gate against 120 mV for the long one. In the operating point of the loop_int1 network (hand run)
ga sat at 0.11 V against 0.17 V before, the first-stage sinks had 0.11 V across them at 0.15 V of
gate, and the CMFB pair XMa took 0.68 of its tail against 0.46. We did not trace further why the
loop gain then collapsed, but any output NMOS with a W/L above 0.4 lowers ga the same way, so the
later attempts keep the W/L and change the drive instead. With the 7.8 pF Miller capacitor the
shorter XMno cost 12.7 deg of margin at slow_cold for 0.4 mV of the row, so the drawn OTA keeps the
4 um by 10 um device.

The row stays open at about 30 mV, and the top-plate dip now sets it. In the shortened deck with
the 2 pF capacitor, a 2 um by 5 um XMno and Cc at 2 pF, 3 um wide top-plate switches gave a dip of
-11 mV to -12 mV and a hump of up to +15.6 mV, so the row needs both a faster and more even
top-plate switch in integrator1 and more control of the output common mode in the first 200 ns;
neither has been tried on the drawn block.

CI time with the chopper
------------------------
The CI run of c48441a took 48.2 minutes on 8 cores against the 45 that CI may take (42.3 minutes
for 44ac2a1). Its transient benches used 21,996 s of CPU, 15,760 s of it in the offset bench. That
bench ran its second point again whenever the rounded code was 0, with the same code, supply and
temperature as the first, and with the chopper the untrimmed offset is small enough that 28 of the
30 samples round to 0. It now copies the first point's result instead; the figures did not change
in any row, and the CI run of 5abc06f took 46.9 minutes (21,144 s of CPU, 14,730 s of it offset).
The CI run of b5946d4, whose benches are the same, took 42.7 minutes (18,977 s, 13,018 s offset),
so runs on this machine differ by about 10 % and the margin to 45 minutes is within that spread.
More has to come from the long benches' records or from the step guard, which is most of their
cost (R3); neither has been changed yet. With the model and agreement benches the offset, trim and chop benches
now count 4 periods instead of 8 (section "Offset reading after reset"), and the CI run of 0444682
took 38.0 minutes with 1375 s of CPU for the agreement's transistor runs and 9331 s for the offset
bench.

Offset reading after reset
--------------------------
The offset, trim and chop benches read the first integrator's input-referred offset from v1 over
whole chop periods after reset. To give CPU back to the agreement bench we first cut the window
from 8 periods (second to tenth CLKS rise) to 4 (second to sixth). At typical over the 10 mismatch
samples the untrimmed offset then moved by up to 0.11 mV and one sample's code changed from 0 to
-1 (hand run), while the trim bench without mismatch gave the same transfer. A 14-period record of
sample 1 showed why: the offset that each chop period reads still falls after reset, from 0.50 mV
to 0.17 mV over the first 13 periods, so a window placed earlier reads more of the drift. The
window is now 4 periods from the fourth to the eighth CLKS rise, which keeps the centre of the old
one. The untrimmed offsets at typical (0.15 mV to 0.33 mV) and the codes (all 0) then match the CI
run of b5946d4 to within 0.07 mV, the trim transfer to within 0.02 mV, and each sample takes 17 %
fewer time points (48,386 to 48,895 against 58,736). The drift itself is not traced yet; it comes
with mismatch only, so the OTA's offset settling with its bias after the clamps release is the
likely cause. The offset and trim benches have since moved to one chop period (see "Offset windows
of one chop period"), where a smaller drift shows without mismatch too.

Gain window's input
-------------------
The agreement bench may simulate at most a third of the modulator bench's record, 98.5 periods,
but its two windows of 16 settling and 32 counted periods need CLKS edges 0 to 96, and CLKS first
rises 1.49 periods after release. The input therefore has to change inside the positive window's
last period, at the start of its phase 1, whose sample is integrated after the window. The gain
calculation took the window's input as the mean of INP - INN over the window's time, which then
would count half a period of the other sign, which by that timing puts the gain 1.6 % high. bench/gain.py now takes the
mean of the input at the end of each phase 1 whose sample the window integrates, at the same
instants as the v1 readings. On the modulator records of the CI run of b5946d4 this moved the gain
from 0.999489 to 0.999629 at typical, from 0.999560 to 0.999469 at slow_cold and from 0.999177 to
0.999250 at fast_hot, because the time mean also counted the input pins' dips while Cs1 charges.

Model parameters
----------------
The model bench reads the OTA's slew rate as the largest slope of the integrator's output over a
20 ns grid in a phase-2 step of -1.5 V / 7, from 50 ns after the phase edge. The edge itself kicks
the output by +0.4 V through Ci1 before the OTA answers (typical, extracted), and a slope taken
there would be the kick's. The step then settles with the loop's time constant, so the model's
slew limit (slew1 times tau above 3.8 V) never acts on a step of the loop. The comparator's offset
and hysteresis are not simulated: the model takes 0.5 mV and 1 mV, the worst that the comparator
bench's right decisions at +/-1 mV allow.

Model test misses
-----------------
Four of the model's and the spectrum's own tests fail and stay in as expected failures:

- kT/C alone reads 0.607 of its in-band estimate, against the 10 % asked. The draws of seed 1 hold
  0.634 of their variance in the band, and one 65,536-period record of white noise scatters by
  about 15 % in its in-band power (numpy, 40 seeds: 0.76 to 1.29), so a 10 % test on one record is
  decided by the seed. Seeds 2 to 8 read 0.81 to 1.18. The whole record's variance is within 0.1 %
  of sigma squared, which a passing test checks.
- The OTA's 1/f source reads 0.877 of ng1^2 K ln 32 in the same test. Above the band it reads 0.946
  of its estimate.
- 0.2 mV of DC on the noiseless ideal loop moves its SNDR by 1.96 dB (98.63 dB to 96.67 dB), through
  the loop's own pattern noise. With the circuit's kT/C and OTA noise the same DC moves it by
  0.07 dB, and that test passes.
- A drift at 0.5 Hz leaks through the window's main lobe into bins 4 and 5 and reads as 109 uV of
  noise: counting from bin 4 keeps out a DC level, not everything below 1 Hz.

Trim transfer
-------------
``make trim-transfer`` ran all 32 codes of the trim bench once on the extracted first integrator at
typical (commit cb9e738, 20.5 CPU minutes) and bench/trim_transfer.csv holds the result. The offset
rises from -12.161 mV at code -16 to +11.787 mV at +15, and the steps run from 0.677 mV to
1.055 mV (mean 0.7725 mV). The widest steps lie between -9 and -8 and between +7 and +8, where bits
0 to 3 all change and the drawn weights of bits 1 to 3 (1.603, 2.982 and 6.317 mV against 1.355,
2.710 and 5.421 mV for exact binary multiples of bit 0) add up. Each code's offset is the sum of its
bits' weights to within 1.4 uV, so the controller's bench builds its transfer from the five
weights. The step is not uniform, so the nearest code can leave up to 0.53 mV.

Trim controller's DONE window
-----------------------------
The first controller checked the last word against half the widest measured step plus the word's
error, as planned. That window cannot reject +12.9 mV, which is just past the range. With the
measured weights, code -16 leaves 0.531 mV there, and half the widest step is 0.528 mV, so any word
error above 0.4 counts (3 uV) would give DONE. The controller now takes half the step that it has
just measured between c and c + 1 (at code +15, between +14 and +15), capped at half the widest
step (69 counts), and adds the word's error. At code -16 the measured step is about 0.677 mV, so
+12.9 mV ends with a word of 70 counts against a window of 44 + 10, and -12.4 mV ends at +15 with
-108 against the same. The window also follows the steps where process moves them, because it is
measured at trim time.

The word's error is 10 counts. Around the model with its noise off, the last word differed from
the shift of the measured weights by at most 3.82 counts over the 20 cases, and with the model's
circuit noise on at typical the word at code 0 scattered by 1.88 counts rms over 64 words (a hand
run of the trim_ctrl bench, and the same in the CI run of 6e80233). 3.8 plus three times 1.9 gives
9.5.

Between half the end step and that plus the word's error past each end, the controller reports
DONE. The residual there is at most 0.339 mV + 0.076 mV at code -16, within the 0.44 mV that the
offset budget leaves the trim.

Reset test in Icarus
--------------------
Icarus 13 returns 1 from $isunknown for a concatenation whose every bit is known, so the first
reset test counted every check as unknown. The test now takes the reduction XOR of the outputs and
compares it with x, which a patch that drops the reset of DONE catches (30 unknown checks in a hand
run).

Synthesis front end
-------------------
The stock flow's default reader (read_verilog -sv) stopped with a syntax error in the search's
declarations of rtl/trim_ctrl.sv. flow/trim_ctrl/config.mk selects the slang front end, which reads
the file as it stands, and synthesis gave 177 flip-flops and 1818 cells after placement (CI run of
6e80233).

Noise counted at the top plates
-------------------------------
The noise bench of "First loop noise" was right only because its errors cancelled. It stopped the
summing nodes' density at ten times the unity-gain frequency, although about 8 % of the sampled
variance lies above it. It referred that noise with the output-to-summing-node ratio, which counts
the summing node's own capacitance, although that capacitance gives its charge back at the next
phase 2. And it took Cs1 from the reference current into Cdac1, which adds the bottom plate's
wiring, so Cs1 read 2.30 pF to 2.54 pF where the MIM is 1.907 pF at cap_typ.

The bench now counts the charge that the top-plate node T of each side carries away when its
phase-2 switch opens, the sum of C_k (V_T - V_k) over every capacitor on T. A chain of VCVS in
bench/noise.sp forms it over Cs1, one element for each bottom plate, both summing nodes and
outputs, the other top plate and V_CMI. A last element, driven from ground, takes every other net
(supplies, clocks and references) as quiet. VCVS are noiseless in .noise. The chain's gains come from the netlist
at the corner's MIM area (cap_cmim is 1.5 fF/um2 at cap_typ, 1.1 times at cap_wcs and 0.9 times at
cap_bcs, plus 40 aF/um of edge; the extracted wiring is fixed). A deck cannot include a file
written at run time, so .control reads the gains from ``python3 bench/noise.py gains`` in
backquotes, which parses cells.spice and the header in the run folder. The difference of the two
sides is the input-referred sampled noise, integrated from 1 kHz to 1 GHz, and the noise gain is
NG = C_T / Cs1. The model takes its white and 1/f OTA noise from the same density divided by NG,
and NG itself as ng1.

Hand runs of the noise bench (signoff sim) on the extracted first integrator at commit b216162:

===================  ========  =========  ========
Corner               typical   slow_cold  fast_hot
===================  ========  =========  ========
Cs1                  1.907 pF  2.097 pF   1.717 pF
NG = C_T / Cs1       2.129     2.120      2.139
sampled noise        177.4 uV  140.3 uV   213.5 uV
kT/C, in band        5.83 uV   4.90 uV    6.89 uV
noise                12.53 uV  10.04 uV   15.02 uV
earlier count        12.48 uV  10.90 uV   14.91 uV
===================  ========  =========  ========

NG varies with the corner because the wiring does not scale with the MIM. With NG 2.129 in place of
2.414 the model at typical read 82.84 dB against 83.02 dB, and its spectrum 12.74 uV of in-band
noise against the injected estimate of 12.53 uV (hand run of the model bench).

The chop bench checks the same NG on the offset in a run of its own with the chopper held
straight. 1 kohm from the chop flip-flop's slave node to ground overrides its 1 um transmission
gates, so CH stays high from release while the clock generator's drivers still drive the chopper.
The 5 mV gate source steps in the phase 1 between two one-period windows of the same DAC level.
The shift read 10.50 mV, 10.65 mV and 10.50 mV at typical, slow_cold and fast_hot, an NG of 2.10,
2.13 and 2.10 against 2.129, 2.120 and 2.139 from the capacitors (signoff sim on dccfda7,
extracted first integrator).

Offset windows of one chop period
---------------------------------
The offset bench was the largest part of CI, about 1.5 million of its 2.4 million transient time
points: 8 or 9 runs a sample, each 8.75 periods after release. It now reads one chop period (2
sample periods) from the fifth to the seventh CLKS rise, which keeps the centre of the older
window, and it runs three transients a sample:

=========  ============================================  ====================
Run        Content                                       Length after t = 0
=========  ============================================  ====================
27 C       code 0 at 1.2 V                               8.2 periods
-40 C      trimmed code at 1.32 V, then 1.08 V           14.2 periods
105 C      trimmed code at 1.32 V, then 1.08 V           14.2 periods
=========  ============================================  ====================

The 27 C points at 1.08 V and 1.32 V lie inside the four extremes and are no longer run. Where
the rounded code is not 0, it gets a 27 C run of its own, and a neighbour run follows only where
the reading lies more than 0.34 mV (half the smallest step) from zero. A neighbour at code 0 takes
the first run's reading, which it would repeat exactly. In the two-supply runs the
supply, the clock, DAC and reset levels (PWL sources built by the deck) and the trim pins step
together in the phase 1 after the first window, 0.225 periods before the eighth CLKS rise, with a
1 us ramp, and the second window reads from the eleventh to the thirteenth CLKS rise.

We met three problems on the way.

* The drift after reset (see "Offset reading after reset") is not linear, so the centred window
  of one chop period reads less than the 4-period window. In a record of sample 1 at -40 C and
  1.08 V (hand run on 9eda647, extracted first integrator), the chop periods from the first five
  CLKS rises read 0.50, 0.61, 0.47, 0.43 and 0.28 mV, then 0.22 mV, and 0.15 mV to 0.19 mV from
  the seventh to the fifteenth rise. The fourth to eighth rise read 0.33 mV, the fifth to seventh 0.28 mV.
* A supply step upsets the reading for about three periods. Against a run held at the second
  supply, the windows that begin at the ninth to the twelfth CLKS rise read (same record, sample 1,
  hand runs, mV):

  ========================  ======  ======  ======  ======
  Step                      9th     10th    11th    12th
  ========================  ======  ======  ======  ======
  1.08 V to 1.32 V, -40 C   +0.061  +0.062  +0.019  +0.004
  1.32 V to 1.08 V, -40 C   -0.059  -0.068  -0.025  -0.011
  1.32 V to 1.08 V, 105 C   -0.067  -0.049  -0.013  +0.004
  ========================  ======  ======  ======  ======

  The second window begins at the eleventh rise, where the error is at most 0.025 mV, about what
  neighbouring windows of one record differ by. The higher supply goes first because it read more
  at both temperatures in every sample of the 4-period bench at typical (hand run on 9eda647).
* Codes stepped within one run do not read the same transfer. The trim bench read its five codes
  in one run, one window each with the code stepped in the phase 1 before the window, and got
  -12.193, -0.560, 0.187, 0.824 and 11.738 mV against -12.161, -0.582, 0.208, 0.886 and 11.787 mV
  with one code a run (hand runs of a stepping copy of the trim deck and of the trim bench on
  9eda647). Without mismatch the reading still falls after reset: the first stepping run, whose
  code stayed at 0 (below), read 0.212, 0.193, 0.176, 0.163 and 0.155 mV in the same five
  windows. The trim bench keeps one code a run and the offset bench compares a code
  with its neighbour only in windows at the same time after reset.

At typical with 10 mismatch samples (hand runs of the offset bench on 9eda647 and on 32de689,
extracted first integrator) every code stayed 0, the untrimmed offsets moved by -0.036 mV to
+0.023 mV and the trimmed offsets by -0.059 mV to +0.034 mV. Samples 1 and 2 fell most, by
0.059 mV and 0.057 mV, both at -40 C and 1.32 V, where the shorter window reads less of the drift.
A sample took 23,427 to 23,622 time points against 48,386 to 48,895 before: 5,212 to 5,307 for the
27 C run and 8,988 to 9,226 for each two-supply run, about 640 a sample period. The trim bench
with one code a run read within 0.004 mV of the 4-period bench at every code, in 26,097 time
points against 29,422 (hand runs on fb41775 and 9eda647).

With 2 samples at slow_cold and at fast_hot (hand runs on 32de689 and 54e7740, whose decks differ
only in an unused .tran line and branch) every code stayed 0 as well, and a sample took 23,297 to
23,559 time points. Sample 1 at fast_hot read 0.357 mV at code 0, past
the half step, so the bench ran code -1 at 27 C, which read -0.465 mV, and kept code 0. That
sample took 28,833 time points, and its trimmed offset is 0.391 mV, at -40 C and 1.32 V.

In the first stepped trim run, a copy of the trim deck with each bit on a PWL source Vcode0 to
Vcode4, the code did not step at all. ngspice reads ``$bit[pwl]`` in ``alter @Vcode$bit[pwl]`` as
an index into the variable bit, so the alter silently reached nothing; ``@Vcode{$bit}[pwl]``
works. No bench steps the code now, so the fixture keeps its trim pins on VCVS from the supply.

Lighter step guard
------------------
The 4 ns guard put about 500 of the 613 time points of each sample period into the 200 ns after
the two CLK rises, and CI ran past its time on a host half as fast (section "Step guard cost").
A lighter guard needed the circuits fixed first, so we looked for every node that still ran away.
The diagnostic ngspice, which restarts each retried step from the last accepted solution and
names the first device that returns a NaN, ran the modulator decks of the landed design with no
guard (hand runs at commit 9eda647, first integrator extracted, 295.6 periods):

=========  ======  =======================================================================
Corner     Events  Devices, time after the CLK rise, step tried
=========  ======  =======================================================================
slow_cold  8       comparator buffer, SR latch and QB driver (4), clock driver of P2B (2),
                   BS next stage (1), all 26 ns to 190 ns, steps of 7.8 ns to 25 ns
typical    1       StrongARM latch, 78 ns, 12.5 ns
fast_hot   1       clock driver of DPB, 98 ns, 12.1 ns
=========  ======  =======================================================================

Each one is a node whose own time constant was far below the step tried there. QB drove nothing
at all, and the next stages' outputs on BS and CLKS were unloaded. We slowed them:

- comparator: the StrongARM's outputs 400 fF and drains 200 fF (were 200 fF and 100 fF), the SR
  latch nodes 200 fF (were 100 fF), and the buffers and output inverters 1 um long with 50 fF on
  each of their nodes, QB included;
- clock generator: 20 fF on every inverter output, and 50 fF on CLKS;
- modulator fixture: 10 fF on the outputs of the next-stage inverters on BS and CLKS.

With no guard, the same decks then listed 1, 1 and 0 events (the QB driver's input at 190 ns,
the CLKS next stage at 168 ns), and with 50 fF on CLKS 2 events at slow_cold (the SR latch's reset
gate at 212 ns with a 27 ns step, and the second integrator's output at 128 ns with a 15 ns step).
So no guard at all is still not safe, but every step that ran away is now 15 ns or more. Those
runs also had 20 fF on the stack node of every clock driver. It made the operating point fail at
-40 C and 1.32 V at slow_cold in every offset sample, because the MIM's 55 mohm series resistor
hangs on a node that two off devices leave floating, and at typical one sample started in
another state and read 0.96 mV after trim (signoff sim of the offset bench at commit e038ccb). It
was taken out, and without it the offset bench converged in all 30 samples. The
comparator decides 151 ns to 188 ns after its strobe (comparator bench at the three corners),
against 70 ns to 83 ns before, which is still nothing against the 30 us of phase 1. Power at
typical rose from 3.525 uW to 3.547 uW.

Guards tried on the slowed circuits, diagnostic ngspice, 271.6 periods with 4 settling periods:

====================================  ==========  ====================  =======================
Guard                                 Events      Time points           Gain
====================================  ==========  ====================  =======================
none                                  2 (slow)    61,568 (slow_cold)    0.999475 (slow_cold)
16 ns, 32 ns to 192 ns                0, 0, 0     88,099 to 93,146      0.999597, 0.999433,
                                                                        0.999335
20 ns, 40 ns to 200 ns                0 (typ)     84,543 (typical)
20 ns, 40 ns to 200 ns, 6 us at most  0, 0, 0     80,609 to 80,715      0.999599, 0.999457,
                                                                        0.999318
the same, no stack-node MIMs          0, 0, 0     79,367 to 80,985      0.999595, 0.999476,
                                                                        0.999260
====================================  ==========  ====================  =======================

The last two keep every step under about 8 ns from 40 ns to 200 ns after each CLK rise, half the
shortest step that ran away, at 292 to 298 points a sample period against 613. The 6 us limit on the
step (the benches' .tran had 2 us) saves 14 points a period where every node is settled, and moved
no gain by more than 3e-5. BS now changes up to 284 ns after the CLK rise at slow_cold, beyond the
guard, where the comparator's own time constant keeps ngspice's steps short. The diagnostic build
retries rejected steps from another starting point than the stock ngspice, so its runs only find
the weak nodes, and only the stock runs of signoff count. In the CI run of ddbbd8e every long bench ran through
on the stock ngspice at every corner and in all 30 offset samples, at 292 to 298 time points a
sample period in the modulator and 268 to 283 in the offset bench.

Sampled noise of the first loop
-------------------------------
The stretch rows ask for 11 uV of in-band noise at typical and 84 dB from the model, which at -6
dBFS allows about 11.2 uV in all. The first loop read 12.53 uV at typical and 15.02 uV at fast_hot
(section "Noise counted at the top plates"), of which phase 1's kT/C is 5.83 uV and 6.89 uV.

Split. Each group of devices was made noiseless in turn, in copies of the noise bench's run folder
whose devices of that group take a copy of the kit's PSP cards with the thermal and flicker
coefficients (fnto, the nfa, nfb and nfc terms and their edge terms) at zero. Groups are told apart
in the extraction by the nets on each device. The table gives the variance of the sampled top-plate
noise that each group removes, in uV2, in the chop state that the row reads (hand runs of the noise
bench, extracted first integrator, at 0312098 before and at the drawn block now):

==================================================  ========  ========  ========  ========
Devices made noiseless                              typical   typical   fast_hot  fast_hot
                                                    0312098   now       0312098   now
==================================================  ========  ========  ========  ========
floating-branch sources XMip1, XMip2                8,158     2,263     11,896    3,257
input pair                                          4,303     3,429     6,005     4,500
output PMOS                                         3,447     1,238     5,279     1,911
floating class-AB devices                           2,656     2,307     4,036     3,192
first-stage sinks                                   2,574     1,950     3,557     2,512
output NMOS                                         1,360     462       1,924     655
CMFB pair and its tail                              856       678       1,346     1,061
references and class-AB stacks                      14        7         25        14
switches on a clock or code (not the choppers)      3,100     6,426     4,304     8,726
chopper switches                                    298       113       291       108
what is left with every MOS quiet (resistors)       4,716     1,776     6,929     2,534
sampled variance in all                             31,481    20,650    45,591    28,470
==================================================  ========  ========  ========  ========

The groups add up to the whole within 2 uV2, so the sources are independent. The switches' part,
which Cs1 and the temperature set, was 10 % of the whole at 0312098; the OTA's was the rest, with
Rz most of the resistors' part.

Budget on paper. The in-band noise is sqrt((sigma^2 + (16 kT/C)^2) / 256) for a sampled sigma. 11
uV at typical allows sigma up to 149.3 uV, 22,280 uV2, so about 9,200 uV2 of the 31,480 had to go.
The pair and the sinks (6,880 uV2) carry shot noise over the pair's gm and fall only with more pair
current, which the 4 uW of the plan does not leave. XMip1 and XMip2 at a third of their gm at the
same current take about 5,400 uV2, and a narrower loop with more load on the outputs takes part of
what lies above the loop's unity-gain frequency: the output devices, the floating devices and Rz,
about 12,000 uV2 together. slow_cold (10.04 uV, 84.95 dB from the model in the CI run of ddbbd8e)
needed nothing. At fast_hot 84 dB would need sigma under about 141 uV, 56 % of the variance gone,
which leaves the pair and sinks above their share; without more pair current fast_hot can reach
about 12.5 uV.

The first integrator now has an OTA of its own, cells/ota1.spice (the second keeps cells/ota.spice),
with three changes:

- XMip1 and XMip2 are 1 um by 20 um in strong inversion, at 0.9 uS against 2.4 uS for a reference
  unit at the same 100 nA, on a reference of their own (XMipr, a 1 um by 34 um diode, fed from the
  class-AB stack's xn through XMipk with about 60 nA). At fast_hot they keep 0.21 V of drain
  headroom and the first stage loses 4 dB of gain.
- Cc is 13 pF, two 6.5 pF MIMs a side (10 pF before).
- 2 pF each way across the first integrator's outputs (XClp, XCln).

The switches' variance doubled. Without the output capacitors (a copy of the extraction at typical
with the two MIMs taken out, hand run) the switches remove 3,360 uV2 and the whole reads 156.5 uV.
The capacitors hold the outputs, and through Ci1 the summing nodes, still above the loop's
unity-gain frequency, where the switches' noise lies, so more of each switch's kT/C leaves with the
top plates. If the summing nodes stood still, each top plate would carry kT NG / Cs1 away, about
9,250 uV2 for both sides at typical; the switches give about 70 % of that now and a third before.
The capacitors cost 3,070 uV2 there and take about 6,900 uV2 from the OTA.

About ten sizings of these three levers ran on the schematic and on the extraction before these;
their figures were not kept. The drawn block now reads (hand runs of signoff sim on the extracted
first integrator):

=========================  =========  =========  =========
Corner                     typical    slow_cold  fast_hot
=========================  =========  =========  =========
sampled noise              143.7 uV   119.3 uV   168.7 uV
loop unity gain            59.4 kHz   46.4 kHz   71.4 kHz
NG                         2.129      2.120      2.139
noise                      10.71 uV   8.92 uV    12.60 uV
before (0312098)           12.53 uV   10.04 uV   15.02 uV
phase margin, phase 2      76.9 deg   66.6 deg   78.8 deg
phase margin, hold         76.8 deg   64.1 deg   79.5 deg
gain at 1 Hz               74.4 dB    77.2 dB    66.3 dB
=========================  =========  =========  =========

settle_int1 reads 0.0026 % at slow_cold and cmfb_int1 81.2 deg there. A hand run of the model bench
at typical with these figures read 84.26 dB, and the CI run of 9ba632a read 84.26, 85.78 and 82.99
dB at typical, slow_cold and fast_hot. fast_hot stays above 11 uV, as the budget said. In the same
run the chop bench's straight run at slow_cold moved the offset by 9.07 mV for 5 mV at one OTA
gate, an NG of 1.81 against 2.120 from the capacitors (10.64 mV before); typical and fast_hot read
2.11 and 2.08. We have not traced it.

Reset common mode on the drawn block
------------------------------------
The row reset_common_mode reads the first OTA's gate common mode (g1p and g1n) against V_CMI over
24 periods after a 2 ms reset, at slow_cold with the first integrator extracted. We had taken its
deepest dip to come from the first 15 ns of phase 2, where the REFP plate of Cdac1 moves through
its PMOS and the REFN plate through its 0.5 um NMOS, and the two 0.3 um top-plate switches pass
the charge to SP and SN at different speeds. Three sets of switch sizes were tried on that reading.
Every figure in the table is a hand run of signoff sim on the extracted first integrator at the
commit named: the reset bench, loop_int1 and settle_int1 at slow_cold, and the noise bench at
typical and fast_hot.

.. list-table::
   :header-rows: 1

   * - Switches
     - Commit
     - reset_common_mode (high, low)
     - Phase margin
     - Settling error
     - Noise, typical
     - Noise, fast_hot
   * - As drawn (XMtsum 0.3 um, REFN-path NMOS 0.5 um)
     - 0312098
     - 38.657 mV (+16.2, -38.7)
     - 79.53 deg
     - 0.00088 %
     - 12.528 uV
     - 15.021 uV
   * - XMtsum_p and XMtsum_n 3 um
     - 3f3048c
     - 39.876 mV (+20.7, -39.9)
     - 79.26 deg
     - 0.00115 %
     - 12.563 uV
     - 15.049 uV
   * - XMtsum 3 um, XMdrn_pn, XMdrn_nn and XMtn_rn 1 um
     - 06b26e8
     - 39.894 mV (+17.0, -39.9)
     - 79.24 deg
     - 0.00198 %
     - 12.567 uV
     - 15.052 uV
   * - XMtsum 0.3 um, XMdrn_pn, XMdrn_nn and XMtn_rn 1 um
     - 1d3d59f
     - 38.677 mV (+16.4, -38.7)
     - 79.52 deg
     - 0.00049 %
     - 12.530 uV
     - 15.023 uV

The fast_hot noise of the first row was run at 12d171d, which has the same switches. DRC and LVS
of the drawn block passed for every attempt, and the layout script drew each of them without a
warning and at the same size.

None of them lowered the row, and the record of the bench shows why. We ran the decks that signoff
wrote for the runs at 0312098, 3f3048c and 1d3d59f again with the gates, summing nodes, plates and
clocks saved (hand runs, extracted first integrator), and they gave the same figures. Times are
from the CLK rise that starts each phase.

* The deepest dip comes as phase 1 starts, not phase 2. P2A falls 22 ns after the CLK rise, and
  the chopper then changes over with both of its clocks low for about 26 ns (the falling clock
  crosses mid-supply at 43 ns or 53 ns, the rising one at 69 ns or 80 ns). As the falling clock
  turns its switches off, the gate nets drop by about 22 mV within 5 ns while SP and SN move by
  at most 5 mV, and they come back only when the rising clock closes the other switches. The gate
  common mode is lowest 55 ns to 78 ns after the CLK rise, -38.66 mV in the fourth period after
  release and -26.4 mV in the 23rd.
* The extraction couples CH and CHB to CP and to CN by 4.3 fF and 4.4 fF, where each gate net
  (CP with GP) has about 130 fF of wiring to ground. The 0.75 V that the falling clock still swings
  after its switch has opened couples about 3.3 fC onto each gate net, enough for the 22 mV.
* Phase 2 starts about 107 ns after its CLK rise. As drawn, the REFN plate reaches half its step
  about 6 ns after the REFP plate, and the gate common mode rises by 9 mV to 15 mV in the first
  15 ns and then falls below its level before the edge by up to 10 mV. Its lowest point in any
  phase 2 is -15.9 mV, against -26.4 mV to -38.7 mV at each start of phase 1.
* Away from the edges the gate common mode sits up to 15 mV below V_CMI in the first periods
  after release and about 2 mV below it at the end of the record. From about 0.4 us into each
  phase 2 the outputs' hump (section "Output pull-down") lifts it, to +16.2 mV by the end.

The attempts act on phase 2 alone. With 3 um top-plate switches the rise in the first 20 ns of
phase 2 reaches +20.7 mV, which is the high figure of the second row. The 1 um REFN-path drivers
bring the plates' half-way times within 1 ns of each other, but the REFN plate then settles first
(90 % of its step 17 ns to 25 ns after P2A, against 29 ns to 37 ns for the REFP plate), and with
0.3 um top-plate switches the gate common mode falls to -30.9 mV about 21 ns into phase 2. Neither
reaches the dip at the start of phase 1.

The switch sizes are back to those of 0312098 (commit 12d171d, reset bench 38.657 mV in a hand
run, extracted). The row stays open. Its dip is set by the chopper's wiring and its break before
make, which belong to the layout and the clock generator, and even without the dip it would read
at least the hump's 16.2 mV, which belongs to the OTA.

The first OTA of "Sampled noise of the first loop" (3c8dfef) read 35.664 mV (+13.96, -35.66).
Capacitors from CP and CN to VSS then divide the chopper's kick. Hand runs of the reset bench at
slow_cold, extracted:

===========================================================  =========================
Change from 3c8dfef                                          reset_common_mode
===========================================================  =========================
none                                                         35.664 mV (+13.96, -35.66)
1 pF from CP and from CN to VSS                              14.119 mV (+12.56, -14.12)
2 pF from CP and from CN to VSS                              11.904 mV (+11.16, -11.90)
1 pF on CP and CN, and 1 pF from OUTP and from OUTN to VSS   13.728 mV (+12.13, -13.73)
2 pF on CP and CN, and 2 pF from OUTP and from OUTN to VSS   12.857 mV (+11.20, -12.86)
===========================================================  =========================

In the record of the 2 pF run (df58fd7, 12.428 mV with the step guard of "Step guard vertex at
the chopper's edge") the kick at the start of phase 1 is about 2.6 mV, and two slower parts set
the row. After release the gate common mode at the end of phase 1 drifts from +1.9 mV to -10.3 mV
by the sixth period and back to -2.4 mV by the 24th. By the capacitor ratio every phase 2 brings
the summing nodes only about a fifth of the way back to V_CMI (the top plates' 4 pF against Ci1
and the gate nets), which would explain the slow drift; we have not traced what drives it. In each
phase 2 the hump lifts the gate common mode 7 mV to 9 mV above that level about 2 us after the
edge. Capacitance from the outputs to VSS did not lower the hump.

The gate-net capacitors are not drawn. With them and the capacitors across the outputs, the
offset bench at slow_cold (hand run at df58fd7) read 0.961 mV trimmed in sample 5, against 1 mV.
That sample read 0.39 mV at 27 C, took code -1, and then read -0.22 mV at -40 C and 1.32 V but
-0.96 mV after the step to 1.08 V. The same deck without the gate-net capacitors read 0.25 mV at
27 C, kept code 0 and read 0.26 mV and 0.08 mV, and without the output capacitors 0.14 mV, 0.20 mV
and -0.01 mV. Neither capacitor changes the DC solution, so the windows see a slow transient that
the two together lengthen; we did not trace it. The row stays open at the figure of the drawn
block.

Step guard vertex at the chopper's edge
---------------------------------------
With the gate-net capacitors of "Reset common mode on the drawn block" (df58fd7's circuits), the
modulator bench stopped with a time step too small at typical on the guard of "Lighter step
guard", a vertex every 20 ns from 40 ns to 200 ns after each CLK rise. The drawn block without
them, which keeps the capacitors across the outputs, stopped the same way at 5.592 ms, about 74 ns
after a CLK rise, with ngspice naming REFP (hand run at typical). The chopper's rising clock crosses
mid-supply about 80 ns after the CLK rise, and a step that ends on a vertex there meets it at full
length. The guard now has vertices at 40 ns and 60 ns and every 20 ns from 70 ns to 190 ns, none
at 80 ns. df58fd7 ran through at every corner with it (83,111, 79,649 and 81,385 time points at
typical, slow_cold and fast_hot, hand runs), and so does the drawn block (below).

The count rose with the circuits. In 30-period decks at typical (hand runs, 9,214 time points for
0312098 with the old guard) the drawn block took 9,406 with the old guard and 9,526 with the new
one. With the new guard the 20 ns before the chopper's edge take 10.9 accepted points a half period
against 6.3, since the vertices at 60 ns and 70 ns each restart the step there. We tried to give it
back by repeating the guard from each CLK rise (td of period / 8) rather than from t = 0, which
drops its last vertex, 22.9 us after the rise in the settled part of a phase. The 30-period deck
fell to 9,311 and the full modulator runs to 81,828, 77,958 and 79,703, but a slow_cold offset run
rose from 10,265 to 10,554 time points a sample to 10,842 to 11,155. An RC deck showed why: where
the guard's first vertex falls on the CLK rise, ngspice drops the clock's breakpoint at the end of
the edge and steps 25 ns across it, so the circuit's own truncation error has to find the edge. A
guard that repeats 20 ns after the rise keeps the edge in the RC deck, but read 9,406 in the
30-period deck and 10,610 for the first offset sample at slow_cold, against 10,323 with the guard as
committed. Neither was kept.

The drawn block as committed read 83,480, 79,571 and 81,319 time points in the modulator bench
(hand runs at typical, slow_cold and fast_hot), 307, 293 and 299 a sample period, and 10,265 to
10,554 a sample in the offset bench at slow_cold (280 to 288 a sample period). The modulator at
typical is 2.4 % over the 300 a sample period that the CI budget allows.

Operating point of the common-mode loop bench
---------------------------------------------
With the first integrator's own OTA, cmfb_int1 at typical stopped in CI with a loop gain of -41.3
dB at 100 Hz in phase 1 (CI run of a692bdd). Every ac analysis solves its operating point again,
and the kit's OSDI devices start from the state that the analysis before left. After the earlier
cases, source stepping in phase 1 reached a point with 1.48 mA, 0.55 mA and 1.02 mA drawn from
REFP, REFN and VCM, no MOS device carrying more than 126 nA, and no common-mode gain. Which element
carried the current was not found. A hint on the floating-branch nodes (gb1, gb2) fixed typical but
led slow_cold to a point of the same kind when it was 80 mV off, and with a reset before each case
only, the current injection of one phase-1 case still read 12.0 dB against 27.5 dB for the other
chop state. The bench now parses the circuit again before each ac analysis, and all four cases read
the same in both chop states at every corner: 86.7, 81.2 and 88.6 deg (typical, slow_cold,
fast_hot, hand runs, extracted).
