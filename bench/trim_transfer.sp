* trim_transfer: first integrator offset at one trim code, for the whole 32-code transfer
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/ota.spice
.include ../cells/ota1.spice
.include ../cells/integrator1.spice
.include ../cells/integrator2.spice
.include ../cells/clockgen.spice
.include int1_fixture.spi

.options method=gear reltol=1e-3 trtol=30 abstol=1e-11 vntol=1e-5 noopiter
.save v(clks) v(v1p) v(v1n)
.tran 2u {8.2 * period} 0 6u

.control
* one chop period from the fifth CLKS rise, as the trim bench reads each code
let period = 1 / 16384
let counted = 2
let first = 5
let final = first + counted
run
rusage tranpoints
meas tran edge_a when v(clks)=0.5 rise=$&first
meas tran edge_b when v(clks)=0.5 rise=$&final
let read_a = edge_a - period / 16
let read_b = edge_b - period / 16
let v1 = v(v1p) - v(v1n)
meas tran v1_a find v1 at=$&read_a
meas tran v1_b find v1 at=$&read_b
let offset_mv = 7 * (v1_b - v1_a) / counted * 1e3
print offset_mv
rusage time
.endc
.end
