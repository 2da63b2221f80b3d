* comparator: StrongARM latch, NAND SR latch, output buffers

.subckt comparator_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ weak, slow edge
XMP y a vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ weak, slow edge, low leakage
XCy y vss cap_cmim w=5.6u l=5.6u $ 50 fF, slow edge
.ends

.subckt comparator_buf a y vdd vss
XMN1 mid a vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ small, equal load on both outputs
XMP1 mid a vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ small, equal load on both outputs
XCmid mid vss cap_cmim w=5.6u l=5.6u $ 50 fF, slow edge
XMN2 y mid vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ drives one NAND input
XMP2 y mid vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ drives one NAND input
XCy y vss cap_cmim w=5.6u l=5.6u $ 50 fF, slow edge
.ends

.subckt comparator_nand2 a b y vdd vss
XMN1 y a mid vss sg13_lv_nmos w=0.5u l=1u ng=1 $ weak, same as the NAND3 inputs
XMN2 mid b vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ weak, same as the NAND3 inputs
XMP1 y a vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 $ weak, same as the NAND3 inputs
XMP2 y b vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 $ weak, same as the NAND3 inputs
.ends

.subckt comparator_nand3 a b c y vdd vss
XMN1 y a mid1 vss sg13_lv_nmos w=0.5u l=1u ng=1 $ weak, same as the NAND2 inputs
XMN2 mid1 b mid2 vss sg13_lv_nmos w=0.5u l=1u ng=1 $ weak, same as the NAND2 inputs
XMN3 mid2 c vss vss sg13_lv_nmos w=0.5u l=1u ng=1 $ reset input
XMP1 y a vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 $ weak, same as the NAND2 inputs
XMP2 y b vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 $ weak, same as the NAND2 inputs
XMP3 y c vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 $ reset input
.ends

.subckt comparator VDD VSS INP INN CLK RST Q QB

* strobe, held low in reset
* Reset keeps the StrongARM precharged, so the operating point never sits on its metastable point.
Xrst_in RST rst_n VDD VSS comparator_inv
Xstrobe_n CLK rst_n strobe_n VDD VSS comparator_nand2
Xstrobe strobe_n strobe VDD VSS comparator_inv

* StrongARM, precharged high while the strobe is low
* The regenerative loops are slowed on purpose. Phase 1 leaves 30 us for a decision, and a loop
* much faster than the simulator's 5 ns to 30 ns steps near a clock edge lets Newton's iterate
* run away (PSP returns NaN) or settle the latch in the wrong state.
XMtail tail strobe VSS VSS sg13_lv_nmos w=1u l=8u ng=1 $ few uA, slow discharge
XMinp drain_p INP tail VSS sg13_lv_nmos w=4u l=1u ng=2 $ offset a few mV, small kickback
XMinn drain_n INN tail VSS sg13_lv_nmos w=4u l=1u ng=2 $ offset a few mV, small kickback
XMlatch_np out_p out_n drain_p VSS sg13_lv_nmos w=1u l=1u ng=1 $ weak regeneration
XMlatch_nn out_n out_p drain_n VSS sg13_lv_nmos w=1u l=1u ng=1 $ weak regeneration
XMlatch_pp out_p out_n VDD VDD sg13_lv_pmos w=1u l=1u ng=1 $ weak regeneration, low leakage
XMlatch_pn out_n out_p VDD VDD sg13_lv_pmos w=1u l=1u ng=1 $ weak regeneration, low leakage
XMpre_op out_p strobe VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 $ precharge has 30 us, low leakage
XMpre_on out_n strobe VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 $ precharge has 30 us, low leakage
XMpre_dp drain_p strobe VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 $ clears the input pair drains
XMpre_dn drain_n strobe VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 $ clears the input pair drains
XCout_p out_p VSS cap_cmim w=16.2u l=16.2u $ 400 fF, slows regeneration
XCout_n out_n VSS cap_cmim w=16.2u l=16.2u $ 400 fF, slows regeneration
XCdrain_p drain_p VSS cap_cmim w=11.4u l=11.4u $ 200 fF, slows regeneration
XCdrain_n drain_n VSS cap_cmim w=11.4u l=11.4u $ 200 fF, slows regeneration

* SR latch, set by out_p low, reset by out_n low or RST
* Buffers keep the latch off the StrongARM outputs. Its gates load them
* differently in each state, which gave 1 to 2 mV of hysteresis.
Xbuf_p out_p set_n VDD VSS comparator_buf
Xbuf_n out_n reset_n VDD VSS comparator_buf
Xset set_n latch_qb latch_q VDD VSS comparator_nand2
Xreset reset_n latch_q rst_n latch_qb VDD VSS comparator_nand3

XClatch_q latch_q VSS cap_cmim w=11.4u l=11.4u $ 200 fF, slows the SR loop
XClatch_qb latch_qb VSS cap_cmim w=11.4u l=11.4u $ 200 fF, slows the SR loop

* output buffers
Xdrive_q latch_qb Q VDD VSS comparator_inv
Xdrive_qb latch_q QB VDD VSS comparator_inv

* wire estimates
Cw_out_p out_p VSS 3f
Cw_out_n out_n VSS 3f
Cw_drain_p drain_p VSS 2f
Cw_drain_n drain_n VSS 2f
Cw_tail tail VSS 2f
Cw_strobe strobe VSS 2f
Cw_clk CLK VSS 20f
.ends
