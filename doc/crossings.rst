Crossed corners
===============

The sign-off corners move process, supply, temperature and passives together: slow_cold is ss at
1.08 V and -40 C with slow passives, fast_hot is ff at 1.32 V and 105 C with fast passives. A
part can combine them otherwise, and a block can fail at such a crossing while it passes at every
sign-off corner. Fast transistors at 105 C and the lowest supply have the most leakage and the
least headroom together, and transistors at one end of their spread with passives at the other
move every rppd bias, RC delay and capacitor ratio against the devices that they serve. Before the
corners count as closed, each block's shortest bench is run once at the crossings below, outside
CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd and cap_cmim
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot_low_supply
     - ff
     - 1.08 V
     - 105 C
     - bcs
   * - slow_mos_fast_rc
     - ss
     - 1.2 V
     - 27 C
     - bcs
   * - fast_mos_slow_rc
     - ff
     - 1.2 V
     - 27 C
     - wcs

slow_cold repeats the sign-off corner of that name, so that every block has all four crossings in
one table.

Running them
------------

``make crossings`` runs every bench at every crossing, one simulation at a time, through
``signoff sim crossings/crossings.toml BENCH --corner CORNER``, and leaves one log a run in
build/crossings, beginning with the date and the command. The configuration lies outside
signoff/ because CI runs every configuration there. Its rows hold the same figures to the same
limits as the sign-off rows, and it takes about five minutes.

.. list-table::
   :header-rows: 1

   * - Block
     - Benches
   * - bias
     - startup
   * - clockgen
     - clockgen
   * - comparator
     - comparator
   * - integrator1
     - loop_int1, hold_int1, cmfb_int1
   * - integrator2
     - loop_int2, hold_int2, cmfb_int2

Results
-------

Every figure below comes from the schematic, with the cells of commit 44ac2a1, where Cs1 is
1.91 pF. The crossed configuration simulates the first integrator from its schematic, not from
its extraction. The runs are those of ``make crossings`` on 2026-12-22 from 22:24 to 22:29 UTC,
and each line names its own command and start time. The clock generator and the comparator were
run again on the cells of commit ddbbd8e, after their nodes were slowed for the lighter step
guard, and their lines give those runs. Every phase margin is taken from the loop
gain that the voltage and the current injection give together at the break.

No block stopped working and no row was missed at any crossing. The least slack is in the clock
generator at fast_hot_low_supply, with a non-overlap of 27 ns against the 20 ns row and an
advance of 12 ns against 5 ns (23 ns and 9 ns with slow transistors and fast passives before the
clock generator's nodes were slowed). At the same
crossing V_CMI reads 282.8 mV, 17 mV inside the top of its window. The first integrator's
phase-2 margin is least at slow_cold (77.0 deg), and its common-mode loop has its least margin
in phase 1 at slow_cold (83.2 deg).

The long benches (modulator, offset, trim, reset) were not run at the crossings, nor was any
mismatch sample or the extracted first integrator. Crossings at 1.32 V were not run.

Bias
~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Row and figure (schematic)
     - Result
     - Run
   * - slow_cold
     - bias_startup 7.39177 us; bias_settled 5.72385e-05 %; vcmi_window 256.071 mV
     - met (at most 200); met (at least -5, at most 5); met (at least 200, at most 300)
     - ``signoff sim crossings/crossings.toml startup --corner slow_cold``, 2026-12-22 22:24 UTC
   * - fast_hot_low_supply
     - bias_startup 6.33547 us; bias_settled -0.00013662 %; vcmi_window 229.563 mV
     - met (at most 200); met (at least -5, at most 5); met (at least 200, at most 300)
     - ``signoff sim crossings/crossings.toml startup --corner fast_hot_low_supply``, 2026-12-22 22:24 UTC
   * - slow_mos_fast_rc
     - bias_startup 6.76058 us; bias_settled -0.000355556 %; vcmi_window 282.765 mV
     - met (at most 200); met (at least -5, at most 5); met (at least 200, at most 300)
     - ``signoff sim crossings/crossings.toml startup --corner slow_mos_fast_rc``, 2026-12-22 22:24 UTC
   * - fast_mos_slow_rc
     - bias_startup 5.25261 us; bias_settled -5.55139e-05 %; vcmi_window 216.87 mV
     - met (at most 200); met (at least -5, at most 5); met (at least 200, at most 300)
     - ``signoff sim crossings/crossings.toml startup --corner fast_mos_slow_rc``, 2026-12-22 22:24 UTC

Clock generator
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Row and figure (schematic)
     - Result
     - Run
   * - slow_cold
     - clock_nonoverlap 48 ns; clock_advance 23 ns; clock_reset 1
     - met (at least 20); met (at least 5); met (at least 1)
     - ``signoff sim crossings/crossings.toml clockgen comparator`` at the four corners, 2026-12-24 02:14 UTC, commit ddbbd8e
   * - fast_hot_low_supply
     - clock_nonoverlap 27 ns; clock_advance 12 ns; clock_reset 1
     - met (at least 20); met (at least 5); met (at least 1)
     - ``signoff sim crossings/crossings.toml clockgen comparator`` at the four corners, 2026-12-24 02:14 UTC, commit ddbbd8e
   * - slow_mos_fast_rc
     - clock_nonoverlap 28 ns; clock_advance 13 ns; clock_reset 1
     - met (at least 20); met (at least 5); met (at least 1)
     - ``signoff sim crossings/crossings.toml clockgen comparator`` at the four corners, 2026-12-24 02:14 UTC, commit ddbbd8e
   * - fast_mos_slow_rc
     - clock_nonoverlap 39 ns; clock_advance 18 ns; clock_reset 1
     - met (at least 20); met (at least 5); met (at least 1)
     - ``signoff sim crossings/crossings.toml clockgen comparator`` at the four corners, 2026-12-24 02:14 UTC, commit ddbbd8e

Comparator
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Row and figure (schematic)
     - Result
     - Run
   * - slow_cold
     - comparator_errors 0; comparator_decision 187.8 ns
     - met (at most 0); met (at most 1000)
     - ``signoff sim crossings/crossings.toml clockgen comparator`` at the four corners, 2026-12-24 02:14 UTC, commit ddbbd8e
   * - fast_hot_low_supply
     - comparator_errors 0; comparator_decision 157.4 ns
     - met (at most 0); met (at most 1000)
     - ``signoff sim crossings/crossings.toml clockgen comparator`` at the four corners, 2026-12-24 02:14 UTC, commit ddbbd8e
   * - slow_mos_fast_rc
     - comparator_errors 0; comparator_decision 173.6 ns
     - met (at most 0); met (at most 1000)
     - ``signoff sim crossings/crossings.toml clockgen comparator`` at the four corners, 2026-12-24 02:14 UTC, commit ddbbd8e
   * - fast_mos_slow_rc
     - comparator_errors 0; comparator_decision 146.3 ns
     - met (at most 0); met (at most 1000)
     - ``signoff sim crossings/crossings.toml clockgen comparator`` at the four corners, 2026-12-24 02:14 UTC, commit ddbbd8e

First integrator
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Row and figure (schematic)
     - Result
     - Run
   * - slow_cold
     - phase_margin_int1 77.035 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml loop_int1 --corner slow_cold``, 2026-12-22 22:26 UTC
   * - fast_hot_low_supply
     - phase_margin_int1 86.138 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml loop_int1 --corner fast_hot_low_supply``, 2026-12-22 22:26 UTC
   * - slow_mos_fast_rc
     - phase_margin_int1 79.026 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml loop_int1 --corner slow_mos_fast_rc``, 2026-12-22 22:26 UTC
   * - fast_mos_slow_rc
     - phase_margin_int1 89.601 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml loop_int1 --corner fast_mos_slow_rc``, 2026-12-22 22:26 UTC
   * - slow_cold
     - phase_margin_hold_int1 101.155 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml hold_int1 --corner slow_cold``, 2026-12-22 22:26 UTC
   * - fast_hot_low_supply
     - phase_margin_hold_int1 104.329 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml hold_int1 --corner fast_hot_low_supply``, 2026-12-22 22:27 UTC
   * - slow_mos_fast_rc
     - phase_margin_hold_int1 101.808 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml hold_int1 --corner slow_mos_fast_rc``, 2026-12-22 22:27 UTC
   * - fast_mos_slow_rc
     - phase_margin_hold_int1 109.192 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml hold_int1 --corner fast_mos_slow_rc``, 2026-12-22 22:27 UTC
   * - slow_cold
     - cm_phase_margin_int1 83.205 deg, worse of phase 2 (87.579 deg) and phase 1 (83.205 deg)
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml cmfb_int1 --corner slow_cold``, 2026-12-22 22:27 UTC
   * - fast_hot_low_supply
     - cm_phase_margin_int1 85.61 deg, worse of phase 2 (89.359 deg) and phase 1 (85.61 deg)
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml cmfb_int1 --corner fast_hot_low_supply``, 2026-12-22 22:27 UTC
   * - slow_mos_fast_rc
     - cm_phase_margin_int1 84.857 deg, worse of phase 2 (88.893 deg) and phase 1 (84.857 deg)
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml cmfb_int1 --corner slow_mos_fast_rc``, 2026-12-22 22:28 UTC
   * - fast_mos_slow_rc
     - cm_phase_margin_int1 86.27 deg, worse of phase 2 (90.16 deg) and phase 1 (86.27 deg)
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml cmfb_int1 --corner fast_mos_slow_rc``, 2026-12-22 22:28 UTC

Second integrator
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Row and figure (schematic)
     - Result
     - Run
   * - slow_cold
     - phase_margin_int2 93.165 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml loop_int2 --corner slow_cold``, 2026-12-22 22:28 UTC
   * - fast_hot_low_supply
     - phase_margin_int2 92.732 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml loop_int2 --corner fast_hot_low_supply``, 2026-12-22 22:28 UTC
   * - slow_mos_fast_rc
     - phase_margin_int2 91.459 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml loop_int2 --corner slow_mos_fast_rc``, 2026-12-22 22:28 UTC
   * - fast_mos_slow_rc
     - phase_margin_int2 93.033 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml loop_int2 --corner fast_mos_slow_rc``, 2026-12-22 22:28 UTC
   * - slow_cold
     - phase_margin_hold_int2 94.14 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml hold_int2 --corner slow_cold``, 2026-12-22 22:28 UTC
   * - fast_hot_low_supply
     - phase_margin_hold_int2 96.316 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml hold_int2 --corner fast_hot_low_supply``, 2026-12-22 22:28 UTC
   * - slow_mos_fast_rc
     - phase_margin_hold_int2 94.137 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml hold_int2 --corner slow_mos_fast_rc``, 2026-12-22 22:28 UTC
   * - fast_mos_slow_rc
     - phase_margin_hold_int2 97.603 deg
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml hold_int2 --corner fast_mos_slow_rc``, 2026-12-22 22:28 UTC
   * - slow_cold
     - cm_phase_margin_int2 90.533 deg, worse of phase 2 (90.533 deg) and phase 1 (90.7 deg)
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml cmfb_int2 --corner slow_cold``, 2026-12-22 22:29 UTC
   * - fast_hot_low_supply
     - cm_phase_margin_int2 91.366 deg, worse of phase 2 (91.366 deg) and phase 1 (91.437 deg)
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml cmfb_int2 --corner fast_hot_low_supply``, 2026-12-22 22:29 UTC
   * - slow_mos_fast_rc
     - cm_phase_margin_int2 90.694 deg, worse of phase 2 (90.694 deg) and phase 1 (90.828 deg)
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml cmfb_int2 --corner slow_mos_fast_rc``, 2026-12-22 22:29 UTC
   * - fast_mos_slow_rc
     - cm_phase_margin_int2 91.488 deg, worse of phase 2 (91.488 deg) and phase 1 (91.586 deg)
     - met (at least 55)
     - ``signoff sim crossings/crossings.toml cmfb_int2 --corner fast_mos_slow_rc``, 2026-12-22 22:29 UTC
