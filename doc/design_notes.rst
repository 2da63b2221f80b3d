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

Output pull-down
----------------
The OTA's output devices are now XMpo (10 um by 1 um, four fingers) and XMno (2 um by 5 um, two
fingers), and a 2 pF MIM capacitor (XCab1, XCab2) sits across each floating class-AB pair, from
gb to ga. XMno keeps the W/L of the four 1 um by 10 um units it replaced, so the replica XMnoutr,
the first-stage sinks and ga's quiescent level are unchanged, and its gate area is a quarter of
what it was. The capacitor makes ga follow gb in a step, so the output that must fall is pulled
down while the other one is pulled up.

Every phase 2 of the reset bench at slow_cold shows two events at the OTA gates, and the row reads
the larger one. We looked at them in a shortened copy of the reset deck (release at 0.3 ms, six
periods after it; hand runs, slow_cold, schematic), with the output devices' currents read through
zero-volt sources.

* A dip of -31 mV to -34 mV in the first 15 ns. The charge of Cdac1 reaches the summing nodes
  through the two 0.3 um NMOS top-plate switches (XMtsum_p, XMtsum_n). The switch whose top plate
  falls gets more gate drive than the one whose top plate rises, so one summing node moves faster
  than the other and the outputs follow through Ci1. The OTA plays no part in it. Every output
  stage below gave the same dip, and with both switches 3 um wide it was about -11 mV with the old
  OTA.
* A hump between 50 ns and 200 ns, +72 mV with the old OTA. The floating pair drives the rising
  output's PMOS gate gb about 150 mV down while the falling output's NMOS gate ga rises only about
  100 mV, and gb comes back slowly on the 100 nA of XMip. The rising output overshoots while the
  falling one lags, and both sit high. With a 4 um by 2 um XMno the pull-up peaked at 7.3 uA
  against 2.9 uA of pull-down. With the 2 pF capacitor the peaks are 3.0 uA and 1.4 uA, and the
  outputs move together.

The attempts, each with the reset bench at slow_cold on the schematic (signoff sim):

.. list-table::
   :header-rows: 1

   * - Change
     - reset_common_mode
     - Rows broken
   * - None (chopped first integrator, before this work)
     - 77.4 mV (+77.4, -33.6)
     -
   * - XMno 4 um by 2 um, replica XMnoutr 1 um by 2 um on a node of its own, first-stage sinks
       and XMsink on a 1 um by 10 um reference of their own (50 nA more in each OTA)
     - 38.2 mV (+38.2, -33.7)
     - every loop bench at fast_hot: loop gain at 100 Hz of -45 dB (loop_int1, hold_int1),
       -65 dB (loop_int2, hold_int2) and -18 dB (cmfb_int2)
   * - XMno 2 um by 5 um on the old replica, 1 pF across each floating pair
     - 32.6 mV (+19.1, -32.6)
     - none
   * - The same with 2 pF (as drawn now)
     - 32.6 mV (+16.1, -32.6)
     - none

The first attempt failed at fast_hot, where a 4 um by 2 um NMOS carries 200 nA with 62 mV on its
gate against 120 mV for the long one. In the operating point of the loop_int1 network (hand run)
ga sat at 0.11 V against 0.17 V before, the first-stage sinks had 0.11 V across them at 0.15 V of
gate, and the CMFB pair XMa took 0.68 of its tail against 0.46. We did not trace further why the
loop gain then collapsed, but any output NMOS with a W/L above 0.4 lowers ga the same way. The
later attempts therefore keep the W/L and change the drive instead.

The margin benches for the current netlist give the figures below (signoff sim, schematic),
with the old OTA's in brackets. Each cell holds the worst phase margin of the bench in degrees and
the lower loop gain at 100 Hz in dB.

.. list-table::
   :header-rows: 1

   * - Bench
     - typical
     - slow_cold
     - fast_hot
   * - loop_int1
     - 83.3, 65.1 (86.3, 66.4)
     - 75.0, 64.8 (76.6, 64.5)
     - 88.2, 63.8 (86.4, 65.4)
   * - hold_int1
     - 101.7, 67.3 (105.0, 68.7)
     - 91.4, 53.9 (98.7, 57.1)
     - 106.9, 66.0 (105.0, 67.6)
   * - cmfb_int1
     - 84.8, 44.2 (85.6, 43.4)
     - 84.7, 39.3 (83.8, 41.6)
     - 85.9, 44.7 (86.0, 43.4)
   * - loop_int2
     - 90.8, 55.7 (92.4, 56.6)
     - 88.5, 54.6 (93.2, 55.2)
     - 92.9, 49.9 (93.1, 51.8)
   * - hold_int2
     - 93.5, 61.6 (96.0, 62.9)
     - 86.5, 60.8 (94.1, 61.6)
     - 97.0, 51.8 (97.1, 54.0)
   * - cmfb_int2
     - 90.4, 47.7 (91.1, 46.9)
     - 88.4, 38.1 (90.5, 35.7)
     - 91.6, 43.3 (91.7, 45.1)

Every margin stays above 70 deg. The loop gains fell by up to 2.2 dB at fast_hot and 3.2 dB in
hold_int1's crossed phase at slow_cold, because a 5 um long XMno has a larger output conductance
than a 10 um one. In the first integrator the hold loop, whose feedback factor is close to one,
still reads 66.0 dB at fast_hot. The second integrator's loop gains were under 60 dB before the
change. We kept the shorter device because it lowers the hump by about 4 mV: the old 4 um by 10 um
XMno with the 2 pF capacitor gave +16.0 mV against +11.9 mV in the shortened deck.

In the operating point of the loop_int1 network (hand runs, schematic) each output device carries
240 nA at typical and 441 nA at fast_hot, against 275 nA and 471 nA before, and 114 nA at
slow_cold. The supply current of that network fell from 1.719 uA to 1.648 uA at typical. The CMFB
pair XMa takes 0.50 of the CMFB tail at typical (0.50 before), 0.46 at fast_hot (0.46) and 0.53 at
slow_cold, so the CMFB range is unchanged.

The row stays open at 32.6 mV, and the dip sets it. In the shortened deck with the current OTA,
3 um wide top-plate switches gave a dip of -11 mV to -12 mV and a hump of up to +15.6 mV (15.6 mV
against 32.6 mV), so the row needs both a faster and more even top-plate switch in integrator1 and
a little more control of the output common mode in the first 200 ns.

The drawing script places the 2 um by 5 um XMno and the two 2 pF capacitors, and DRC passes on it.
LVS and extraction of the drawn first integrator still fail because its choppers are not drawn
yet (the ports CH, CHB, CHN, CHBN, CP and CN have no shapes).
