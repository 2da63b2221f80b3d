* modulator: differential gain at +/-0.25 V and macro power, whole modulator on transistors
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/integrator1.spice
.include ../cells/integrator2.spice
.include ../cells/comparator.spice
.include ../cells/clockgen.spice
.include ../cells/modulator.spice

.param vdd=1.2
.param period=61.03515625u
.param release=100u
.param settle=16
.param counted=128
.param switch_time={release + (settle + counted + 3) * period}
.param stop_time={switch_time + (settle + counted + 3) * period}

* supply
Vdd vdd 0 {vdd}

* references, 200 ohm and 100 nF each
Vrefp refp_source 0 0.8
Rrefp refp_source refp 200
Crefp refp 0 100n
Vrefn refn_source 0 0.3
Rrefn refn_source refn 200
Crefn refn 0 100n
Vvcm vcm_source 0 0.55
Rvcm vcm_source vcm 200
Cvcm vcm 0 100n

* bridge input, +0.25 V then -0.25 V, 2.5 kohm a line
Vinp inp_source 0 pwl(0 0.675 {switch_time} 0.675 {switch_time + 1u} 0.425)
Rinp inp_source inp 2.5k
Vinn inn_source 0 pwl(0 0.425 {switch_time} 0.425 {switch_time + 1u} 0.675)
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

* macro power at the pins, VDD and the three bench references together
Bpower power 0 v=v(vdd) * -i(Vdd) + v(refp) * -i(Vrefp) + v(refn) * -i(Vrefn) + v(vcm) * -i(Vvcm)

.options method=gear reltol=1e-3
.save v(clks) v(bs) v(xdut.v1p) v(xdut.v1n) v(inp) v(inn) v(power)
.tran 2u {stop_time}
.meas tran power_w avg v(power) from={release + 20 * period} to={release + 148 * period}
.meas tran power_uw param='power_w * 1e6'

.control
run
rusage totcputime
let time_points = length(time)
print time_points
wrdata modulator.dat v(clks) v(bs) v(xdut.v1p)-v(xdut.v1n) v(inp)-v(inn)
.endc
.end
