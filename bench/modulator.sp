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

.include modulator_fixture.spi

.param release=100u
.param level=0.25
.param settle=16
.param counted=128
.param switch_time={release + (settle + counted + 3) * period}
.param stop_time={switch_time + (settle + counted + 3) * period}

* macro power at the pins, VDD and the three bench references together
Bpower power 0 v=v(vdd) * -i(Vdd) + v(refp) * -i(Vrefp) + v(refn) * -i(Vrefn) + v(vcm) * -i(Vvcm)

.options method=gear reltol=1e-3 trtol=30 abstol=1e-11 vntol=1e-5 noopiter
.save v(clks) v(bs) v(xdut.v1p) v(xdut.v1n) v(inp) v(inn) v(power)
.tran 2u {stop_time}
.meas tran power_w avg v(power) from={release + 20 * period} to={release + 148 * period}
.meas tran power_uw param='power_w * 1e6'

.control
run
rusage time tranpoints
wrdata modulator.dat v(clks) v(bs) v(xdut.v1p)-v(xdut.v1n) v(inp)-v(inn)
.endc
.end
