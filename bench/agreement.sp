* agreement: whole modulator on transistors at +/-0.25 V over a short record, for the model's gain
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/ota1.spice
.include ../cells/integrator1.spice
.include ../cells/integrator2.spice
.include ../cells/comparator.spice
.include ../cells/clockgen.spice
.include ../cells/modulator.spice

.include modulator_fixture.spi

* CLKS first rises 1.49 periods after release. The input changes at the start of the last phase 1
* of the positive window, so that window's samples are all positive and the record ends at the
* negative window's last edge: 4 settling and 32 counted periods a polarity.
.param release={100u - period}
.param level=0.25
.param switch_time={release + 37 * period}
.param stop_time={release + 73.6 * period}

.options method=gear reltol=1e-3 trtol=30 abstol=1e-11 vntol=1e-5 noopiter
.save v(clks) v(bs) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(inp) v(inn) v(vdd)
.tran 2u {stop_time} 0 6u

.control
run
rusage time tranpoints
wrdata agreement.dat v(clks) v(bs) v(xdut.v1p)-v(xdut.v1n) v(inp)-v(inn) v(xdut.v2p) v(xdut.v2n) v(vdd)
.endc
.end
