* First integrator with its bias, clocks, next stage and bench sources; the trim code is a parameter.
.include sources.spi
.param code=0
* Release comes one sample period earlier than in the modulator bench, on the same CLK edge
* parity, because the reset time costs as much CPU a microsecond as the counted periods.
.param release={100u - period}
* The chop bench reads v1 up to the eighth CLKS rise, 8.49 periods after release. The offset and
* trim benches set their own stop times.
.param stop_time={release + 8.75 * period}

* trim code, two's complement
.param unsigned={code < 0 ? code + 32 : code}
.param bit0={unsigned - 2 * floor(unsigned / 2)}
.param bit1={floor(unsigned / 2) - 2 * floor(unsigned / 4)}
.param bit2={floor(unsigned / 4) - 2 * floor(unsigned / 8)}
.param bit3={floor(unsigned / 8) - 2 * floor(unsigned / 16)}
.param bit4={floor(unsigned / 16)}

* input shorted to VCM through the bridge arms
Rinp vcm inp 2.5k
Rinn vcm inn 2.5k

* trim pins, each tied to the supply or to ground through 1 kohm
Etrim0 trim0_source 0 vdd 0 {bit0}
Rtrim0 trim0_source trim0 1k
Etrim1 trim1_source 0 vdd 0 {bit1}
Rtrim1 trim1_source trim1 1k
Etrim2 trim2_source 0 vdd 0 {bit2}
Rtrim2 trim2_source trim2 1k
Etrim3 trim3_source 0 vdd 0 {bit3}
Rtrim3 trim3_source trim3 1k
Etrim4 trim4_source 0 vdd 0 {bit4}
Rtrim4 trim4_source trim4 1k

* first integrator with its bias, clocks and next stage
Xbias vdd 0 ib1 ib2 vcmi bias
Xclock vdd 0 clk rst_n y p1 p1b p1a p1ab p2 p2b p2a p2ab dp dpb dn dnb rst rstb clks
+ ch chb chn chbn clockgen
Xint1 vdd 0 inp inn v1p v1n refp refn vcm vcmi ib1 p1 p1b p1a p1ab p2 p2b p2a p2ab
+ dp dpb dn dnb rst rstb trim0 trim1 trim2 trim3 trim4 ch chb chn chbn s1p s1n c1p c1n g1p g1n c1 c1
+ integrator1

* straps from the input chopper to the OTA's gates, where a bench can put an offset
Vgate_p g1p c1p 0
Vgate_n g1n c1n 0
Xint2 vdd 0 v1p v1n v2p v2n refp refn vcm vcmi ib2 p1 p1b p1a p1ab p2 p2b p2a p2ab
+ dp dpb dn dnb rst rstb s2p s2n s2p s2n c2 c2 integrator2

* DAC alternating: y changes in the middle of every phase 1, which holds the CLK falling edges
* at 7/8 of a period plus whole periods once the two-flop synchroniser has released the divider
Vy y_source 0 pulse(0 {vdd} {7 * period / 8} 10n 10n {period - 10n} {2 * period})
Ry y_source y 1k
