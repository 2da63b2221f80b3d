* ota: PMOS-input two-stage Miller amplifier, floating class-AB output, SC CMFB
.subckt ota VDD VSS INP INN OUTP OUTN IREF VCMI VCM P1 P1B P2 P2B RST

* reference mirror
XMref IREF IREF VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMtail tail IREF VDD VDD sg13_lv_pmos w=6u l=2u ng=3
XMcmt cmtail IREF VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XMip1 gb1 IREF VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMip2 gb2 IREF VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMstn vbnab IREF VDD VDD sg13_lv_pmos w=1u l=2u ng=1

* input pair
XM1a ga1 INP tail VDD sg13_lv_pmos w=10u l=4u ng=2
XM1b ga1 INP tail VDD sg13_lv_pmos w=10u l=4u ng=2
XM2a ga2 INN tail VDD sg13_lv_pmos w=10u l=4u ng=2
XM2b ga2 INN tail VDD sg13_lv_pmos w=10u l=4u ng=2

* common-mode feedback pair
XMa VSS cm cmtail VDD sg13_lv_pmos w=4u l=2u ng=1
XMb1 ga1 VCMI cmtail VDD sg13_lv_pmos w=2u l=2u ng=1
XMb2 ga2 VCMI cmtail VDD sg13_lv_pmos w=2u l=2u ng=1

* class-AB bias stacks
XMnabr vbnab vbnab xn VSS sg13_lv_nmos w=1u l=2u ng=1
XMnoutr xn xn VSS VSS sg13_lv_nmos w=1u l=10u ng=1
XMsink vbpab xn VSS VSS sg13_lv_nmos w=1u l=10u ng=1
XMpabr vbpab vbpab yp VDD sg13_lv_pmos w=2u l=2u ng=1
XMpoutr yp yp VDD VDD sg13_lv_pmos w=2.5u l=1u ng=1

* first-stage sinks
XMn1 ga1 xn VSS VSS sg13_lv_nmos w=6u l=10u ng=6
XMn2 ga2 xn VSS VSS sg13_lv_nmos w=6u l=10u ng=6

* floating class-AB control
XMnab1 gb1 vbnab ga1 VSS sg13_lv_nmos w=1u l=2u ng=1
XMpab1 ga1 vbpab gb1 VDD sg13_lv_pmos w=2u l=2u ng=1
XMnab2 gb2 vbnab ga2 VSS sg13_lv_nmos w=1u l=2u ng=1
XMpab2 ga2 vbpab gb2 VDD sg13_lv_pmos w=2u l=2u ng=1

* output stage
XMpo1 OUTP gb1 VDD VDD sg13_lv_pmos w=10u l=1u ng=4
XMno1 OUTP ga1 VSS VSS sg13_lv_nmos w=4u l=10u ng=4
XMpo2 OUTN gb2 VDD VDD sg13_lv_pmos w=10u l=1u ng=4
XMno2 OUTN ga2 VSS VSS sg13_lv_nmos w=4u l=10u ng=4

* Miller compensation
XRz1 OUTP z1 VSS rppd w=0.5u l=400u
XCc1 z1 ga1 cap_cmim w=36u l=36u
XRz2 OUTN z2 VSS rppd w=0.5u l=400u
XCc2 z2 ga2 cap_cmim w=36u l=36u

* switched-capacitor CMFB
XCs1 OUTP cm cap_cmim w=8u l=8u
XCs2 OUTN cm cap_cmim w=8u l=8u
XCr1 ra1 rb1 cap_cmim w=5.6u l=5.6u
XCr2 ra2 rb2 cap_cmim w=5.6u l=5.6u
XSa1n OUTP P1 ra1 VSS sg13_lv_nmos w=0.3u l=0.13u
XSa1p OUTP P1B ra1 VDD sg13_lv_pmos w=0.3u l=0.13u
XSb1 cm P1 rb1 VSS sg13_lv_nmos w=0.3u l=0.13u
XSc1n VCM P2 ra1 VSS sg13_lv_nmos w=0.3u l=0.13u
XSc1p VCM P2B ra1 VDD sg13_lv_pmos w=0.3u l=0.13u
XSd1 VCMI P2 rb1 VSS sg13_lv_nmos w=0.3u l=0.13u
XSa2n OUTN P1 ra2 VSS sg13_lv_nmos w=0.3u l=0.13u
XSa2p OUTN P1B ra2 VDD sg13_lv_pmos w=0.3u l=0.13u
XSb2 cm P1 rb2 VSS sg13_lv_nmos w=0.3u l=0.13u
XSc2n VCM P2 ra2 VSS sg13_lv_nmos w=0.3u l=0.13u
XSc2p VCM P2B ra2 VDD sg13_lv_pmos w=0.3u l=0.13u
XSd2 VCMI P2 rb2 VSS sg13_lv_nmos w=0.3u l=0.13u
XSrst cm RST VCMI VSS sg13_lv_nmos w=0.3u l=0.13u

* reset: output stage held at its quiescent point
XSga1 ga1 RST xn VSS sg13_lv_nmos w=0.3u l=0.5u
XSga2 ga2 RST xn VSS sg13_lv_nmos w=0.3u l=0.5u
.ends ota
