* Whole modulator with its bench sources and next stages; the deck sets release, level and switch_time.
.include sources.spi

* bridge input, +level then -level at switch_time, 2.5 kohm a line
Vinp inp_source 0 pwl(0 {0.55 + level / 2} {switch_time} {0.55 + level / 2} {switch_time + 1u} {0.55 - level / 2})
Rinp inp_source inp 2.5k
Vinn inn_source 0 pwl(0 {0.55 - level / 2} {switch_time} {0.55 - level / 2} {switch_time + 1u} {0.55 + level / 2})
Rinn inn_source inn 2.5k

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
Cbs_next bs_next 0 10f
Xclks_load clks_next clks vdd 0 sg13g2_inv_1
Cclks_wire clks 0 20f
Cclks_next clks_next 0 10f
