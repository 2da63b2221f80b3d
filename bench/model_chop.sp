* model_chop: the chop sequence for the behavioural model, from the clock generator after reset
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/clockgen.spice

.param vdd=1.2
.param tclk={1/32768}

* Plain Newton at the start fails at slow_cold, as in the clock generator's own bench.
.options method=gear reltol=1e-3 noopiter

* supply, clock, reset released at 50 us while CLK is high, decisions alternating
Vsupply vdd 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} 5u 10n 10n {tclk/2-10n} {tclk})
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 50u 0 50.01u {vdd})
Rrst rst_source rst_n 1k
Vy y_source 0 PULSE(0 {vdd} {5u+3*tclk+1u} 10n 10n {2*tclk-10n} {4*tclk})
Ry y_source y 1k

Xdut vdd 0 clk rst_n y p1 p1b p1a p1ab p2 p2b p2a p2ab dp dpb dn dnb rst rstb clks ch chb chn chbn clockgen

* switch gates, as in the clock generator's bench
Cp1 p1 0 300f
Cp1b p1b 0 300f
Cp1a p1a 0 300f
Cp1ab p1ab 0 300f
Cp2 p2 0 300f
Cp2b p2b 0 300f
Cp2a p2a 0 300f
Cp2ab p2ab 0 300f
Cdp dp 0 150f
Cdpb dpb 0 150f
Cdn dn 0 150f
Cdnb dnb 0 150f
Cch ch 0 100f
Cchb chb 0 100f
Cchn chn 0 100f
Cchbn chbn 0 100f
Crst rst 0 300f
Crstb rstb 0 300f
Cclks clks 0 25f

.control
save clks ch chb
tran 2u 700u
wrdata model_chop.dat v(clks) v(ch) v(chb)
.endc
.end
