* clockgen: reset synchroniser, divide-by-two, non-overlapping phases and switch drivers

* logic gates
* Logic is 0.13 um long throughout. Long-channel logic costs the PSP models
* many Newton iterations at 2 us steps, so the delays are rppd and cap_cmim.
.subckt clockgen_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
XMP y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ twice n
XCy y vss cap_cmim w=3.6u l=3.6u $ 20 fF, slow edge
.ends

.subckt clockgen_nand2 a b y vdd vss
XMN1 y a mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
XMN2 mid b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ two in series
XMP1 y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ same as inverter
XMP2 y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ same as inverter
.ends

.subckt clockgen_nor2 a b y vdd vss
XMN1 y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
XMN2 y b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
XMP1 mid a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
XMP2 y b mid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ two in series
.ends

.subckt clockgen_tgate a y on off vdd vss
XMN a on y vss sg13_lv_nmos w=0.15u l=1u ng=1 $ weak, slow latch loop
XMP a off y vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, slow latch loop
.ends

* static flip-flop, rising edge, asynchronous clear, q = d
* The master node is written through 4 um devices, so it cannot follow a d that changes in the
* same time step as the clock. Both latch loops are slowed by 1 um transmission gates and MIM
* loads, because a loop faster than the simulator's steps near a clock edge lets Newton's
* iterate run away or settle the latch in its other state.
.subckt clockgen_dff d ck ckb clr clrb q qb vdd vss
XMmaster_n d ckb master vss sg13_lv_nmos w=0.15u l=4u ng=1 $ slow master write
XMmaster_p d ck master vdd sg13_lv_pmos w=0.15u l=4u ng=1 $ slow master write
XMhold_n master_back ck master vss sg13_lv_nmos w=0.15u l=4u ng=1 $ slow master hold
XMhold_p master_back ckb master vdd sg13_lv_pmos w=0.15u l=4u ng=1 $ slow master hold
XCmaster master vss cap_cmim w=5.6u l=5.6u $ 50 fF master store
Xmaster master clrb master_n vdd vss clockgen_nand2
XCmaster_n master_n vss cap_cmim w=5.6u l=5.6u $ 50 fF, slow master loop
Xmaster_inv master_n master_back vdd vss clockgen_inv
XCmaster_back master_back vss cap_cmim w=5.6u l=5.6u $ 50 fF, slow master loop
Xslave_in master_n slave ck ckb vdd vss clockgen_tgate
XCslave slave vss cap_cmim w=8.1u l=8.1u $ 100 fF slave store
Xslave slave clr q vdd vss clockgen_nor2
XCq q vss cap_cmim w=5.6u l=5.6u $ 50 fF, slow slave loop
Xslave_inv q qb vdd vss clockgen_inv
XCqb qb vss cap_cmim w=5.6u l=5.6u $ 50 fF, slow slave loop
Xslave_hold qb slave ckb ck vdd vss clockgen_tgate
.ends

* output drivers, 300 fF within 20 ns at slow_cold
.subckt clockgen_drive_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 300 fF edge
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 300 fF edge
.ends

.subckt clockgen_drive_nor2 a b y vdd vss
XMN1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 300 fF edge
XMN2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 300 fF edge
XMP1 mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 300 fF edge, two in series
XMP2 y b mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 300 fF edge, two in series
.ends

.subckt clockgen_drive_nand2 a b y vdd vss
XMN1 y a mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 300 fF edge, two in series
XMN2 mid b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 300 fF edge, two in series
XMP1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 300 fF edge
XMP2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 300 fF edge
.ends

.subckt clockgen VDD VSS CLK RST_N Y P1 P1B P1A P1AB P2 P2B P2A P2AB DP DPB DN DNB RST RSTB CLKS
+ CH CHB CHN CHBN

* flip-flop clocks
* The 10 kohm input resistor is needed. Without it the transient at slow_cold
* stops with a time step too small on CLK.
XRclk CLK clock_in VSS rppd w=0.5u l=20u $ 10 kohm input
Xclock_n clock_in clock_n VDD VSS clockgen_inv
Xclock clock_n clock VDD VSS clockgen_inv

* reset synchroniser
Xrequest RST_N request VDD VSS clockgen_inv
Xsync1 VDD clock clock_n request RST_N sync sync_n VDD VSS clockgen_dff
Xsync2 sync clock clock_n request RST_N run hold VDD VSS clockgen_dff
Xdrive_rst run RST VDD VSS clockgen_drive_inv
Xdrive_rstb hold RSTB VDD VSS clockgen_drive_inv

* divider, phase 2 while q is high
* The next state is cleared with the divider, so the master agrees with the
* cleared slave when reset is released just after a clock edge.
Xnext q hold next VDD VSS clockgen_nor2
Xdivider next clock clock_n hold run q q_n VDD VSS clockgen_dff
Xdrive_clks q_n CLKS VDD VSS clockgen_drive_inv
XCclks CLKS VSS cap_cmim w=5.6u l=5.6u $ 50 fF, slow output edge

* delay line
* main phases end at d1, the other phase starts at late
XR1 q slow1 VSS rppd w=0.5u l=385u $ 200 kohm, advance
XC1 slow1 VSS cap_cmim w=8u l=8u $ 97 fF, advance
Xd1_n slow1 d1_n VDD VSS clockgen_inv
Xd1 d1_n d1 VDD VSS clockgen_inv
XR2 d1 slow2 VSS rppd w=0.5u l=577u $ 300 kohm, non-overlap
XC2 slow2 VSS cap_cmim w=10u l=10u $ 151 fF, non-overlap
Xlate_n slow2 late_n VDD VSS clockgen_inv
Xlate late_n late VDD VSS clockgen_inv
Xlater_n late later_n VDD VSS clockgen_inv
Xlater later_n later VDD VSS clockgen_inv

* phases
Xp1a q late P1A VDD VSS clockgen_drive_nor2
Xp1ab P1A P1AB VDD VSS clockgen_drive_inv
Xp1 d1 later P1 VDD VSS clockgen_drive_nor2
Xp1b P1 P1B VDD VSS clockgen_drive_inv
Xp2ab q late P2AB VDD VSS clockgen_drive_nand2
Xp2a P2AB P2A VDD VSS clockgen_drive_inv
Xp2b d1 later P2B VDD VSS clockgen_drive_nand2
Xp2 P2B P2 VDD VSS clockgen_drive_inv

* DAC switches, timed like phase 2
Xdpb P2 Y DPB VDD VSS clockgen_drive_nand2
Xdp DPB DP VDD VSS clockgen_drive_inv
Xdn P2B Y DN VDD VSS clockgen_drive_nor2
Xdnb DN DNB VDD VSS clockgen_drive_inv

* chopper, toggling as phase 1 starts
* The chop flip-flop is clocked by the divider's own edge, so it decides a few tens of
* nanoseconds after the CLK edge that ends phase 2, inside the benches' step guard and after
* the top-plate switches of phase 2 have opened. Reset leaves it cleared (CHB high).
Xchop chop_n q_n q hold run chop chop_n VDD VSS clockgen_dff
XRch chop chop_slow VSS rppd w=0.5u l=385u $ 200 kohm, break before make
XCch chop_slow VSS cap_cmim w=8u l=8u $ 97 fF, break before make
Xchd_n chop_slow chop_late_n VDD VSS clockgen_inv
Xchd chop_late_n chop_late VDD VSS clockgen_inv
Xch chop_n chop_late_n CH VDD VSS clockgen_drive_nor2
Xchn CH CHN VDD VSS clockgen_drive_inv
Xchb chop chop_late CHB VDD VSS clockgen_drive_nor2
Xchbn CHB CHBN VDD VSS clockgen_drive_inv

* wire estimates
Cw_clk CLK VSS 20f
Cw_rst_n RST_N VSS 10f
Cw_y Y VSS 10f
Cw_clock clock VSS 4f
Cw_clock_n clock_n VSS 4f
Cw_q q VSS 3f
.ends
