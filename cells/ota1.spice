* ota1: the first integrator's OTA, as ota with low-noise floating-branch sources and a larger Cc
.subckt ota1 VDD VSS INP INN OUTP OUTN IREF VCMI VCM P1 P1B P2 P2B RST CMS CMG

* reference mirror
XMref IREF IREF VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ reference unit
XMtail tail IREF VDD VDD sg13_lv_pmos w=10u l=2u ng=5 $ 5 units, 250 nA a side
XMcmt cmtail IREF VDD VDD sg13_lv_pmos w=4u l=2u ng=2 $ 2 units, CMFB range
* The half unit for the NMOS stack is two whole units in series. A 1 um wide device gave 0.53 to
* 0.59 of a unit over the corners, and the first-stage sinks then outran the CMFB range at ff, -40 C.
XMstn vbnab IREF stn_mid VDD sg13_lv_pmos w=2u l=2u ng=1 $ half unit, lower of two in series
XMstn2 stn_mid IREF VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ half unit, upper of two in series

* floating-branch sources
* XMip1 and XMip2 run in strong inversion, at 0.9 uS against 2.4 uS for a reference unit at the
* same 100 nA, because their current noise reaches the outputs past the loop. Their gate comes from
* a reference of their own, fed from the class-AB stack's xn. At fast_hot they have 0.21 V of
* drain headroom and the first stage loses 4 dB of gain.
XMip1 gb1 vbip VDD VDD sg13_lv_pmos w=1u l=20u ng=1 $ 100 nA, low gm
XMip2 gb2 vbip VDD VDD sg13_lv_pmos w=1u l=20u ng=1 $ 100 nA, low gm
XMipr vbip vbip VDD VDD sg13_lv_pmos w=1u l=34u ng=1 $ 1/1.7 of XMip
XMipk vbip xn VSS VSS sg13_lv_nmos w=1u l=10u ng=1 $ 1 unit, about 60 nA

* input pair
XM1a ga1 INP tail VDD sg13_lv_pmos w=5u l=2u ng=1 $ weak inversion, small gates for the noise gain
XM1b ga1 INP tail VDD sg13_lv_pmos w=5u l=2u ng=1 $ weak inversion, small gates for the noise gain
XM2a ga2 INN tail VDD sg13_lv_pmos w=5u l=2u ng=1 $ weak inversion, small gates for the noise gain
XM2b ga2 INN tail VDD sg13_lv_pmos w=5u l=2u ng=1 $ weak inversion, small gates for the noise gain

* common-mode feedback pair
XMa VSS CMG cmtail VDD sg13_lv_pmos w=4u l=2u ng=1 $ takes half at balance
XMb1 ga1 VCMI cmtail VDD sg13_lv_pmos w=2u l=2u ng=1 $ quarter each at balance
XMb2 ga2 VCMI cmtail VDD sg13_lv_pmos w=2u l=2u ng=1 $ quarter each at balance

* class-AB bias stacks
XMnabr vbnab vbnab xn VSS sg13_lv_nmos w=1u l=2u ng=1 $ replica of XMnab
XMnoutr xn xn VSS VSS sg13_lv_nmos w=1u l=10u ng=1 $ quarter of XMno
XMsink vbpab xn VSS VSS sg13_lv_nmos w=1u l=10u ng=1 $ 1 unit, PMOS stack
XMpabr vbpab vbpab yp VDD sg13_lv_pmos w=2u l=2u ng=1 $ replica of XMpab
XMpoutr yp yp VDD VDD sg13_lv_pmos w=2.5u l=1u ng=1 $ quarter of XMpo

* first-stage sinks
XMn1 ga1 xn VSS VSS sg13_lv_nmos w=8u l=10u ng=8 $ 8 units, 400 nA
XMn2 ga2 xn VSS VSS sg13_lv_nmos w=8u l=10u ng=8 $ 8 units, 400 nA

* floating class-AB control
XMnab1 gb1 vbnab ga1 VSS sg13_lv_nmos w=1u l=2u ng=1 $ 50 nA at rest
XMpab1 ga1 vbpab gb1 VDD sg13_lv_pmos w=2u l=2u ng=1 $ 50 nA at rest
XMnab2 gb2 vbnab ga2 VSS sg13_lv_nmos w=1u l=2u ng=1 $ 50 nA at rest
XMpab2 ga2 vbpab gb2 VDD sg13_lv_pmos w=2u l=2u ng=1 $ 50 nA at rest

* floating-branch bypass
* Above a few hundred kHz the noise of XMip1 and of the floating devices drove the output PMOS
* gate directly, past the loop. These capacitors return it to the first-stage output instead, and
* in a step they make the NMOS gate follow the PMOS gate, so the falling output is pulled down.
XCab1 gb1 ga1 cap_cmim w=36.5u l=36.5u $ 2 pF, above the branch's gm
XCab2 gb2 ga2 cap_cmim w=36.5u l=36.5u $ 2 pF, above the branch's gm

* output stage
XMpo1 OUTP gb1 VDD VDD sg13_lv_pmos w=10u l=1u ng=4 $ 200 nA at rest
XMno1 OUTP ga1 VSS VSS sg13_lv_nmos w=4u l=10u ng=4 $ 4 units, long for gate headroom
XMpo2 OUTN gb2 VDD VDD sg13_lv_pmos w=10u l=1u ng=4 $ 200 nA at rest
XMno2 OUTN ga2 VSS VSS sg13_lv_nmos w=4u l=10u ng=4 $ 4 units, long for gate headroom

* Miller compensation
* Cc is 13 pF, two MIMs a side: the kit's largest MIM is 75 um square.
XRz1 OUTP z1 VSS rppd w=0.5u l=200u $ 104 kohm, least sampled noise
XCc1a z1 ga1 cap_cmim w=65.8u l=65.8u $ 6.5 pF, half of Cc
XCc1b z1 ga1 cap_cmim w=65.8u l=65.8u $ 6.5 pF, loop near 60 kHz
XRz2 OUTN z2 VSS rppd w=0.5u l=200u $ 104 kohm, least sampled noise
XCc2a z2 ga2 cap_cmim w=65.8u l=65.8u $ 6.5 pF, half of Cc
XCc2b z2 ga2 cap_cmim w=65.8u l=65.8u $ 6.5 pF, loop near 60 kHz

* switched-capacitor CMFB
* The sensed node CMS and the gate CMG of the CMFB pair are pins, joined by the level above, so
* that a bench can break the common-mode loop there.
* The refresh capacitors join the outputs in phase 2, so the comparator strobe at the start of
* phase 1 sees no charge-sharing step on the second integrator's outputs.
XCs1 OUTP CMS cap_cmim w=8u l=8u $ 100 fF sense
XCs2 OUTN CMS cap_cmim w=8u l=8u $ 100 fF sense
XCr1 ra1 rb1 cap_cmim w=5.6u l=5.6u $ 50 fF refresh
XCr2 ra2 rb2 cap_cmim w=5.6u l=5.6u $ 50 fF refresh
XSa1n OUTP P2 ra1 VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum switch
XSa1p OUTP P2B ra1 VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum switch
XSb1 CMS P2 rb1 VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum switch
XSc1n VCM P1 ra1 VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum switch
XSc1p VCM P1B ra1 VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum switch
XSd1 VCMI P1 rb1 VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum switch
XSa2n OUTN P2 ra2 VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum switch
XSa2p OUTN P2B ra2 VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum switch
XSb2 CMS P2 rb2 VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum switch
XSc2n VCM P1 ra2 VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum switch
XSc2p VCM P1B ra2 VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum switch
XSd2 VCMI P1 rb2 VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum switch
XSrst CMS RST VCMI VSS sg13_lv_nmos w=0.3u l=0.13u $ CMFB node to V_CMI

* reset: output stage held at its quiescent point
XSga1 ga1 RST xn VSS sg13_lv_nmos w=0.3u l=0.5u $ long, little leakage
XSga2 ga2 RST xn VSS sg13_lv_nmos w=0.3u l=0.5u $ long, little leakage
.ends ota1
