* Whole modulator with its bench sources and next stages; the deck sets release, level and switch_time.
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

* bridge input, +level then -level at switch_time, 2.5 kohm a line
Vinp inp_source 0 pwl(0 {0.55 + level / 2} {switch_time} {0.55 + level / 2} {switch_time + 1u} {0.55 - level / 2})
Rinp inp_source inp 2.5k
Vinn inn_source 0 pwl(0 {0.55 - level / 2} {switch_time} {0.55 - level / 2} {switch_time + 1u} {0.55 + level / 2})
Rinn inn_source inn 2.5k

* 32.768 kHz clock and reset, 1 kohm and 10 ns edges
Vclk clk_source 0 pulse(0 {vdd} {period / 8} 10n 10n {period / 4 - 10n} {period / 2})
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 {release} 0 {release + 10n} {vdd})
Rrst rst_source rst_n 1k

* trim code 0
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Rtrim2 trim2 0 1k
Rtrim3 trim3 0 1k
Rtrim4 trim4 0 1k

Xdut vdd 0 inp inn refp refn vcm clk rst_n trim0 trim1 trim2 trim3 trim4 bs clks modulator

* next stage on BS and CLKS: a standard-cell input and its wire
Xbs_load bs_next bs vdd 0 sg13g2_inv_1
Cbs_wire bs 0 20f
Xclks_load clks_next clks vdd 0 sg13g2_inv_1
Cclks_wire clks 0 20f
