* row decoder and control
* Every gate is on the switched supply VDDP except the four CSRB gates, which are on VDD.

* Stage counts of yd_dec_dly2 (change them here, nowhere else):
*   N_CLK  = 2   CLK -> CLKD; WLEN = CLKD & EN covers the flip-flops' clock-to-Q plus the
*                predecode. PRE_N rises from the same stage (CLKD).
*   N_LONG = 2   low-leakage SAE tap, stages from RDONE (the replica's detection)
* Changing a count: add or remove Xc*/Xl* lines and move the tap nets (C2 = CLKD, L2 = long)
* to the new last stages.

.include build/xschem/yd_dec_wldrv.spice
.include build/xschem/yd_dec_dly2.spice
.include build/xschem/yd_dec_wkdrv.spice

.subckt yd_decoder CLK CEN WEN A5 A4 A3 A2 A1 A0 ACC_EN FAST WAKE ISO_N RDONE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL WK PRE_N SAE CSRB0 CSRB1 CSRB2 CSRB3 CSW0 CSW1 CSW2 CSW3 VDD VDDP VSS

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

*---- clock delay chain, N_CLK = 2 stages, each gated by CKC (resets within two gates of CLK
*     falling, so a short low time still starts the next cycle from zero) -------------------
Xc1 CKC CKC CKCB C1 VDDP VSS yd_dec_dly2
Xc2 C1 CKC CKCB C2 VDDP VSS yd_dec_dly2
* CLKD = stage N_CLK (C2), also PRE_N's rising tap
* WLEN = CLK & CLKD & ~CEN_q & ACC_EN (CLKD already holds CLK), the access taken straight from
* the CEN flop's Q_N: the clock chain then covers its clock-to-Q alone, with no gate after it.
* and3_4: fans out to 4 PA, RPA, 4 CSRB, 4 CSW, the SAE gate, 2 chain stages and their
* complement, WLOFF (about 50 fF)
Xwle C2 CENN ACC_EN VSS VSS VDDP VDDP WLEN sky130_fd_sc_hd__and3_4
Xwlb WLEN VSS VSS VDDP VDDP WLENB sky130_fd_sc_hd__inv_4

*---- word-line reset: WLOFF = WLEN & (SAE | WLOFF) ------------------------------------------
* Set by SAE, held until WLEN falls; cleared by WLEN rather than CLK, so the PA gates see
* WLEN low before WLOFF releases them and no word line pulses again at the falling edge.
Xwlo SAE WLOFF WLEN VSS VSS VDDP VDDP WLOFF sky130_fd_sc_hd__o21a_1

*---- row predecode -------------------------------------------------------------------------
* PA (A5..A4), gated by WLEN and released by WLOFF: each drives 4 word-line NANDs (about
* 16 fF plus wire)
Xpa0 WLOFF WLEN A5N A4N VSS VSS VDDP VDDP PA0 sky130_fd_sc_hd__and4b_2
Xpa1 WLOFF WLEN A5N A4Q VSS VSS VDDP VDDP PA1 sky130_fd_sc_hd__and4b_2
Xpa2 WLOFF WLEN A5Q A4N VSS VSS VDDP VDDP PA2 sky130_fd_sc_hd__and4b_2
Xpa3 WLOFF WLEN A5Q A4Q VSS VSS VDDP VDDP PA3 sky130_fd_sc_hd__and4b_2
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

*---- replica word line: RWL = WLEN & RD & ~WLOFF --------------------------------------------
* The same gate and driver as a word line. RWL reaches 16 access gates of the replica column
* (k = 8 cells) and a wire as long as a word line's; the 16 further gates below stand for
* the rest of a word line's 32, so RWL rises as the farthest word line does.
Xrpa WLOFF WLEN WENQ VSS VSS VDDP VDDP RPA sky130_fd_sc_hd__and3b_2
Xrw RPA VDDP RWL VDDP VSS yd_dec_wldrv
* RWL dummy load: 8 NMOS 1.2/0.25, each two access gates 0.6/0.25 of a cell
XMrl1 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=1 m=1
XMrl2 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=1 m=1
XMrl3 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=1 m=1
XMrl4 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=1 m=1
XMrl5 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=1 m=1
XMrl6 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=1 m=1
XMrl7 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=1 m=1
XMrl8 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.242 nrs=0.242 sa=0 sb=0 sd=0 mult=1 m=1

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

*---- sense enable: SAE = WLEN & (FAST & RDONE | LTAP), LTAP = RDONE after N_LONG stages -----
* RDONE rises only on a read (RWL needs RD), so SAE needs no RD term. Two stages from RDONE
* to SAE (a22oi, inverter): each 10 ps there adds 50 to 60 mV of bitline split at tt.
* The long-tap stages are gated by WLEN/WLENB, so LTAP falls within two gates of WLEN.
* FAST changes only while CLK (hence WLEN, RDONE and SAE) is low.
Xfwl WLEN FAST VSS VSS VDDP VDDP FWLEN sky130_fd_sc_hd__and2_1
Xl1 RDONE WLEN WLENB L1 VDDP VSS yd_dec_dly2
Xl2 L1 WLEN WLENB L2 VDDP VSS yd_dec_dly2
* a22oi_4: SAEN drives the SAE inverter and the four CSRB gates (about 25 fF)
Xsan RDONE FWLEN L2 WLEN VSS VSS VDDP VDDP SAEN sky130_fd_sc_hd__a22oi_4
* SAE load: 4 sense-amp tails 2/0.15, output-latch gating (about 8 fF), wire, WLOFF: about 32 fF
Xsae SAEN VSS VSS VDDP VDDP SAE sky130_fd_sc_hd__inv_8

*---- precharge control: PRE_N = (CLKD & ~CEN_q & ACC_EN) | WLEND ----------------------------
* Rises from CLKD, as WLEN does (after the CEN flop's clock-to-Q, so no pulse on an idle
* cycle), through two gates (a31o, buf_8) where the WL path has three after WLEN, so before
* any WL. Falls when WLEND falls, two kit delay gates (about 0.3 ns at tt) after WLEN: after
* every WL (the word-line reset has brought a read's down already), CSW and SAE. WLEND
* alone holds it high, so ACC_EN falling just after the falling edge (SLEEP or RST_N)
* cannot start the precharge while the far end of a word line is still up.
* Margins: benches/blocks/decoder.sp (t_pren_*). Low on an idle cycle (CEN high or ACC_EN
* low): idle bitlines stay precharged.
Xpd1 WLEN VSS VSS VDDP VDDP WD1 sky130_fd_sc_hd__dlygate4sd1_1
Xpd2 WD1 VSS VSS VDDP VDDP WLEND sky130_fd_sc_hd__dlygate4sd1_1
Xpro C2 CENN ACC_EN WLEND VSS VSS VDDP VDDP PREI sky130_fd_sc_hd__a31o_1
* PRE_N load: 16 pairs x 3 precharge PMOS plus the sense amps' equalisers (about 110 fF)
Xprb PREI VSS VSS VDDP VDDP PRE_N sky130_fd_sc_hd__buf_8

*---- WK driver from WAKE -----------------------------------------------------------------------
* WAKE passes a latch transparent while PRE_N is low, so WK changes only after every word line
* of the last access has fallen (PRE_N falls after them) and never during an access
Xwkl WAKE PRE_N VSS VSS VDDP VDDP WAKEL sky130_fd_sc_hd__dlxtn_1
Xwk WAKEL WK VDDP VSS yd_dec_wkdrv

.ends yd_decoder
