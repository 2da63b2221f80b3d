* Supply, references, clock and reset of every long bench; the including file sets release.
.param vdd=1.2
.param period=61.03515625u

* supply
Vdd vdd 0 {vdd}

* references, 200 ohm and 100 nF each, the capacitor with 1 ohm of series resistance
Vrefp refp_source 0 0.8
Rrefp refp_source refp 200
Crefp refp refp_esr 100n
Resr_refp refp_esr 0 1
Vrefn refn_source 0 0.3
Rrefn refn_source refn 200
Crefn refn refn_esr 100n
Resr_refn refn_esr 0 1
Vvcm vcm_source 0 0.55
Rvcm vcm_source vcm 200
Cvcm vcm vcm_esr 100n
Resr_vcm vcm_esr 0 1

* 32.768 kHz clock and reset, 1 kohm and 10 ns edges
Vclk clk_source 0 pulse(0 {vdd} {period / 8} 10n 10n {period / 4 - 10n} {period / 2})
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 {release} 0 {release + 10n} {vdd})
Rrst rst_source rst_n 1k

* step guard
* ngspice has no maximum step for a time window, but it never steps across a source breakpoint,
* and it takes about four steps between two, the last 0.4 of their spacing. This source, on a
* node of its own, has a vertex every 5 ns, so the step stays at 2 ns or less for 150 ns after
* each CLK rise where CLKS rises (divider, then phase 2 and the DAC drive 90 ns after it at
* slow_cold) and for 200 ns after each one where CLKS falls (the comparator's strobe: BS moves
* up to 180 ns after it at slow_cold). CLKS rises at period / 8 plus whole periods when the reset
* is released between 5/8 and 9/8 of a period past a whole period, as in every bench here.
.param edge={period / 8}
.param strobe={5 * period / 8}
Vguard guard 0 pwl(0 0 {edge + 5n} 0 {edge + 10n} 0 {edge + 15n} 0 {edge + 20n} 0 {edge + 25n} 0
+ {edge + 30n} 0 {edge + 35n} 0 {edge + 40n} 0 {edge + 45n} 0 {edge + 50n} 0 {edge + 55n} 0
+ {edge + 60n} 0 {edge + 65n} 0 {edge + 70n} 0 {edge + 75n} 0 {edge + 80n} 0 {edge + 85n} 0
+ {edge + 90n} 0 {edge + 95n} 0 {edge + 100n} 0 {edge + 105n} 0 {edge + 110n} 0 {edge + 115n} 0
+ {edge + 120n} 0 {edge + 125n} 0 {edge + 130n} 0 {edge + 135n} 0 {edge + 140n} 0 {edge + 145n} 0
+ {edge + 150n} 0 {strobe + 5n} 0 {strobe + 10n} 0 {strobe + 15n} 0 {strobe + 20n} 0
+ {strobe + 25n} 0 {strobe + 30n} 0 {strobe + 35n} 0 {strobe + 40n} 0 {strobe + 45n} 0
+ {strobe + 50n} 0 {strobe + 55n} 0 {strobe + 60n} 0 {strobe + 65n} 0 {strobe + 70n} 0
+ {strobe + 75n} 0 {strobe + 80n} 0 {strobe + 85n} 0 {strobe + 90n} 0 {strobe + 95n} 0
+ {strobe + 100n} 0 {strobe + 105n} 0 {strobe + 110n} 0 {strobe + 115n} 0 {strobe + 120n} 0
+ {strobe + 125n} 0 {strobe + 130n} 0 {strobe + 135n} 0 {strobe + 140n} 0 {strobe + 145n} 0
+ {strobe + 150n} 0 {strobe + 155n} 0 {strobe + 160n} 0 {strobe + 165n} 0 {strobe + 170n} 0
+ {strobe + 175n} 0 {strobe + 180n} 0 {strobe + 185n} 0 {strobe + 190n} 0 {strobe + 195n} 0
+ {strobe + 200n} 0 {period} 0) r=0
Rguard guard 0 1meg
