Design notes
============

Each entry is a failure met while designing the first transistor cut, with its cause and the fix
that is now in the netlists. Every figure comes from a schematic simulation: a hand run of the
block's bench or of a cut-down deck while designing, unless the entry names the signoff run.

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
to 0.5 um long and the tail 1 um wide, and the leakage is 16 nA to 18 nA.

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

Modulator transient stops (open)
--------------------------------
The whole-modulator transient stops with a time step too small, reported on REFP or VCM, 10 ns to
70 ns after a CLK rising edge. In the signoff run it stopped at 0.43 ms at typical and 0.36 ms at
slow_cold, of the 18 ms record, and earlier versions stopped at other times. At fast_hot the same
deck runs through, and signoff reads a gain of 0.99971 from that record, so the loop itself
works. Most of the offset bench's mismatch runs stop the same way, or lose CLKS edges.

A record of the first 0.45 ms at typical also shows the comparator's SR latch changing state
about 60 ns before a strobe, within one time step, while the StrongARM outputs that drive it stay
precharged, and one strobe where the StrongARM stayed at its metastable point with 45 mV at its
inputs. The Y change moved the DAC in phase 2, and the loop then drove the second integrator into
its rails. We take these for the simulator's Newton iteration settling a bistable stage in its
other state, not for circuit behaviour, but this is not proven yet.

What was tried, each on a record that had stopped: without the comparator (Y from a pulse
source), without the power probe, with 1 nF and 10 nF in place of 100 nF on the references, with
ideal capacitors in place of cap_cmim, with ideal resistors in the clock generator's delay lines,
itl4=100, gmin=1e-10, maxord=1, method=trap, pivrel=1e-2, a 0.5 us and a 0.2 us maximum step, and
trtol at its default. Every run still stopped, most at another time. abstol=1e-11 with
vntol=1e-5 and 2 fF to 3 fF on the StrongARM's internal nodes carried one record through 6 ms,
which is why the long benches use those settings. The gain, power, offset and reset rows
therefore stay open. The next step is a comparator and flip-flops whose state the solver can't
lose, with strobe timing that leaves the integrator outputs settled.
