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
