* row decoder and control
* Every gate is on the switched supply VDDP except the four CSRB gates, which are on VDD.

* Stage counts of yd_dec_dly2 (change them here, nowhere else):
*   N_CLK  = 4   CLK -> CLKD; WLEN = CLK & CLKD & EN covers the flip-flops' clock-to-Q plus
*                the predecode. PRE_N rises from the same stage (CLKD).
*   N_FAST = 4   SAE fast tap, stages from WLEN (FAST = 1)
*   N_LONG = 9   SAE long tap, stages from WLEN (FAST = 0); the chain continues from the
*                fast tap, so N_LONG > N_FAST
* Changing a count: add or remove Xc*/Xs* lines and move the tap nets (C4 = CLKD, S4 = fast,
* S9 = long) to the new last stages.

.include build/xschem/yd_dec_wldrv.spice
.include build/xschem/yd_dec_dly2.spice
.include build/xschem/yd_dec_wkdrv.spice

.subckt yd_decoder CLK CEN WEN A5 A4 A3 A2 A1 A0 ACC_EN FAST WAKE ISO_N
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WK PRE_N SAE CSRB0 CSRB1 CSRB2 CSRB3 CSW0 CSW1 CSW2 CSW3 VDD VDDP VSS

*---- clock buffers ------------------------------------------------------------------------
* flop clock: the 8 input flip-flops take the CLK pin itself (about 15 fF), with no buffer
* between: a clock insertion delay of a buffer (0.1-0.15 ns) made the hold time longer than
* the 0.1 ns after the rising edge at which the bench launches the next inputs
* chain clock and its complement for the gated delay stages
Xckc CLK VSS VSS VDDP VDDP CKC sky130_fd_sc_hd__clkbuf_2
Xckb CKC VSS VSS VDDP VDDP CKCB sky130_fd_sc_hd__inv_2

*---- rising-edge input flip-flops (never latches: R1) -------------------------------------
* dfxbp_1 gives Q and Q_N, so the predecode needs no inverters
* hold fix: each input passes a delay gate before its flip-flop, so an input launched just
* after the rising edge (0.1 ns at the pins) is not taken at that edge (review R1; the
* write data's flip-flops in yd_write have the same)
Xhfa5 A5 VSS VSS VDDP VDDP A5H sky130_fd_sc_hd__dlygate4sd1_1
Xfa5 CLK A5H VSS VSS VDDP VDDP A5Q A5N sky130_fd_sc_hd__dfxbp_1
Xhfa4 A4 VSS VSS VDDP VDDP A4H sky130_fd_sc_hd__dlygate4sd1_1
Xfa4 CLK A4H VSS VSS VDDP VDDP A4Q A4N sky130_fd_sc_hd__dfxbp_1
Xhfa3 A3 VSS VSS VDDP VDDP A3H sky130_fd_sc_hd__dlygate4sd1_1
Xfa3 CLK A3H VSS VSS VDDP VDDP A3Q A3N sky130_fd_sc_hd__dfxbp_1
Xhfa2 A2 VSS VSS VDDP VDDP A2H sky130_fd_sc_hd__dlygate4sd1_1
Xfa2 CLK A2H VSS VSS VDDP VDDP A2Q A2N sky130_fd_sc_hd__dfxbp_1
Xhfa1 A1 VSS VSS VDDP VDDP A1H sky130_fd_sc_hd__dlygate4sd1_1
Xfa1 CLK A1H VSS VSS VDDP VDDP A1Q A1N sky130_fd_sc_hd__dfxbp_1
Xhfa0 A0 VSS VSS VDDP VDDP A0H sky130_fd_sc_hd__dlygate4sd1_1
Xfa0 CLK A0H VSS VSS VDDP VDDP A0Q A0N sky130_fd_sc_hd__dfxbp_1
Xhfce CEN VSS VSS VDDP VDDP CENH sky130_fd_sc_hd__dlygate4sd1_1
Xfce CLK CENH VSS VSS VDDP VDDP CENQ CENN sky130_fd_sc_hd__dfxbp_1
* WEN = 1 reads: RD = WENQ, WR = WENN
Xhfwe WEN VSS VSS VDDP VDDP WENH sky130_fd_sc_hd__dlygate4sd1_1
Xfwe CLK WENH VSS VSS VDDP VDDP WENQ WENN sky130_fd_sc_hd__dfxbp_1

*---- access taken: EN = ~CEN_q & ACC_EN ----------------------------------------------------
* from the flop's Q_N: one gate (nand + inverter) after clock-to-Q
Xen CENN ACC_EN VSS VSS VDDP VDDP EN sky130_fd_sc_hd__and2_1

*---- clock delay chain, N_CLK = 4 stages, each gated by CKC (resets within two gates of CLK
*     falling, so a short low time still starts the next cycle from zero) -------------------
Xc1 CKC CKC CKCB C1 VDDP VSS yd_dec_dly2
Xc2 C1 CKC CKCB C2 VDDP VSS yd_dec_dly2
Xc3 C2 CKC CKCB C3 VDDP VSS yd_dec_dly2
Xc4 C3 CKC CKCB C4 VDDP VSS yd_dec_dly2
* CLKD = stage N_CLK (C4), also PRE_N's rising tap
* WLEN = CLK & CLKD & EN (CLKD already holds CLK); and2_4: fans out to 4 PA, 4 CSRB, 4 CSW,
* SAE, 9 chain stages and their complement (about 60 fF)
Xwle C4 EN VSS VSS VDDP VDDP WLEN sky130_fd_sc_hd__and2_4
Xwlb WLEN VSS VSS VDDP VDDP WLENB sky130_fd_sc_hd__inv_4

*---- row predecode -------------------------------------------------------------------------
* PA (A5..A4), gated by WLEN: each drives 4 word-line NANDs (about 16 fF plus wire)
Xpa0 WLEN A5N A4N VSS VSS VDDP VDDP PA0 sky130_fd_sc_hd__and3_2
Xpa1 WLEN A5N A4Q VSS VSS VDDP VDDP PA1 sky130_fd_sc_hd__and3_2
Xpa2 WLEN A5Q A4N VSS VSS VDDP VDDP PA2 sky130_fd_sc_hd__and3_2
Xpa3 WLEN A5Q A4Q VSS VSS VDDP VDDP PA3 sky130_fd_sc_hd__and3_2
* PB (A3..A2), not gated: settles inside N_CLK; each drives 4 word-line NANDs
Xpb0 A3Q A2Q VSS VSS VDDP VDDP PB0 sky130_fd_sc_hd__nor2_2
Xpb1 A3Q A2N VSS VSS VDDP VDDP PB1 sky130_fd_sc_hd__nor2_2
Xpb2 A3N A2Q VSS VSS VDDP VDDP PB2 sky130_fd_sc_hd__nor2_2
Xpb3 A3N A2N VSS VSS VDDP VDDP PB3 sky130_fd_sc_hd__nor2_2

*---- word-line drivers: WLr = PA[r/4] & PB[r%4] -----------------------------------------------
Xw0 PA0 PB0 WL0 VDDP VSS yd_dec_wldrv
Xw1 PA0 PB1 WL1 VDDP VSS yd_dec_wldrv
Xw2 PA0 PB2 WL2 VDDP VSS yd_dec_wldrv
Xw3 PA0 PB3 WL3 VDDP VSS yd_dec_wldrv
Xw4 PA1 PB0 WL4 VDDP VSS yd_dec_wldrv
Xw5 PA1 PB1 WL5 VDDP VSS yd_dec_wldrv
Xw6 PA1 PB2 WL6 VDDP VSS yd_dec_wldrv
Xw7 PA1 PB3 WL7 VDDP VSS yd_dec_wldrv
Xw8 PA2 PB0 WL8 VDDP VSS yd_dec_wldrv
Xw9 PA2 PB1 WL9 VDDP VSS yd_dec_wldrv
Xw10 PA2 PB2 WL10 VDDP VSS yd_dec_wldrv
Xw11 PA2 PB3 WL11 VDDP VSS yd_dec_wldrv
Xw12 PA3 PB0 WL12 VDDP VSS yd_dec_wldrv
Xw13 PA3 PB1 WL13 VDDP VSS yd_dec_wldrv
Xw14 PA3 PB2 WL14 VDDP VSS yd_dec_wldrv
Xw15 PA3 PB3 WL15 VDDP VSS yd_dec_wldrv

*---- column decode ------------------------------------------------------------------------
* COLk = (A1..A0 == k), settles inside N_CLK; each drives one and3 input
Xcl0 A1Q A0Q VSS VSS VDDP VDDP COL0 sky130_fd_sc_hd__nor2_1
Xcl1 A1Q A0N VSS VSS VDDP VDDP COL1 sky130_fd_sc_hd__nor2_1
Xcl2 A1N A0Q VSS VSS VDDP VDDP COL2 sky130_fd_sc_hd__nor2_1
Xcl3 A1N A0N VSS VSS VDDP VDDP COL3 sky130_fd_sc_hd__nor2_1
* RDCOLk = RD & (A1..A0 == k), settles inside N_CLK
Xrc0 WENN A1Q A0Q VSS VSS VDDP VDDP RDCOL0 sky130_fd_sc_hd__nor3_1
Xrc1 WENN A1Q A0N VSS VSS VDDP VDDP RDCOL1 sky130_fd_sc_hd__nor3_1
Xrc2 WENN A1N A0Q VSS VSS VDDP VDDP RDCOL2 sky130_fd_sc_hd__nor3_1
Xrc3 WENN A1N A0N VSS VSS VDDP VDDP RDCOL3 sky130_fd_sc_hd__nor3_1
* CSRBk = ~(WLEN & RDCOLk & ~SAE & ISO_N), the one always-on gate of the decoder: CSRB must
* be high in standby, so its last gate is on VDD and the VDDP side drives only its inputs.
* SAEN is ~SAE one inverter ahead of SAE, so the read mux isolates as SAE rises.
* nand4_2: 8 PMOS gates 1.0/0.15 plus wire (about 25 fF)
Xcr0 WLEN RDCOL0 SAEN ISO_N VSS VSS VDD VDD CSRB0 sky130_fd_sc_hd__nand4_2
Xcr1 WLEN RDCOL1 SAEN ISO_N VSS VSS VDD VDD CSRB1 sky130_fd_sc_hd__nand4_2
Xcr2 WLEN RDCOL2 SAEN ISO_N VSS VSS VDD VDD CSRB2 sky130_fd_sc_hd__nand4_2
Xcr3 WLEN RDCOL3 SAEN ISO_N VSS VSS VDD VDD CSRB3 sky130_fd_sc_hd__nand4_2
* CSWk = WLEN & WR & COLk. and3_2: 8 NMOS gates 1.0/0.15 plus wire (about 25 fF)
Xcw0 WLEN WENN COL0 VSS VSS VDDP VDDP CSW0 sky130_fd_sc_hd__and3_2
Xcw1 WLEN WENN COL1 VSS VSS VDDP VDDP CSW1 sky130_fd_sc_hd__and3_2
Xcw2 WLEN WENN COL2 VSS VSS VDDP VDDP CSW2 sky130_fd_sc_hd__and3_2
Xcw3 WLEN WENN COL3 VSS VSS VDDP VDDP CSW3 sky130_fd_sc_hd__and3_2

*---- sense enable: SAE = WLEN & tap(WLEN) & RD (R2) ---------------------------------------
* Chain of yd_dec_dly2 from WLEN, every stage gated by WLEN/WLENB: each tap falls within
* about two gate delays of WLEN, whatever the clock's low time.
* Fast tap after N_FAST = 4 stages, long tap after N_LONG = 9 stages.
Xs1 WLEN WLEN WLENB S1 VDDP VSS yd_dec_dly2
Xs2 S1 WLEN WLENB S2 VDDP VSS yd_dec_dly2
Xs3 S2 WLEN WLENB S3 VDDP VSS yd_dec_dly2
Xs4 S3 WLEN WLENB S4 VDDP VSS yd_dec_dly2
Xs5 S4 WLEN WLENB S5 VDDP VSS yd_dec_dly2
Xs6 S5 WLEN WLENB S6 VDDP VSS yd_dec_dly2
Xs7 S6 WLEN WLENB S7 VDDP VSS yd_dec_dly2
Xs8 S7 WLEN WLENB S8 VDDP VSS yd_dec_dly2
Xs9 S8 WLEN WLENB S9 VDDP VSS yd_dec_dly2
* tap select: FAST changes only while CLK (hence WLEN, every tap and SAE) is low
Xtsel S9 S4 FAST VSS VSS VDDP VDDP TSEL sky130_fd_sc_hd__mux2_1
Xsan WLEN WENQ TSEL VSS VSS VDDP VDDP SAEN sky130_fd_sc_hd__nand3_2
* SAE load: 4 sense-amp tails 2/0.15, output-latch gating (about 8 fF), wire: about 30 fF
Xsae SAEN VSS VSS VDDP VDDP SAE sky130_fd_sc_hd__inv_4

*---- precharge control: PRE_N = (EN & CLKD) | WLEND ---------------------------------------
* Rises from CLKD, as WLEN does (after the CEN flop's clock-to-Q and EN, so no pulse on an
* idle cycle), through two gates (a21o, buf_8) where the WL path has four after WLEN, so
* before any WL. Falls when WLEND falls, two kit delay gates (about 0.3 ns at tt) after
* WLEN: after every WL (PA gate, NAND, inverter and the line's RC), CSW and SAE (one or two
* gates). WLEND alone holds it high, so ACC_EN falling just after the falling edge (SLEEP
* or RST_N) cannot start the precharge while the far end of the word line is still up.
* Margins: benches/blocks/decoder.sp (t_pren_*). Low on an idle cycle (CEN high or ACC_EN
* low): idle bitlines stay precharged.
Xpd1 WLEN VSS VSS VDDP VDDP WD1 sky130_fd_sc_hd__dlygate4sd1_1
Xpd2 WD1 VSS VSS VDDP VDDP WLEND sky130_fd_sc_hd__dlygate4sd1_1
Xpro C4 EN WLEND VSS VSS VDDP VDDP PREI sky130_fd_sc_hd__a21o_1
* PRE_N load: 16 pairs x 3 precharge PMOS plus the sense amps' equalisers (about 110 fF)
Xprb PREI VSS VSS VDDP VDDP PRE_N sky130_fd_sc_hd__buf_8

*---- WK driver from WAKE -----------------------------------------------------------------------
* WAKE passes a latch transparent while PRE_N is low, so WK changes only after every word line
* of the last access has fallen (PRE_N falls after them) and never during an access
Xwkl WAKE PRE_N VSS VSS VDDP VDDP WAKEL sky130_fd_sc_hd__dlxtn_1
Xwk WAKEL WK VDDP VSS yd_dec_wkdrv

.ends yd_decoder
