* modulator: differential gain at +/-0.25 V and macro power, whole modulator on transistors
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

.param release=100u
.param level=0.25
.param settle=4
.param counted=128
.param switch_time={release + (settle + counted + 3) * period}
.param stop_time={switch_time + (settle + counted + 3) * period}

.options method=gear reltol=1e-3 trtol=30 abstol=1e-11 vntol=1e-5 noopiter
.save v(clks) v(bs) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(inp) v(inn) v(vdd) v(refp) v(refn) v(vcm)
.save i(Vdd) i(Vrefp) i(Vrefn) i(Vvcm)
.tran 2u {stop_time} 0 6u

* pin currents over 128 whole periods
.meas tran idd avg i(Vdd) from={release + 20 * period} to={release + 148 * period}
.meas tran irefp avg i(Vrefp) from={release + 20 * period} to={release + 148 * period}
.meas tran irefn avg i(Vrefn) from={release + 20 * period} to={release + 148 * period}
.meas tran ivcm avg i(Vvcm) from={release + 20 * period} to={release + 148 * period}
.meas tran vsupply avg v(vdd) from={release + 20 * period} to={release + 148 * period}
.meas tran vrefp avg v(refp) from={release + 20 * period} to={release + 148 * period}
.meas tran vrefn avg v(refn) from={release + 20 * period} to={release + 148 * period}
.meas tran vvcm avg v(vcm) from={release + 20 * period} to={release + 148 * period}

* macro power
* Each reference pin counts with the magnitude of its current, so a pin that pushes current back
* into the bench source never lowers the figure.
.meas tran idd_ua param='-idd * 1e6'
.meas tran irefp_na param='-irefp * 1e9'
.meas tran irefn_na param='-irefn * 1e9'
.meas tran ivcm_na param='-ivcm * 1e9'
.meas tran power_uw param='(vsupply * abs(idd) + vrefp * abs(irefp) + vrefn * abs(irefn) + vvcm * abs(ivcm)) * 1e6'

.control
run
rusage time tranpoints
wrdata modulator.dat v(clks) v(bs) v(xdut.v1p)-v(xdut.v1n) v(inp)-v(inn) v(xdut.v2p) v(xdut.v2n) v(vdd)
* Stop here. With .meas lines in the deck, ngspice's batch mode runs the whole transient a
* second time after the control block.
quit
.endc
.end
