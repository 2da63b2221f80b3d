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
* ngspice has no maximum step for a time window, but it never steps across a source breakpoint.
* This source, on a node of its own, has a vertex every 4 ns for 200 ns after each CLK rising
* edge, so the step stays short where the flip-flops, phases and comparator switch (the last, BS,
* up to 168 ns after the edge at slow_cold).
.param edge={period / 8}
Vguard guard 0 pwl(0 0
+ {edge + 4n} 0 {edge + 8n} 0 {edge + 12n} 0 {edge + 16n} 0 {edge + 20n} 0 {edge + 24n} 0 {edge + 28n} 0 {edge + 32n} 0 {edge + 36n} 0 {edge + 40n} 0
+ {edge + 44n} 0 {edge + 48n} 0 {edge + 52n} 0 {edge + 56n} 0 {edge + 60n} 0 {edge + 64n} 0 {edge + 68n} 0 {edge + 72n} 0 {edge + 76n} 0 {edge + 80n} 0
+ {edge + 84n} 0 {edge + 88n} 0 {edge + 92n} 0 {edge + 96n} 0 {edge + 100n} 0 {edge + 104n} 0 {edge + 108n} 0 {edge + 112n} 0 {edge + 116n} 0 {edge + 120n} 0
+ {edge + 124n} 0 {edge + 128n} 0 {edge + 132n} 0 {edge + 136n} 0 {edge + 140n} 0 {edge + 144n} 0 {edge + 148n} 0 {edge + 152n} 0 {edge + 156n} 0 {edge + 160n} 0
+ {edge + 164n} 0 {edge + 168n} 0 {edge + 172n} 0 {edge + 176n} 0 {edge + 180n} 0 {edge + 184n} 0 {edge + 188n} 0 {edge + 192n} 0 {edge + 196n} 0 {edge + 200n} 0
+ {period / 2} 0) r=0
Rguard guard 0 1meg
