* yd_decoder block bench: word-line, SAE, PRE_N, column-select and WK timing (hand-written)
*
* Run: signoff sim benches/blocks/blocks.toml decoder --corner tt   (also ss_cold, ff_hot)
* The decoder alone, with every output loaded by a stated estimate of its next stage:
*   WLr   : 16 RC segments (8.6 um of metal 1 each: 4.7 ohm, 1.90 fF, the drawn cell's
*           pitch and extracted wiring) with 2 access NMOS
*           0.6/0.25 per segment (32 gates), drain and source at VSS (full channel
*           capacitance: the larger of the two states)
*   WK    : a metal 2 trunk (0.5 ohm, 0.18 fF a row) feeding 16 row straps side by side
*           (138 um of metal 1 each: 75 ohm, 35.7 fF, the drawn array's extracted WK wiring),
*           each in 4 segments with 16 sleep NMOS 0.42/0.15 (256 in all)
*   PRE_N : 16 segments (2.7 ohm, 0.6 fF) with 3 PMOS 1.0/0.15 each (two precharge and one
*           equaliser per pair), plus 4 sense-amp equalisers of 3 x 0.5/0.15 and 4 fF of wire
*   CSRBk : 4 segments (15 um: 13.5 ohm, 3 fF) with 8 PMOS read pass gates 1.0/0.15
*   CSWk  : 4 segments (15 um: 13.5 ohm, 3 fF) with 8 NMOS write pass gates 1.0/0.15
*   SAE   : 4 segments (15 um: 13.5 ohm, 3 fF) with a sense-amp tail NMOS 2/0.15 and 2 fF of
*           output-latch gating each
*   RWL   : 75 ohm and 34.8 fF (RWL's extracted wiring) to a replica column of 16 yd_half
*           pairs with QB on VDD, rows 8 to 15 on RWL; yd_replica on RBL; RDONE back to the
*           decoder through 125 ohm and 16 fF (140 um of metal 2)
* Inputs: sky130_fd_sc_hd__buf_2 fed by PWL with 100 ps edges; address, CEN and WEN change
* 0.2 ns after the rising edge (hold side); FAST, ACC_EN and WAKE change 0.3 ns after a
* falling edge, as the sequencer's do.
* CLK: 5 ns high, 5 ns low (100 MHz), except c5 -> c6 with a 1.5 ns low time.
*   c1  2.0 ns  read  A=63 (row 15, col 3)  FAST=1
*   c2 12.0 ns  read  A=0  (row 0, col 0)   FAST=0 (low-leakage tap from here on)
*   c3 22.0 ns  write A=22 (row 5, col 2)
*   c4 32.0 ns  CEN=1, A=41: no WL, PRE_N stays low
*   c5 42.0 ns  read  A=41 (row 10, col 1)
*   c6 48.5 ns  read  A=22 (row 5, col 2)  after a 1.5 ns low time
*   c7 58.5 ns  CEN=0 but ACC_EN=0: no WL, PRE_N stays low
*   WAKE rises at 64 ns, falls at 70 ns
* Prints (times in ns): t_wl_far_ns (CLK 50% to far-end WL15 50%, c1), wl_rise_ns (far-end
* 10-90%), t_sae_fast_ns / t_sae_long_ns (far-end WL 50% to SAE 50%, c1 / c2),
* t_clk_sae_fast_ns / t_clk_sae_long_ns (CLK to SAE), sae_fall_after_clk_ns (CLK fall to SAE
* fall, worse of c1 and c2), t_pren_fall_after_wl_ns (far-end WL at 10% falling to PRE_N 50%,
* least of c1, c2, c3 and c6, where ACC_EN falls just after the falling edge; c6 alone is
* t_pren_fall_after_wl_c6_ns),
* t_pren_fall_after_csw_ns, t_pren_fall_after_sae_ns, t_pren_rise_before_wl_ns, t_wk_ns,
* t_pb_settle_before_wlen_ns, t_col_settle_before_wlen_ns (predecode settled before WLEN rises, c2),
* t_en_settle_before_pren_tap_ns (the CEN flop's Q_N low before CLKD rises on the idle cycle c4),
* t_sae_c5_ns and t_sae_b2b_ns (CLK to SAE on c5 and on c6 after the short low time),
* wl_glitch_max_mv (largest excursion of a word line while not selected, near end),
* pren_idle_max_mv, sae_spurious_max_mv (SAE on write and idle cycles), wk_sleep_max_mv;
* and, for tuning the stage counts: t_clk_wlen_ns, t_wlen_wl_far_ns, t_wlen_rdone_ns,
* t_rdone_sae_fast_ns / t_rdone_sae_long_ns (RDONE 50% to SAE 50%, c1 / c2),
* t_rwl_after_wl_far_ns (far-end RWL against far-end WL15, both rising), t_sae_wl_off_ns and
* t_sae_rwl_off_ns (SAE rising to the far ends falling: the word-line reset),
* t_rdone_reset_before_wlen_ns (RDONE low before WLEN of the read after the short low time),
* rsbl_min_v (the replica sense node's least voltage in c1), t_csrb_rise_after_sae_ns,
* t_clk_csw_ns, t_pren_low_b2b_ns (precharge time in the 1.5 ns low phase).

.option method=gear

Vdd vdd 0 {vdd}
Vss vss 0 0

*---- input drivers -----------------------------------------------------------------------
Vclk clk_s 0 PWL(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0 11.95n 0 12.05n {vdd}
+ 16.95n {vdd} 17.05n 0 21.95n 0 22.05n {vdd} 26.95n {vdd} 27.05n 0 31.95n 0 32.05n {vdd}
+ 36.95n {vdd} 37.05n 0 41.95n 0 42.05n {vdd} 46.95n {vdd} 47.05n 0 48.45n 0 48.55n {vdd}
+ 53.45n {vdd} 53.55n 0 58.45n 0 58.55n {vdd} 63.45n {vdd} 63.55n 0)
* A5: 1 0 0 1 1 0 0 (c1..c7)
Va5 a5_s 0 PWL(0 {vdd} 2.2n {vdd} 2.3n 0 22.2n 0 22.3n {vdd} 42.2n {vdd} 42.3n 0)
* A4, A2, A1: 1 0 1 0 0 1 0
Va4 a4_s 0 PWL(0 {vdd} 2.2n {vdd} 2.3n 0 12.2n 0 12.3n {vdd} 22.2n {vdd} 22.3n 0
+ 42.2n 0 42.3n {vdd} 48.7n {vdd} 48.8n 0)
Va2 a2_s 0 PWL(0 {vdd} 2.2n {vdd} 2.3n 0 12.2n 0 12.3n {vdd} 22.2n {vdd} 22.3n 0
+ 42.2n 0 42.3n {vdd} 48.7n {vdd} 48.8n 0)
Va1 a1_s 0 PWL(0 {vdd} 2.2n {vdd} 2.3n 0 12.2n 0 12.3n {vdd} 22.2n {vdd} 22.3n 0
+ 42.2n 0 42.3n {vdd} 48.7n {vdd} 48.8n 0)
* A3, A0: 1 0 0 1 1 0 0
Va3 a3_s 0 PWL(0 {vdd} 2.2n {vdd} 2.3n 0 22.2n 0 22.3n {vdd} 42.2n {vdd} 42.3n 0)
Va0 a0_s 0 PWL(0 {vdd} 2.2n {vdd} 2.3n 0 22.2n 0 22.3n {vdd} 42.2n {vdd} 42.3n 0)
* CEN: 0 0 0 1 0 0 0
Vcen cen_s 0 PWL(0 0 22.2n 0 22.3n {vdd} 32.2n {vdd} 32.3n 0)
* WEN: 1 1 0 1 1 1 1
Vwen wen_s 0 PWL(0 {vdd} 12.2n {vdd} 12.3n 0 22.2n 0 22.3n {vdd})
* ACC_EN: 1, falls after c6's falling edge
Vacc acc_s 0 PWL(0 {vdd} 53.8n {vdd} 53.9n 0)
* FAST: 1 in c1, 0 from c1's falling edge on
Vfast fast_s 0 PWL(0 {vdd} 7.3n {vdd} 7.4n 0)
* WAKE: rises after c7's falling edge, falls 6 ns later
Vwake wake_s 0 PWL(0 0 64.0n 0 64.1n {vdd} 70.0n {vdd} 70.1n 0)

Xbclk clk_s vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Xba5 a5_s vss vss vdd vdd a5 sky130_fd_sc_hd__buf_2
Xba4 a4_s vss vss vdd vdd a4 sky130_fd_sc_hd__buf_2
Xba3 a3_s vss vss vdd vdd a3 sky130_fd_sc_hd__buf_2
Xba2 a2_s vss vss vdd vdd a2 sky130_fd_sc_hd__buf_2
Xba1 a1_s vss vss vdd vdd a1 sky130_fd_sc_hd__buf_2
Xba0 a0_s vss vss vdd vdd a0 sky130_fd_sc_hd__buf_2
Xbcen cen_s vss vss vdd vdd cen sky130_fd_sc_hd__buf_2
Xbwen wen_s vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
Xbacc acc_s vss vss vdd vdd acc_en sky130_fd_sc_hd__buf_2
Xbfast fast_s vss vss vdd vdd fast sky130_fd_sc_hd__buf_2
Xbwake wake_s vss vss vdd vdd wake sky130_fd_sc_hd__buf_2

*---- the block ---------------------------------------------------------------------------
* powered without the header (VDDP on vdd) and never isolated (ISO_N high)
Xdut clk cen wen a5 a4 a3 a2 a1 a0 acc_en fast wake vdd rdone
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl wk pre_n sae csrb0 csrb1 csrb2 csrb3 csw0 csw1 csw2 csw3 vdd vdd vss yd_decoder

*---- load estimates (bench only) -----------------------------------------------------------
* one word-line segment: 8.6 um of metal 1 and one cell's two access NMOS 0.6/0.25, drawn as
* one NMOS of W = 2 x 0.6 (the same gate area; fewer kit instances keep the deck's set-up short)
* The wire's capacitance is a parameter, so that the PRE_N margin can be swept against the
* word-line load (--at cwl_seg=...); 1.90 fF is WL15's extracted 30.37 fF over 16 cells.
.param cwl_seg=1.90f
.subckt ld_wlseg A B VSS
R1 A B 4.7
C1 B VSS {cwl_seg}
XMa VSS B VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1.2 ad=0.348 as=0.348 pd=3.56 ps=3.56
.ends
.subckt ld_wl IN FAR VSS
X1 IN n1 VSS ld_wlseg
X2 n1 n2 VSS ld_wlseg
X3 n2 n3 VSS ld_wlseg
X4 n3 n4 VSS ld_wlseg
X5 n4 n5 VSS ld_wlseg
X6 n5 n6 VSS ld_wlseg
X7 n6 n7 VSS ld_wlseg
X8 n7 n8 VSS ld_wlseg
X9 n8 n9 VSS ld_wlseg
X10 n9 n10 VSS ld_wlseg
X11 n10 n11 VSS ld_wlseg
X12 n11 n12 VSS ld_wlseg
X13 n12 n13 VSS ld_wlseg
X14 n13 n14 VSS ld_wlseg
X15 n14 n15 VSS ld_wlseg
X16 n15 FAR VSS ld_wlseg
.ends
* one row's WK strap (138 um of metal 1: 75 ohm, 35.7 fF) in 4 segments, each with 4 sleep
* NMOS 0.42/0.15 drawn as one NMOS of W = 4 x 0.42 with the 4 devices' junction areas
.subckt ld_wkseg A B VSS
R1 A B 18.75
C1 B VSS 8.93f
XS1 VSS B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.487 as=0.487 pd=5.68 ps=5.68
.ends
.subckt ld_wkrow A B VSS
X1 A n1 VSS ld_wkseg
X2 n1 n2 VSS ld_wkseg
X3 n2 n3 VSS ld_wkseg
X4 n3 B VSS ld_wkseg
.ends
* WK trunk beside column 0 (metal 2, 2.1 um a row: 0.5 ohm, 0.18 fF) feeding the 16 row
* straps side by side; FAR is the column-15 end of row 15's strap
.subckt ld_wk IN FAR VSS
Rt0 IN t0 0.5
Ct0 t0 VSS 0.18f
Rt1 t0 t1 0.5
Ct1 t1 VSS 0.18f
Rt2 t1 t2 0.5
Ct2 t2 VSS 0.18f
Rt3 t2 t3 0.5
Ct3 t3 VSS 0.18f
Rt4 t3 t4 0.5
Ct4 t4 VSS 0.18f
Rt5 t4 t5 0.5
Ct5 t5 VSS 0.18f
Rt6 t5 t6 0.5
Ct6 t6 VSS 0.18f
Rt7 t6 t7 0.5
Ct7 t7 VSS 0.18f
Rt8 t7 t8 0.5
Ct8 t8 VSS 0.18f
Rt9 t8 t9 0.5
Ct9 t9 VSS 0.18f
Rt10 t9 t10 0.5
Ct10 t10 VSS 0.18f
Rt11 t10 t11 0.5
Ct11 t11 VSS 0.18f
Rt12 t11 t12 0.5
Ct12 t12 VSS 0.18f
Rt13 t12 t13 0.5
Ct13 t13 VSS 0.18f
Rt14 t13 t14 0.5
Ct14 t14 VSS 0.18f
Rt15 t14 t15 0.5
Ct15 t15 VSS 0.18f
Xr0 t0 e0 VSS ld_wkrow
Xr1 t1 e1 VSS ld_wkrow
Xr2 t2 e2 VSS ld_wkrow
Xr3 t3 e3 VSS ld_wkrow
Xr4 t4 e4 VSS ld_wkrow
Xr5 t5 e5 VSS ld_wkrow
Xr6 t6 e6 VSS ld_wkrow
Xr7 t7 e7 VSS ld_wkrow
Xr8 t8 e8 VSS ld_wkrow
Xr9 t9 e9 VSS ld_wkrow
Xr10 t10 e10 VSS ld_wkrow
Xr11 t11 e11 VSS ld_wkrow
Xr12 t12 e12 VSS ld_wkrow
Xr13 t13 e13 VSS ld_wkrow
Xr14 t14 e14 VSS ld_wkrow
Xr15 t15 FAR VSS ld_wkrow
.ends
* one PRE_N segment: one column pair's 3 um of wire, 2 precharge PMOS and 1 equaliser 1.0/0.15,
* drawn as one PMOS of W = 3 x 1.0
.subckt ld_preseg A B VDD
R1 A B 2.7
C1 B 0 0.6f
XP1 VDD B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.0 ad=0.87 as=0.87 pd=7.74 ps=7.74
.ends
.subckt ld_pre IN FAR VDD
X1 IN n1 VDD ld_preseg
X2 n1 n2 VDD ld_preseg
X3 n2 n3 VDD ld_preseg
X4 n3 n4 VDD ld_preseg
X5 n4 n5 VDD ld_preseg
X6 n5 n6 VDD ld_preseg
X7 n6 n7 VDD ld_preseg
X8 n7 n8 VDD ld_preseg
X9 n8 n9 VDD ld_preseg
X10 n9 n10 VDD ld_preseg
X11 n10 n11 VDD ld_preseg
X12 n11 n12 VDD ld_preseg
X13 n12 n13 VDD ld_preseg
X14 n13 n14 VDD ld_preseg
X15 n14 n15 VDD ld_preseg
X16 n15 FAR VDD ld_preseg
* sense-amp equalisers, 4 x 3 PMOS 0.5/0.15 (one PMOS of W = 12 x 0.5), and about 20 um of
* wire to them
C2 IN 0 4f
XE1 VDD IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6.0 ad=1.74 as=1.74 pd=18.96 ps=18.96
.ends
* CSRBk: 4 x 15 um of wire, 8 PMOS read pass gates 1.0/0.15 (2 per segment, drawn as one
* PMOS of W = 2 x 1.0)
.subckt ld_csrb IN VDD
R1 IN n1 13.5
C1 n1 0 3f
XP1 VDD n1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=5.16 ps=5.16
R2 n1 n2 13.5
C2 n2 0 3f
XP3 VDD n2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=5.16 ps=5.16
R3 n2 n3 13.5
C3 n3 0 3f
XP5 VDD n3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=5.16 ps=5.16
R4 n3 n4 13.5
C4 n4 0 3f
XP7 VDD n4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=5.16 ps=5.16
.ends
* CSWk: 4 x 15 um of wire, 8 NMOS write pass gates 1.0/0.15 (2 per segment, drawn as one
* NMOS of W = 2 x 1.0)
.subckt ld_csw IN VSS
R1 IN n1 13.5
C1 n1 VSS 3f
XN1 VSS n1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=5.16 ps=5.16
R2 n1 n2 13.5
C2 n2 VSS 3f
XN3 VSS n2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=5.16 ps=5.16
R3 n2 n3 13.5
C3 n3 VSS 3f
XN5 VSS n3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=5.16 ps=5.16
R4 n3 n4 13.5
C4 n4 VSS 3f
XN7 VSS n4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=5.16 ps=5.16
.ends
* SAE: 4 x 15 um of wire, a tail NMOS 2/0.15 and 2 fF of output-latch gating per sense amp
.subckt ld_sae IN FAR VSS
R1 IN n1 13.5
C1 n1 VSS 5f
XT1 VSS n1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
R2 n1 n2 13.5
C2 n2 VSS 5f
XT2 VSS n2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
R3 n2 n3 13.5
C3 n3 VSS 5f
XT3 VSS n3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
R4 n3 FAR 13.5
C4 FAR VSS 5f
XT4 VSS FAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

Xl0 wl0 wlf0 vss ld_wl
Xl1 wl1 wlf1 vss ld_wl
Xl2 wl2 wlf2 vss ld_wl
Xl3 wl3 wlf3 vss ld_wl
Xl4 wl4 wlf4 vss ld_wl
Xl5 wl5 wlf5 vss ld_wl
Xl6 wl6 wlf6 vss ld_wl
Xl7 wl7 wlf7 vss ld_wl
Xl8 wl8 wlf8 vss ld_wl
Xl9 wl9 wlf9 vss ld_wl
Xl10 wl10 wlf10 vss ld_wl
Xl11 wl11 wlf11 vss ld_wl
Xl12 wl12 wlf12 vss ld_wl
Xl13 wl13 wlf13 vss ld_wl
Xl14 wl14 wlf14 vss ld_wl
Xl15 wl15 wlf15 vss ld_wl
Xlwk wk wkf vss ld_wk
Xlpre pre_n pref vdd ld_pre
Xlcr0 csrb0 vdd ld_csrb
Xlcr1 csrb1 vdd ld_csrb
Xlcr2 csrb2 vdd ld_csrb
Xlcr3 csrb3 vdd ld_csrb
Xlcw0 csw0 vss ld_csw
Xlcw1 csw1 vss ld_csw
Xlcw2 csw2 vss ld_csw
Xlcw3 csw3 vss ld_csw
Xlsae sae saef vss ld_sae

*---- replica: the periphery block, RWL's wire across the array and the replica column ----
.include $ROOT/build/xschem/yd_pre_col.spice
.include $ROOT/build/xschem/yd_wr_col.spice
.include $ROOT/build/xschem/yd_sa_slice.spice
.include $ROOT/build/xschem/yd_cell.spice
.include $ROOT/spice/yd_replica.spice
Xrep rbl rblb pre_n rdone_far vdd vdd vss yd_replica
* RDONE's return to the decoder: 140 um of metal 2
Rrd rdone_far rdone 125
Crd1 rdone_far vss 8f
Crd2 rdone vss 8f
* RWL's run across the array: a word line's wire without its gates (the decoder holds the
* dummy gates), then the replica column's 8 active cells at its far end (34.8 fF of wire
* in the extraction)
.subckt ld_rwl IN FAR VSS
R1 IN n1 75
C1 n1 VSS 17.4f
R2 n1 FAR 0.1
C2 FAR VSS 17.4f
.ends
Xlrwl rwl rwlf vss ld_rwl
* replica column: 16 cells with QB on VDD (Q = 0), rows 8 to 15 on RWL, the rest on VSS;
* bitline wire 16 x 0.45 fF of metal 2 on each line
.subckt ld_rcol RBL RBLB RWL WK VDD VSS
Cw RBL VSS 7.2f
Cwb RBLB VSS 7.2f
Xa12 RBL RWL WK VDD q12 VDD VSS yd_half
Xb12 RBLB RWL WK q12 VDD VDD VSS yd_half
Xa13 RBL RWL WK VDD q13 VDD VSS yd_half
Xb13 RBLB RWL WK q13 VDD VDD VSS yd_half
Xa14 RBL RWL WK VDD q14 VDD VSS yd_half
Xb14 RBLB RWL WK q14 VDD VDD VSS yd_half
Xa15 RBL RWL WK VDD q15 VDD VSS yd_half
Xb15 RBLB RWL WK q15 VDD VDD VSS yd_half
Xa0 RBL VSS WK VDD q0 VDD VSS yd_half
Xb0 RBLB VSS WK q0 VDD VDD VSS yd_half
Xa1 RBL VSS WK VDD q1 VDD VSS yd_half
Xb1 RBLB VSS WK q1 VDD VDD VSS yd_half
Xa2 RBL VSS WK VDD q2 VDD VSS yd_half
Xb2 RBLB VSS WK q2 VDD VDD VSS yd_half
Xa3 RBL VSS WK VDD q3 VDD VSS yd_half
Xb3 RBLB VSS WK q3 VDD VDD VSS yd_half
Xa4 RBL VSS WK VDD q4 VDD VSS yd_half
Xb4 RBLB VSS WK q4 VDD VDD VSS yd_half
Xa5 RBL VSS WK VDD q5 VDD VSS yd_half
Xb5 RBLB VSS WK q5 VDD VDD VSS yd_half
Xa6 RBL VSS WK VDD q6 VDD VSS yd_half
Xb6 RBLB VSS WK q6 VDD VDD VSS yd_half
Xa7 RBL VSS WK VDD q7 VDD VSS yd_half
Xb7 RBLB VSS WK q7 VDD VDD VSS yd_half
Xa8 RBL RWL WK VDD q8 VDD VSS yd_half
Xb8 RBLB RWL WK q8 VDD VDD VSS yd_half
Xa9 RBL RWL WK VDD q9 VDD VSS yd_half
Xb9 RBLB RWL WK q9 VDD VDD VSS yd_half
Xa10 RBL RWL WK VDD q10 VDD VSS yd_half
Xb10 RBLB RWL WK q10 VDD VDD VSS yd_half
Xa11 RBL RWL WK VDD q11 VDD VSS yd_half
Xb11 RBLB RWL WK q11 VDD VDD VSS yd_half
.ends
Xlrcol rbl rblb rwlf wkf vdd vss ld_rcol

.tran 10p 76n

.control
set num_threads=1
save clk wake sae saef pre_n pref wk wkf csw2 csrb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 wlf0 wlf5 wlf10 wlf15 xdut.wlen xdut.pb0 xdut.col0 vdd
+ xdut.l3 xdut.cenn xdut.c2 xdut.wloff rdone rwl rwlf rbl xrep.rsbl
run
let vd = v(vdd)[0]
let half = vd/2
let lo10 = vd*0.1
let hi90 = vd*0.9

* c1: row 15 read, fast tap
meas tran t_wl_far trig v(clk) val=$&half rise=1 targ v(wlf15) val=$&half rise=1
meas tran t_wl_rise trig v(wlf15) val=$&lo10 rise=1 targ v(wlf15) val=$&hi90 rise=1
meas tran t_sfast trig v(wlf15) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran t_csfast trig v(clk) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran t_sfall1 trig v(clk) val=$&half fall=1 targ v(sae) val=$&half fall=1
meas tran t_prwl trig v(wlf15) val=$&lo10 fall=1 targ v(pre_n) val=$&half fall=1
meas tran t_prsae trig v(sae) val=$&half fall=1 targ v(pre_n) val=$&half fall=1
meas tran t_prrise trig v(pre_n) val=$&half rise=1 targ v(wl15) val=$&lo10 rise=1
meas tran t_csrb_iso trig v(sae) val=$&half rise=1 targ v(csrb3) val=$&half rise=1
meas tran t_clkwlen trig v(clk) val=$&half rise=1 targ v(xdut.wlen) val=$&half rise=1
meas tran t_wlenwl trig v(xdut.wlen) val=$&half rise=1 targ v(wlf15) val=$&half rise=1
meas tran t_wlen_rdone trig v(xdut.wlen) val=$&half rise=1 targ v(rdone) val=$&half rise=1
meas tran t_rdone_sae_f trig v(rdone) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran t_rwl_wl trig v(wlf15) val=$&half rise=1 targ v(rwlf) val=$&half rise=1
meas tran t_sae_wloff trig v(sae) val=$&half rise=1 targ v(wlf15) val=$&half fall=1
meas tran t_sae_rwloff trig v(sae) val=$&half rise=1 targ v(rwlf) val=$&half fall=1
meas tran rsbl_min min v(xrep.rsbl) from=2n to=7n
* c2: row 0 read, long tap
meas tran t_rdone_sae_l trig v(rdone) val=$&half rise=2 targ v(sae) val=$&half rise=2
meas tran t_slong trig v(wlf0) val=$&half rise=1 targ v(sae) val=$&half rise=2
meas tran t_cslong trig v(clk) val=$&half rise=2 targ v(sae) val=$&half rise=2
meas tran t_sfall2 trig v(clk) val=$&half fall=2 targ v(sae) val=$&half fall=2
meas tran t_prwl2 trig v(wlf0) val=$&lo10 fall=1 targ v(pre_n) val=$&half fall=2
meas tran t_pbmargin trig v(xdut.pb0) val=$&half rise=1 td=11n targ v(xdut.wlen) val=$&half rise=1 td=11n
meas tran t_colmargin trig v(xdut.col0) val=$&half rise=1 td=11n targ v(xdut.wlen) val=$&half rise=1 td=11n
* c3: write row 5, col 2
meas tran t_csw trig v(clk) val=$&half rise=3 targ v(csw2) val=$&half rise=1
meas tran t_prcsw trig v(csw2) val=$&half fall=1 targ v(pre_n) val=$&half fall=3
meas tran t_prwl3 trig v(wlf5) val=$&lo10 fall=1 targ v(pre_n) val=$&half fall=3
* c4: EN falls (CEN high) before PRE_N's early tap rises: no PRE_N pulse on an idle cycle
meas tran t_enmargin trig v(xdut.cenn) val=$&half fall=1 td=31n targ v(xdut.c2) val=$&half rise=1 td=31n
* c6: ACC_EN falls 0.3 ns after the falling edge, as when SLEEP rose in the high phase
meas tran t_prwl6 trig v(wlf5) val=$&lo10 fall=2 targ v(pre_n) val=$&half fall=5
* c5, c6: back to back, 1.5 ns low time, long tap
meas tran t_sc5 trig v(clk) val=$&half rise=5 targ v(sae) val=$&half rise=3
meas tran t_sc6 trig v(clk) val=$&half rise=6 targ v(sae) val=$&half rise=4
meas tran t_prlow trig v(pre_n) val=$&half fall=4 targ v(pre_n) val=$&half rise=5
meas tran t_rdone_reset trig v(rdone) val=$&half fall=3 targ v(xdut.wlen) val=$&half rise=5
* WK
meas tran t_wk trig v(wake) val=$&half rise=1 targ v(wkf) val=$&hi90 rise=1
meas tran t_wkfall trig v(wake) val=$&half fall=1 targ v(wkf) val=$&lo10 fall=1
meas tran wk_sleep_max max v(wkf) from=1n to=63n
* spurious: SAE on the write (c3) and idle (c4, c7) cycles; PRE_N on the idle cycles
meas tran sae_c3 max v(sae) from=21.9n to=31n
meas tran sae_c4 max v(sae) from=31.9n to=41n
meas tran sae_c7 max v(sae) from=57n to=76n
meas tran pre_c4 max v(pre_n) from=31.9n to=41n
meas tran pre_c7 max v(pre_n) from=56n to=76n

* word lines while not selected (near end): rows never selected over the whole run,
* rows 0, 5, 10, 15 outside their own cycles
let gmax = 0
foreach w wl1 wl2 wl3 wl4 wl6 wl7 wl8 wl9 wl11 wl12 wl13 wl14
  meas tran gtmp max v($w) from=1n to=76n
  if gtmp > gmax
    let gmax = gtmp
  end
end
meas tran gtmp max v(wl15) from=9.5n to=76n
if gtmp > gmax
  let gmax = gtmp
end
meas tran gtmp max v(wl0) from=1n to=11.9n
if gtmp > gmax
  let gmax = gtmp
end
meas tran gtmp max v(wl0) from=19.5n to=76n
if gtmp > gmax
  let gmax = gtmp
end
meas tran gtmp max v(wl5) from=1n to=21.9n
if gtmp > gmax
  let gmax = gtmp
end
meas tran gtmp max v(wl5) from=29.5n to=48.4n
if gtmp > gmax
  let gmax = gtmp
end
meas tran gtmp max v(wl5) from=56n to=76n
if gtmp > gmax
  let gmax = gtmp
end
meas tran gtmp max v(wl10) from=1n to=41.9n
if gtmp > gmax
  let gmax = gtmp
end
meas tran gtmp max v(wl10) from=49.5n to=76n
if gtmp > gmax
  let gmax = gtmp
end

let sfall = t_sfall1
if t_sfall2 > sfall
  let sfall = t_sfall2
end
let prwl = t_prwl
if t_prwl2 < prwl
  let prwl = t_prwl2
end
if t_prwl3 < prwl
  let prwl = t_prwl3
end
if t_prwl6 < prwl
  let prwl = t_prwl6
end
let sae_sp = sae_c3
if sae_c4 > sae_sp
  let sae_sp = sae_c4
end
if sae_c7 > sae_sp
  let sae_sp = sae_c7
end
let pre_idle = pre_c4
if pre_c7 > pre_idle
  let pre_idle = pre_c7
end

let o_t_wl_far = t_wl_far*1e9
let o_wl_rise = t_wl_rise*1e9
let o_sfast = t_sfast*1e9
let o_slong = t_slong*1e9
let o_csfast = t_csfast*1e9
let o_cslong = t_cslong*1e9
let o_sfall = sfall*1e9
let o_prwl = prwl*1e9
let o_prwl6 = t_prwl6*1e9
let o_prcsw = t_prcsw*1e9
let o_prsae = t_prsae*1e9
let o_prrise = t_prrise*1e9
let o_csrb = t_csrb_iso*1e9
let o_pbm = t_pbmargin*1e9
let o_colm = t_colmargin*1e9
let o_csw = t_csw*1e9
let o_enm = t_enmargin*1e9
let o_sc5 = t_sc5*1e9
let o_sc6 = t_sc6*1e9
let o_b2bd = (t_sc6-t_sc5)*1e9
let o_prlow = t_prlow*1e9
let o_wk = t_wk*1e9
let o_wkfall = t_wkfall*1e9
let o_wksl = wk_sleep_max*1e3
let o_glitch = gmax*1e3
let o_saesp = sae_sp*1e3
let o_pre = pre_idle*1e3
let o_clkwlen = t_clkwlen*1e9
let o_wlenwl = t_wlenwl*1e9
let o_wlrd = t_wlen_rdone*1e9
let o_rdsf = t_rdone_sae_f*1e9
let o_rdsl = t_rdone_sae_l*1e9
let o_rwlwl = t_rwl_wl*1e9
let o_wloff = t_sae_wloff*1e9
let o_rwloff = t_sae_rwloff*1e9
let o_rdrst = t_rdone_reset*1e9
let o_rsbl = rsbl_min
echo "t_clk_wlen_ns = $&o_clkwlen"
echo "t_wlen_wl_far_ns = $&o_wlenwl"
echo "t_wlen_rdone_ns = $&o_wlrd"
echo "t_rdone_sae_fast_ns = $&o_rdsf"
echo "t_rdone_sae_long_ns = $&o_rdsl"
echo "t_rwl_after_wl_far_ns = $&o_rwlwl"
echo "t_sae_wl_off_ns = $&o_wloff"
echo "t_sae_rwl_off_ns = $&o_rwloff"
echo "t_rdone_reset_before_wlen_ns = $&o_rdrst"
echo "rsbl_min_v = $&o_rsbl"
echo "t_wl_far_ns = $&o_t_wl_far"
echo "wl_rise_ns = $&o_wl_rise"
echo "t_sae_fast_ns = $&o_sfast"
echo "t_sae_long_ns = $&o_slong"
echo "t_clk_sae_fast_ns = $&o_csfast"
echo "t_clk_sae_long_ns = $&o_cslong"
echo "sae_fall_after_clk_ns = $&o_sfall"
echo "t_pren_fall_after_wl_ns = $&o_prwl"
echo "t_pren_fall_after_wl_c6_ns = $&o_prwl6"
echo "t_pren_fall_after_csw_ns = $&o_prcsw"
echo "t_pren_fall_after_sae_ns = $&o_prsae"
echo "t_pren_rise_before_wl_ns = $&o_prrise"
echo "t_csrb_rise_after_sae_ns = $&o_csrb"
echo "t_pb_settle_before_wlen_ns = $&o_pbm"
echo "t_col_settle_before_wlen_ns = $&o_colm"
echo "t_clk_csw_ns = $&o_csw"
echo "t_en_settle_before_pren_tap_ns = $&o_enm"
echo "t_sae_c5_ns = $&o_sc5"
echo "t_sae_b2b_ns = $&o_sc6"
echo "sae_b2b_minus_c5_ns = $&o_b2bd"
echo "t_pren_low_b2b_ns = $&o_prlow"
echo "t_wk_ns = $&o_wk"
echo "t_wk_fall_ns = $&o_wkfall"
echo "wk_sleep_max_mv = $&o_wksl"
echo "wl_glitch_max_mv = $&o_glitch"
echo "sae_spurious_max_mv = $&o_saesp"
echo "pren_idle_max_mv = $&o_pre"
.endc
.end
