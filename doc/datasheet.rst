rufsigmadelta datasheet
=======================

rufsigmadelta turns the differential output of a pressure bridge into a single-bit stream. It is a
fully differential, second-order, switched-capacitor delta-sigma modulator on IHP SG13G2, built
from sg13_lv devices only, for the loop-powered (4-20 mA) transmitter chip. It samples at
16.384 kHz from a 32.768 kHz clock and resolves a 32 Hz band (OSR 256), designed for 78 dB SNDR on
under 5 uW at typical. The first integrator's OTA is chopped at fs/2, so its offset and flicker noise leave the
band. A 5-bit capacitor array on the first integrator trims the input offset in 0.75 mV steps, and
a small logic block (trim_ctrl) finds the code with the input shorted.

Block diagram
-------------

::

              REFP REFN VCM                          CLK  RST_N
                |    |   |                             |    |
    INP --+  +--v----v---v--+   v1   +--------------+  | +--v-------+
          +->| integrator1  |------->| integrator2  |  | | clockgen |--> CLKS --+
    INN --+  | OTA chopped  |  Cs2   | k = 1/3      |  | | /2, NOR  |           |
             | at fs/2      |        | Ci2 = 600 fF |  | | non-     |           |
             | Cs1 = Cdac1  |        +------+-------+  | | overlap, |           |
             | Ci1 = 7 Cs1  |          v2   |          | | chop     |           |
    TRIM4..0>| trim array   |<--------------|----------|-+--+---+---+           |
             +------^-------+  CH, CHB      v          |    |   |              |
                +---+---+            +------------+    |    |   v              |
                | bias  |-- V_CMI -->| comparator |----+----+--> BS --+        |
                +-------+  IB1, IB2  | StrongARM  |                   |        |
                                     +------------+            +------v--------v--+
                           START, RST_N ---------------------->| trim_ctrl        |
                           BUSY, DONE, FAIL <------------------| sinc2 / 256, SAR |
                           TRIM4..0 (to the trim array) <------|                  |
                                                               +------------------+

The first integrator takes 1/7 of the input and of the feedback, and the second takes 7/2 of v1
and 1 of the feedback, so STF = z^-2 and NTF = (1 - z^-1)^2. Both integrators are delaying and
share one OTA topology, a PMOS-input two-stage Miller amplifier with a class-AB output, a series
nulling resistor and switched-capacitor common-mode feedback. The first integrator's copy has
floating-branch sources of low gm and 13 pF of Cc for its noise. Every capacitor is cap_cmim.

Pins
----

Modulator
~~~~~~~~~

=============  =========  ===================================  ============================================
Pin            Direction  Level                                Function
=============  =========  ===================================  ============================================
VDD, VSS       supply     1.08 V to 1.32 V                     macro supply
INP, INN       in         VCM +/- 0.25 V, differential         input, INP - INN = +/-0.5 V at full scale
REFP, REFN     in         0.80 V, 0.30 V                       reference, 0.5 V differential
VCM            in         0.55 V                               input and output common mode
CLK            in         32.768 kHz, CMOS                     master clock
RST_N          in         CMOS                                 low: integrators cleared, phase 1 held, BS 0
TRIM4..TRIM0   in         CMOS                                 offset trim, two's complement
BS             out        CMOS                                 bitstream, 1 for a positive input
CLKS           out        CMOS, 16.384 kHz                     sample clock, BS is stable at its rising edge
=============  =========  ===================================  ============================================

Trim controller
~~~~~~~~~~~~~~~

=============  =========  ====================================================================
Pin            Direction  Function
=============  =========  ====================================================================
CLKS           in         the modulator's sample clock
RST_N          in         asynchronous reset, active low, released through two flip-flops
START          in         a rising edge starts a search, synchronised by two flip-flops
BS             in         the modulator's bitstream, taken at the rising edge of CLKS
TRIM[4:0]      out        trim code to TRIM4..TRIM0, 0 (code 0) after reset
BUSY           out        high while a search runs
DONE           out        the search ended with the last word inside its window
FAIL           out        the search ended outside its window, for example past the range
=============  =========  ====================================================================

Operating conditions
--------------------

===============================  ==========  ==========  ==========
Parameter                        min         typ         max
===============================  ==========  ==========  ==========
Supply VDD                       1.08 V      1.20 V      1.32 V
Junction temperature             -40 C       27 C        105 C
Clock CLK                                    32.768 kHz
Reference REFP - REFN                        0.50 V
Common mode VCM                              0.55 V
Input INP - INN                  -0.5 V                  +0.5 V
Trim search temperature                      27 C
===============================  ==========  ==========  ==========

The corners of every figure below are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C,
resistors and capacitors at their worst-case-slow values) and fast_hot (ff, 1.32 V, 105 C, best
case).

Electrical characteristics
--------------------------

Every figure below comes from the CI run of 9ba632a (``bash .ci/run`` on a fresh clone of that
commit), except the trim transfer, which ``make trim-transfer`` measured once on commit cb9e738. The
minimum and maximum are over the three corners and the typical figure is at typical. The source
says where each figure comes from: transistors with the first integrator extracted from its layout
and the other blocks as schematics, a block bench on the extracted first integrator or on a
schematic, or the behavioural model with its parameters from transistor runs at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 7 24 12

   * - Parameter
     - min
     - typ
     - max
     - unit
     - source
     - limit
   * - Differential gain over ideal, +/-0.25 V, 128 cycles
     - 0.99910
     - 0.99963
     - 0.99963
     -
     - transistors, first integrator extracted
     - 0.98 to 1.02
   * - Macro power, logic aside
     - 2.141
     - 3.634
     - 6.706
     - uW
     - transistors, first integrator extracted
     - 5 at typical
   * - SNDR, -6 dBFS at 10.25 Hz, 1 Hz to 32 Hz
     - 82.99
     - 84.26
     - 85.78
     - dB
     - behavioural model
     - at least 78
   * - In-band input noise, estimate from .noise and kT/C
     - 8.92
     - 10.71
     - 12.60
     - uV rms
     - noise bench, extracted
     -
   * - Model gain against the transistors' gain
     - 0.047
     - 0.047
     - 0.083
     - %
     - model and transistors
     - at most 1
   * - Input offset before trim, 10 mismatch samples a corner
     - 0.013
     - 0.017 to 0.33
     - 0.33
     - mV
     - offset bench, extracted
     - reported
   * - Input offset after trim, 1.08 V to 1.32 V, -40 C to 105 C
     - 0.050
     - 0.050 to 0.36
     - 0.39
     - mV
     - offset bench, extracted
     - at most 1.0
   * - First OTA phase margin, integrating phase, worse chop state
     - 66.6
     - 76.9
     - 78.8
     - deg
     - loop bench, extracted
     - at least 55
   * - Second OTA phase margin, integrating phase
     - 87.9
     - 89.0
     - 90.3
     - deg
     - loop bench, schematic
     - at least 55
   * - Bias start-up to 90 %, 10 us supply ramp
     - 5.00
     - 6.04
     - 7.39
     - us
     - start-up bench, schematic
     - at most 200
   * - V_CMI, OTA input common mode
     - 230.3
     - 250.6
     - 256.1
     - mV
     - start-up bench, schematic
     - 200 to 300
   * - Comparator decision time
     - 151.0
     - 157.9
     - 187.8
     - ns
     - comparator bench, schematic
     - at most 1000
   * - Clock non-overlap
     - 27
     - 35
     - 48
     - ns
     - clock bench, schematic
     - at least 20
   * - Chopper break before make
     - 12.7
     - 16.8
     - 23.7
     - ns
     - clock bench, schematic
     - at least 5
   * - Trim step near code 0, and over the span
     -
     - 0.733, 0.772
     -
     - mV
     - trim bench, extracted, typical
     - 0.75 +/- 10 %
   * - Trim range, codes -16 and +15
     - -12.161
     -
     - +11.787
     - mV
     - trim transfer, extracted, typical
     -
   * - OTA1 input common mode after reset
     -
     -
     - 35.7
     - mV
     - reset bench, extracted, slow_cold
     - at most 10 (not met)

The last row is open. After release from reset at slow_cold the first OTA's input common mode leaves
V_CMI by 35.7 mV. The deepest dip comes as phase 1 starts, where both chopper clocks are low for a
moment and the falling one pulls the OTA's floating gate nets down. Power at fast_hot exceeds 5 uW,
which the specification sets at typical only. The stretch SNDR of 84 dB is met at typical and
slow_cold and reads 82.99 dB at fast_hot, and the stretch noise of 11 uV at typical is met (10.71
uV).

Trim procedure
--------------

The offset is trimmed once, at 27 C, with INP and INN tied to VCM and the modulator running. A
rising edge on START begins a search, and BUSY stays high until DONE or FAIL is set. The controller
forms one word every 256 periods of CLKS with a sinc2 decimator (131.07 counts a millivolt at the
input), holds each trial code for three words and uses only the third, because a sinc2 word spans
two decimation periods. The code is set bit by bit from the sign of the word (a negative word keeps
the trial bit, because code +1 adds +0.75 mV at the input). The codes c and c + 1 on either side of
zero are then compared and the smaller word kept, and a last word at that code gives DONE when it
lies within half the step just measured between c and c + 1 plus the word's error (10 counts), else
FAIL. At code +15 the step from +14 is used. An offset past the range ends at -16 or +15 with FAIL.

===================================  =========================  ==================
Step                                 CLKS periods               time at 16.384 kHz
===================================  =========================  ==================
START synchronised, DONE registered  4
five bits, three words each          3840                       0.234 s
the other of c and c + 1             768                        0.047 s
verify                               768                        0.047 s
whole search from the START edge     5380                       0.328 s
===================================  =========================  ==================

The controller's bench runs this search around the behavioural model (noise off, each trim bit's
weight as measured) for 20 injected offsets. In the CI run of 9ba632a each ended as expected:

==============================================  ==================  ======================
Offset (mV)                                     code                outcome
==============================================  ==================  ======================
+0.74, -0.74                                    -1, +1              DONE
+2.24, -2.24, +2.26, -2.26                      -3, +3, -3, +3      DONE
+5.99, -5.99                                    -8, +8              DONE
+11.2, -11.2                                    -14, +14            DONE
half steps between -1 and 0, 0 and +1           -1, 0               DONE, either code
half steps between 7 and 8, -9 and -8           +7, -8              DONE, either code
half steps between -16 and -15, 14 and 15       -15, +14            DONE, either code
+12.9, -12.4 (just past the range)              -16, +15            FAIL
+15, -15                                        -16, +15            FAIL
==============================================  ==================  ======================

Each search took 5380 periods from the START edge (0.328 s). The last word differed from the
expected residual by at most 4.2 counts, and with the model's noise on the word scatters by 1.7
counts rms at typical. A reset test in Icarus checked the outputs at every clock edge from reset
on, 12,843 checks with inputs unknown before and during reset, and found no unknown output.

The kit's stock OpenROAD flow places and routes the controller on sg13g2_stdcell at its slow and
fast corners with a 5 % derate, each timed alone afterwards (CI run of 9ba632a):

===================================  ================================
Figure                               result
===================================  ================================
standard cells                       1818, 25,598 um2
block                                82,249 um2 at 40 % utilisation
route violations                     0
worst setup slack                    24,410 ns
worst hold slack                     0.133 ns
TRIM load, from the extracted block  101 fF to 110 fF a pin
===================================  ================================

Trim transfer
-------------

``make trim-transfer`` runs the trim bench at each of the 32 codes on the extracted first
integrator at typical (commit cb9e738), and bench/trim_transfer.csv records the result. Each code
moves the input-referred offset as the sum of its bits' weights, to within 1.4 uV:

=====  ===========
Bit    weight (mV)
=====  ===========
0      +0.678
1      +1.603
2      +2.982
3      +6.317
4      -12.369
=====  ===========

The steps run from 0.677 mV to 1.055 mV, with a mean of 0.7725 mV. The widest lie between codes
-9 and -8 and between +7 and +8, where bits 0 to 3 all change, so the nearest code can leave up to
0.53 mV there.

.. image:: trim_transfer.png

Plots
-----

.. image:: spectrum.png

.. image:: corners.png

The drawn first integrator (862.1 um by 225.4 um):

.. image:: integrator1_layout.png

doc/plots.py generates the first three from a sign-off run folder and the recorded transfer
(``make plots RUN="..."``), and layout/integrator1_png.py draws the layout picture.
