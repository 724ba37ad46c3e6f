* periph: bench of the bitline periphery, yd_precharge + yd_write + yd_sense (schematic)
*
* Holds the three blocks as they meet in yd_core, with a stated estimate of the array in
* place of yd_array_wl until that exists:
* - each of the 32 bitlines: about 30 fF in 16 RC segments of 2.7 ohm and 1.875 fF (row 0
*   at the periphery end, row 15 at the far end);
* - STAND-IN CELL (not the project's yd_cell): one 10T sleepy-stack cell per column at the
*   far end (row 15), built here from the starting sizes of the cell
*   (P 0.42/0.15, A 0.6/0.25, Na 2.0/0.15 over Nb 1.0/0.15, sleep S 0.42/0.15), with WK
*   high (fast mode). It is read (stand-in for the cell current) and written (stand-in for
*   the cell to flip). The other 15 rows are only their share of the 30 fF.
* - the word line is a bench net from a kit buffer (the decoder's driver stands apart).
* Controls come from sky130_fd_sc_hd__buf_2 fed by PWL/PULSE sources with 100 ps edges, in
* the order of doc/blocks.md (cycle start t0, all times in ns after t0):
*   CLK rises at 0 and falls at 5; D launched at 0.2 (after the edge that takes the old D);
*   PRE_N rises at 0.3 and falls at 5.4; WL and CSWk (write) rise at 0.6 and fall at 5.1;
*   CSRBk (read) falls at 0.6 and rises 0.2 after SAE starts to rise (isolation one gate after
*   SAE); SAE rises at 0.6 + tsae, falls at 5.1, with tsae = 0.2 ns (about 106 mV of split at
*   ss_cold with the stand-in cell, near the design split of 120 mV).
* Each Q drives four sky130_fd_sc_hd__inv_2 inputs and 5 fF for the pin and its wire.
*
* Cycles (bit b: column 4b+2 holds 0, column 4b+3 holds 1 at the start; all four bits alike;
* figures are taken on bit 3, column 15 = worst column):
*   C1 (t0 =  2 ns) read  k=2 -> 0      (Q starts at 0 by .ic)
*   C2 (t0 = 12 ns) read  k=3 -> 1      read of 1 after a read of 0
*   C3 (t0 = 22 ns) write k=3, D = 0    flips the far cell 1 -> 0 (BL pulled low); Q holds 1
*   C4 (t0 = 32 ns) read  k=3 -> 0      read of 0 after a read of 1
*   C5 (t0 = 42 ns) write k=3, D = 1    flips the far cell 0 -> 1 (BLB pulled low); Q holds 0
*   C6 (t0 = 52 ns) read  k=3 -> 1      read of 1 after a read of 0
* Prints: t_pre_ns, t_write_ns, t_sae_q_ns, split_mv, q_hold_ok, read1_after0, read0_after1,
* t_wd_ns (CLK to write-driver data, for the decoder's WLEN delay).

.param tsae=0.2n

* ---------------------------------------------------------------- estimate of the array
.subckt bench_wire16 A B
* 16 bitline segments: 2.7 ohm of metal and 1.875 fF (30 fF in all) per cell pitch
R1 A n1 2.7
C1 n1 0 1.875f
R2 n1 n2 2.7
C2 n2 0 1.875f
R3 n2 n3 2.7
C3 n3 0 1.875f
R4 n3 n4 2.7
C4 n4 0 1.875f
R5 n4 n5 2.7
C5 n5 0 1.875f
R6 n5 n6 2.7
C6 n6 0 1.875f
R7 n6 n7 2.7
C7 n7 0 1.875f
R8 n7 n8 2.7
C8 n8 0 1.875f
R9 n8 n9 2.7
C9 n9 0 1.875f
R10 n9 n10 2.7
C10 n10 0 1.875f
R11 n10 n11 2.7
C11 n11 0 1.875f
R12 n11 n12 2.7
C12 n12 0 1.875f
R13 n12 n13 2.7
C13 n13 0 1.875f
R14 n13 n14 2.7
C14 n14 0 1.875f
R15 n14 n15 2.7
C15 n15 0 1.875f
R16 n15 B 2.7
C16 B 0 1.875f
.ends bench_wire16

.subckt bench_standin_cell BL BLB WL WK VDD VSS
* STAND-IN for yd_cell (the starting sizes of the cell), junction areas W*0.29
XP1 q qb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 qb q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA1 BL WL q VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.25 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XA2 BLB WL qb VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.25 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNA1 q qb m1 VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1 m1 qb VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 m1 WK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA2 qb q m2 VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2 m2 q VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 m2 WK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bench_standin_cell

Vdd vdd 0 {vdd}

* ---------------------------------------------------------------- the blocks under test
Xpre BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PRE_N vdd 0 yd_precharge
Xwrite CLK D3 D2 D1 D0 CSW0 CSW1 CSW2 CSW3 CSRB0 CSRB1 CSRB2 CSRB3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SBL0 SBL1 SBL2 SBL3 SBLB0 SBLB1 SBLB2 SBLB3 vdd vdd 0 yd_write
Xsense SAE PRE_N SBL0 SBL1 SBL2 SBL3 SBLB0 SBLB1 SBLB2 SBLB3 Q0 Q1 Q2 Q3 vdd vdd 0 yd_sense

* ---------------------------------------------------------------- bitline loads, far-end cells
XWL0 BL0 BLF0 bench_wire16
XWL1 BL1 BLF1 bench_wire16
XWL2 BL2 BLF2 bench_wire16
XWL3 BL3 BLF3 bench_wire16
XWL4 BL4 BLF4 bench_wire16
XWL5 BL5 BLF5 bench_wire16
XWL6 BL6 BLF6 bench_wire16
XWL7 BL7 BLF7 bench_wire16
XWL8 BL8 BLF8 bench_wire16
XWL9 BL9 BLF9 bench_wire16
XWL10 BL10 BLF10 bench_wire16
XWL11 BL11 BLF11 bench_wire16
XWL12 BL12 BLF12 bench_wire16
XWL13 BL13 BLF13 bench_wire16
XWL14 BL14 BLF14 bench_wire16
XWL15 BL15 BLF15 bench_wire16
XWLB0 BLB0 BLBF0 bench_wire16
XWLB1 BLB1 BLBF1 bench_wire16
XWLB2 BLB2 BLBF2 bench_wire16
XWLB3 BLB3 BLBF3 bench_wire16
XWLB4 BLB4 BLBF4 bench_wire16
XWLB5 BLB5 BLBF5 bench_wire16
XWLB6 BLB6 BLBF6 bench_wire16
XWLB7 BLB7 BLBF7 bench_wire16
XWLB8 BLB8 BLBF8 bench_wire16
XWLB9 BLB9 BLBF9 bench_wire16
XWLB10 BLB10 BLBF10 bench_wire16
XWLB11 BLB11 BLBF11 bench_wire16
XWLB12 BLB12 BLBF12 bench_wire16
XWLB13 BLB13 BLBF13 bench_wire16
XWLB14 BLB14 BLBF14 bench_wire16
XWLB15 BLB15 BLBF15 bench_wire16
XC0 BLF0 BLBF0 WL vdd vdd 0 bench_standin_cell
XC1 BLF1 BLBF1 WL vdd vdd 0 bench_standin_cell
XC2 BLF2 BLBF2 WL vdd vdd 0 bench_standin_cell
XC3 BLF3 BLBF3 WL vdd vdd 0 bench_standin_cell
XC4 BLF4 BLBF4 WL vdd vdd 0 bench_standin_cell
XC5 BLF5 BLBF5 WL vdd vdd 0 bench_standin_cell
XC6 BLF6 BLBF6 WL vdd vdd 0 bench_standin_cell
XC7 BLF7 BLBF7 WL vdd vdd 0 bench_standin_cell
XC8 BLF8 BLBF8 WL vdd vdd 0 bench_standin_cell
XC9 BLF9 BLBF9 WL vdd vdd 0 bench_standin_cell
XC10 BLF10 BLBF10 WL vdd vdd 0 bench_standin_cell
XC11 BLF11 BLBF11 WL vdd vdd 0 bench_standin_cell
XC12 BLF12 BLBF12 WL vdd vdd 0 bench_standin_cell
XC13 BLF13 BLBF13 WL vdd vdd 0 bench_standin_cell
XC14 BLF14 BLBF14 WL vdd vdd 0 bench_standin_cell
XC15 BLF15 BLBF15 WL vdd vdd 0 bench_standin_cell

* ---------------------------------------------------------------- Q loads
XQ0a Q0 0 0 vdd vdd nq0a sky130_fd_sc_hd__inv_2
XQ0b Q0 0 0 vdd vdd nq0b sky130_fd_sc_hd__inv_2
XQ0c Q0 0 0 vdd vdd nq0c sky130_fd_sc_hd__inv_2
XQ0d Q0 0 0 vdd vdd nq0d sky130_fd_sc_hd__inv_2
XQ1a Q1 0 0 vdd vdd nq1a sky130_fd_sc_hd__inv_2
XQ1b Q1 0 0 vdd vdd nq1b sky130_fd_sc_hd__inv_2
XQ1c Q1 0 0 vdd vdd nq1c sky130_fd_sc_hd__inv_2
XQ1d Q1 0 0 vdd vdd nq1d sky130_fd_sc_hd__inv_2
XQ2a Q2 0 0 vdd vdd nq2a sky130_fd_sc_hd__inv_2
XQ2b Q2 0 0 vdd vdd nq2b sky130_fd_sc_hd__inv_2
XQ2c Q2 0 0 vdd vdd nq2c sky130_fd_sc_hd__inv_2
XQ2d Q2 0 0 vdd vdd nq2d sky130_fd_sc_hd__inv_2
XQ3a Q3 0 0 vdd vdd nq3a sky130_fd_sc_hd__inv_2
XQ3b Q3 0 0 vdd vdd nq3b sky130_fd_sc_hd__inv_2
XQ3c Q3 0 0 vdd vdd nq3c sky130_fd_sc_hd__inv_2
XQ3d Q3 0 0 vdd vdd nq3d sky130_fd_sc_hd__inv_2
* pin and wire estimate
CQ0 Q0 0 5f
CQ1 Q1 0 5f
CQ2 Q2 0 5f
CQ3 Q3 0 5f

* ---------------------------------------------------------------- control inputs
* kit buffers: A VGND VNB VPB VPWR X
XBCLK clk_i 0 0 vdd vdd CLK sky130_fd_sc_hd__buf_2
XBPRE pre_i 0 0 vdd vdd PRE_N sky130_fd_sc_hd__buf_2
XBWL wl_i 0 0 vdd vdd WL sky130_fd_sc_hd__buf_2
XBSAE sae_i 0 0 vdd vdd SAE sky130_fd_sc_hd__buf_2
XBD0 d_i 0 0 vdd vdd D0 sky130_fd_sc_hd__buf_2
XBD1 d_i 0 0 vdd vdd D1 sky130_fd_sc_hd__buf_2
XBD2 d_i 0 0 vdd vdd D2 sky130_fd_sc_hd__buf_2
XBD3 d_i 0 0 vdd vdd D3 sky130_fd_sc_hd__buf_2
XBW0 csw_off 0 0 vdd vdd CSW0 sky130_fd_sc_hd__buf_2
XBW1 csw_off 0 0 vdd vdd CSW1 sky130_fd_sc_hd__buf_2
XBW2 csw_off 0 0 vdd vdd CSW2 sky130_fd_sc_hd__buf_2
XBW3 csw3_i 0 0 vdd vdd CSW3 sky130_fd_sc_hd__buf_2
XBR0 csrb_off 0 0 vdd vdd CSRB0 sky130_fd_sc_hd__buf_2
XBR1 csrb_off 0 0 vdd vdd CSRB1 sky130_fd_sc_hd__buf_2
XBR2 csrb2_i 0 0 vdd vdd CSRB2 sky130_fd_sc_hd__buf_2
XBR3 csrb3_i 0 0 vdd vdd CSRB3 sky130_fd_sc_hd__buf_2

* sources, 100 ps edges; cycle k starts at t0 = 2 + 10*(k-1) ns
Vclk clk_i 0 PULSE(0 {vdd} 2n 0.1n 0.1n 4.9n 10n)
Vpre pre_i 0 PULSE(0 {vdd} 2.3n 0.1n 0.1n 5.0n 10n)
Vwl wl_i 0 PULSE(0 {vdd} 2.6n 0.1n 0.1n 4.4n 10n)
* SAE in the read cycles C1, C2, C4, C6 (rise at t0 + 0.6 + tsae, fall at t0 + 5.1)
Vsae sae_i 0 PWL(0 0 {2.6n+tsae} 0 {2.7n+tsae} {vdd} 7.1n {vdd} 7.2n 0
+ {12.6n+tsae} 0 {12.7n+tsae} {vdd} 17.1n {vdd} 17.2n 0
+ {32.6n+tsae} 0 {32.7n+tsae} {vdd} 37.1n {vdd} 37.2n 0
+ {52.6n+tsae} 0 {52.7n+tsae} {vdd} 57.1n {vdd} 57.2n 0)
* read mux k=2 in C1; k=3 in C2, C4, C6 (low from t0 + 0.6 until 0.1 after SAE)
Vcsrb2 csrb2_i 0 PWL(0 {vdd} 2.6n {vdd} 2.7n 0 {2.8n+tsae} 0 {2.9n+tsae} {vdd})
Vcsrb3 csrb3_i 0 PWL(0 {vdd} 12.6n {vdd} 12.7n 0 {12.8n+tsae} 0 {12.9n+tsae} {vdd}
+ 32.6n {vdd} 32.7n 0 {32.8n+tsae} 0 {32.9n+tsae} {vdd}
+ 52.6n {vdd} 52.7n 0 {52.8n+tsae} 0 {52.9n+tsae} {vdd})
Vcsrboff csrb_off 0 {vdd}
* write mux k=3 in C3 and C5
Vcsw3 csw3_i 0 PWL(0 0 22.6n 0 22.7n {vdd} 27.1n {vdd} 27.2n 0 42.6n 0 42.7n {vdd} 47.1n {vdd} 47.2n 0)
Vcswoff csw_off 0 0
* D: 1, then 0 from 12.2 ns (taken at C3's edge), 1 from 32.2 ns (taken at C5's edge)
Vd d_i 0 PWL(0 {vdd} 12.2n {vdd} 12.3n 0 32.2n 0 32.3n {vdd})

* ---------------------------------------------------------------- initial state
* far cells: columns 4b+0 and 4b+3 hold 1, columns 4b+1 and 4b+2 hold 0; output latches Q = 0
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xsense.xs0.qi)=0 v(xsense.xs0.qbi)={vdd} v(xsense.xs1.qi)=0 v(xsense.xs1.qbi)={vdd}
.ic v(xsense.xs2.qi)=0 v(xsense.xs2.qbi)={vdd} v(xsense.xs3.qi)=0 v(xsense.xs3.qbi)={vdd}

.control
set num_threads=1
save vdd clk pre_n sae csw3 csrb3 q0 q1 q2 q3 sbl3 sblb3 bl15 blb15 blf15 blbf15 xc15.q xc15.qb xwrite.wd3 xwrite.wdb3
tran 5p 62n
let vh = v(vdd)[0]/2
let vtop = v(vdd)[0] - 0.02
* write time: CSW3 50% to the far cell's Q node crossing VDD/2 (C3: 1 -> 0, C5: 0 -> 1)
meas tran tw0 trig v(csw3) val=$&vh rise=1 targ v(xc15.q) val=$&vh fall=1
meas tran tw1 trig v(csw3) val=$&vh rise=2 targ v(xc15.q) val=$&vh rise=1
* precharge restore: PRE_N 50% fall to the far end within 20 mV of VDD (C3: BL15, C5: BLB15)
meas tran tp0 trig v(pre_n) val=$&vh fall=3 targ v(blf15) val=$&vtop rise=1 td=27n
meas tran tp1 trig v(pre_n) val=$&vh fall=5 targ v(blbf15) val=$&vtop rise=1 td=47n
* SAE 50% to Q 50% (C2: Q rises, C4: Q falls, C6: Q rises)
meas tran tq0 trig v(sae) val=$&vh rise=2 targ v(q3) val=$&vh rise=1
meas tran tq1 trig v(sae) val=$&vh rise=3 targ v(q3) val=$&vh fall=1
meas tran tq2 trig v(sae) val=$&vh rise=4 targ v(q3) val=$&vh rise=2
* split at SAE 50% on the sense amp's nodes (C2 reads 1: SBL - SBLB; C4 reads 0: SBLB - SBL)
meas tran ts2 when v(sae)=$&vh rise=2
meas tran ts4 when v(sae)=$&vh rise=3
meas tran sa2 find v(sbl3) at=$&ts2
meas tran sb2 find v(sblb3) at=$&ts2
meas tran sa4 find v(sbl3) at=$&ts4
meas tran sb4 find v(sblb3) at=$&ts4
* CLK 50% to write data settled at the drivers (C3: WD3 falls, C5: WDB3 falls)
meas tran td0 trig v(clk) val=$&vh rise=3 targ v(xwrite.wd3) val=$&vh fall=1
meas tran td1 trig v(clk) val=$&vh rise=5 targ v(xwrite.wdb3) val=$&vh fall=1 td=40n
* Q through the writes: C3 (Q = 1, D = 0) and C5 (Q = 0, D = 1), from each edge to the next
meas tran qmin_w0 min v(q3) from=22n to=32n
meas tran qmax_w1 max v(q3) from=42n to=52n
meas tran qmin0 min v(q0) from=22n to=32n
meas tran qmin1 min v(q1) from=22n to=32n
meas tran qmin2 min v(q2) from=22n to=32n
meas tran qmax0 max v(q0) from=42n to=52n
meas tran qmax1 max v(q1) from=42n to=52n
meas tran qmax2 max v(q2) from=42n to=52n
* read results at the end of each read cycle, all four bits
meas tran r2q0 find v(q0) at=21.5n
meas tran r2q1 find v(q1) at=21.5n
meas tran r2q2 find v(q2) at=21.5n
meas tran r2q3 find v(q3) at=21.5n
meas tran r4q0 find v(q0) at=41.5n
meas tran r4q1 find v(q1) at=41.5n
meas tran r4q2 find v(q2) at=41.5n
meas tran r4q3 find v(q3) at=41.5n
meas tran r6q0 find v(q0) at=61.5n
meas tran r6q1 find v(q1) at=61.5n
meas tran r6q2 find v(q2) at=61.5n
meas tran r6q3 find v(q3) at=61.5n
let vd = v(vdd)[0]
let t_write_ns = 1e9 * (tw0 gt tw1 ? tw0 : tw1)
let t_pre_ns = 1e9 * (tp0 gt tp1 ? tp0 : tp1)
let tqa = tq0 gt tq1 ? tq0 : tq1
let t_sae_q_ns = 1e9 * (tqa gt tq2 ? tqa : tq2)
let s2 = sa2 - sb2
let s4 = sb4 - sa4
let split_mv = 1000 * (s2 lt s4 ? s2 : s4)
let t_wd_ns = 1e9 * (td0 gt td1 ? td0 : td1)
let hold1 = qmin_w0 gt 0.9*vd & qmin0 gt 0.9*vd & qmin1 gt 0.9*vd & qmin2 gt 0.9*vd
let hold0 = qmax_w1 lt 0.1*vd & qmax0 lt 0.1*vd & qmax1 lt 0.1*vd & qmax2 lt 0.1*vd
let q_hold_ok = hold1 & hold0
let read1_after0 = r2q0 gt vh & r2q1 gt vh & r2q2 gt vh & r2q3 gt vh & r6q0 gt vh & r6q1 gt vh & r6q2 gt vh & r6q3 gt vh
let read0_after1 = r4q0 lt vh & r4q1 lt vh & r4q2 lt vh & r4q3 lt vh
echo "t_pre_ns = $&t_pre_ns"
echo "t_write_ns = $&t_write_ns"
echo "t_sae_q_ns = $&t_sae_q_ns"
echo "split_mv = $&split_mv"
echo "q_hold_ok = $&q_hold_ok"
echo "read1_after0 = $&read1_after0"
echo "read0_after1 = $&read0_after1"
echo "t_wd_ns = $&t_wd_ns"
.endc
.end
