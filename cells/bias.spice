* Bias: beta multiplier, current sinks and V_CMI

.subckt bias VDD VSS IB1 IB2 VCMI

* beta multiplier core
XMN1 ngate ngate VSS VSS sg13_lv_nmos w=2u l=10u ng=4 ; 4 units, sink reference
XMA cascode cascode ngate VSS sg13_lv_nmos w=2u l=10u ng=4 ; 4 units, cascode reference
XMN2A stack ngate degen VSS sg13_lv_nmos w=8u l=10u ng=16 ; 8:1 with XMN1, half
XMN2B stack ngate degen VSS sg13_lv_nmos w=8u l=10u ng=16 ; 8:1 with XMN1, half
XMC2A pgate cascode stack VSS sg13_lv_nmos w=8u l=10u ng=16 ; 8:1 with XMA, half
XMC2B pgate cascode stack VSS sg13_lv_nmos w=8u l=10u ng=16 ; 8:1 with XMA, half
XR1 degen VSS VSS rppd w=0.5u l=249u b=8 ; 1.13 Mohm, 57 nA
XMP3 pgate pgate VDD VDD sg13_lv_pmos w=2u l=10u ng=2 ; 2 units
XMP4 cascode pgate VDD VDD sg13_lv_pmos w=2u l=10u ng=2 ; 2 units, 1:1

* Every sink is cascoded from the XMA reference, so that its lower device runs at the XMN1 drain voltage.
* An uncascoded sg13_lv sink in weak inversion gains about 8 % over the IB1 node range, even at L = 40 um.

* start-up
XMSX start pgate VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ; 1 unit, pulls start up
XMSK cascode start VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 ; weak kick
XCS start VSS cap_cmim w=12u l=12u ; 0.22 pF

* XCS holds start low through the supply ramp, and XMSK kicks the core out of its zero-current state.
* Once the core runs, XMSX pulls start to VDD and XMSK turns off, so the start-up draws no current.

* current sinks
XMO1 mirror1 ngate VSS VSS sg13_lv_nmos w=3.5u l=10u ng=7 ; 7 units, 100 nA
XMK1 IB1 cascode mirror1 VSS sg13_lv_nmos w=3.5u l=10u ng=7 ; 7 units
XMO2 mirror2 ngate VSS VSS sg13_lv_nmos w=2u l=10u ng=4 ; 4 units, 57 nA
XMK2 IB2 cascode mirror2 VSS sg13_lv_nmos w=2u l=10u ng=4 ; 4 units

* common-mode tap
XMPV VCMI pgate VDD VDD sg13_lv_pmos w=3u l=10u ng=3 ; 3 units, 86 nA
XRCM VCMI VSS VSS rppd w=0.5u l=250u b=31 ; 4.0 Mohm
XMCL1 VCMI VCMI clamp VSS sg13_lv_nmos w=0.5u l=10u ng=1 ; shunt, upper half
XMCL2 clamp VCMI VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ; shunt, lower half
XCCM VCMI VSS cap_cmim w=36.5u l=36.5u ; 2.0 pF

* XMCL1 and XMCL2 take 24 nA of the 86 nA at 27 C, more when hot and less when cold, to keep V_CMI within 0.2 V to 0.3 V.
* The tap alone would follow the PTAT core current from 0.19 V to 0.32 V over temperature.

* wire loads
Cw_ngate ngate VSS 10f
Cw_cascode cascode VSS 10f
Cw_pgate pgate VSS 10f
Cw_degen degen VSS 5f
Cw_stack stack VSS 5f
Cw_start start VSS 5f
Cw_ib1 IB1 VSS 20f
Cw_ib2 IB2 VSS 20f
Cw_vcmi VCMI VSS 40f

.ends bias
