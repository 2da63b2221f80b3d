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
* and it restarts at a tenth of the spacing after each one. This source, on a node of its own, has
* a vertex every 20 ns from 70 ns to 190 ns after each CLK rising edge, and at 40 ns and 60 ns, so
* no step there is longer than about 8 ns where the phases and the chopper switch and the
* comparator is strobed. The first 40 ns are kept short by the CLK edge's own breakpoints. BS
* settles up to 284 ns after the edge at slow_cold, where the slowed comparator keeps ngspice's own
* steps short.
* No vertex sits at 80 ns, where the chopper's rising clock crosses mid-supply. Once the first
* integrator's outputs carried their load capacitors, a step that ended on a vertex at that
* instant ran away in the modulator bench.
.param edge={period / 8}
Vguard guard 0 pwl(0 0 {edge + 40n} 0 {edge + 60n} 0 {edge + 70n} 0 {edge + 90n} 0 {edge + 110n} 0
+ {edge + 130n} 0 {edge + 150n} 0 {edge + 170n} 0 {edge + 190n} 0 {period / 2} 0) r=0
Rguard guard 0 1meg
