* reset: OTA1 input common mode after a long reset is released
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

.param release=2m
.param level=0
.param switch_time=1
.param stop_time={release + 24 * period}

Bcm_error cm_error 0 v=(v(xdut.g1p) + v(xdut.g1n)) / 2 - v(xdut.vcmi)

.options method=gear reltol=1e-3 trtol=30 abstol=1e-11 vntol=1e-5 noopiter
.save v(cm_error) v(clks)
.tran 2u {stop_time} 0 6u
.meas tran error_high max v(cm_error) from={release - 10u} to={stop_time}
.meas tran error_low min v(cm_error) from={release - 10u} to={stop_time}
.meas tran cm_error_mv param='max(abs(error_high), abs(error_low)) * 1e3'

.control
run
rusage time tranpoints
* Stop here. With .meas lines in the deck, ngspice's batch mode runs the whole transient a
* second time after the control block.
quit
.endc
.end
