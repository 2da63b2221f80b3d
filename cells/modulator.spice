* modulator: second-order single-bit SC delta-sigma modulator, top level
.subckt modulator VDD VSS INP INN REFP REFN VCM CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BS CLKS

Xbias VDD VSS ib1 ib2 vcmi bias

Xclock VDD VSS CLK RST_N BS p1 p1b p1a p1ab p2 p2b p2a p2ab dp dpb dn dnb rst rstb CLKS
+ ch chb chn chbn clockgen

Xint1 VDD VSS INP INN v1p v1n REFP REFN VCM vcmi ib1 p1 p1b p1a p1ab p2 p2b p2a p2ab
+ dp dpb dn dnb rst rstb TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ch chb chn chbn s1p s1n g1p g1n g1p g1n c1 c1
+ integrator1

Xint2 VDD VSS v1p v1n v2p v2n REFP REFN VCM vcmi ib2 p1 p1b p1a p1ab p2 p2b p2a p2ab
+ dp dpb dn dnb rst rstb s2p s2n s2p s2n c2 c2 integrator2

Xcomp VDD VSS v2p v2n p1a rst BS bsb comparator

* wire loads
Cw_v1p v1p VSS 20f
Cw_v1n v1n VSS 20f
Cw_v2p v2p VSS 15f
Cw_v2n v2n VSS 15f
Cw_p1 p1 VSS 30f
Cw_p2 p2 VSS 30f
Cw_p1a p1a VSS 30f
Cw_p2a p2a VSS 30f
Cw_dp dp VSS 20f
Cw_dn dn VSS 20f
Cw_ch ch VSS 20f
Cw_chb chb VSS 20f
.ends modulator
