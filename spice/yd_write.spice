* write drivers and column mux
.include build/xschem/yd_wr_drv.spice
.include build/xschem/yd_wr_col.spice

.subckt yd_write CLK D3 D2 D1 D0 CSW0 CSW1 CSW2 CSW3 CSRB0 CSRB1 CSRB2 CSRB3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SBL0 SBL1 SBL2 SBL3 SBLB0 SBLB1 SBLB2 SBLB3 VDD VDDP VSS
* D flip-flops (kit) on VDDP: CLK D VGND VNB VPB VPWR Q
* hold fix: each D passes a delay gate before its flip-flop, so data launched just after
* the rising edge (0.1 ns at the pins in every bench) is not taken at that edge; without
* it the pattern bench at ss_cold with mismatch wrote the next cycle's D (review R1)
XHD0 D0 VSS VSS VDDP VDDP DH0 sky130_fd_sc_hd__dlygate4sd1_1
XFF0 CLK DH0 VSS VSS VDDP VDDP DQ0 sky130_fd_sc_hd__dfxtp_1
XHD1 D1 VSS VSS VDDP VDDP DH1 sky130_fd_sc_hd__dlygate4sd1_1
XFF1 CLK DH1 VSS VSS VDDP VDDP DQ1 sky130_fd_sc_hd__dfxtp_1
XHD2 D2 VSS VSS VDDP VDDP DH2 sky130_fd_sc_hd__dlygate4sd1_1
XFF2 CLK DH2 VSS VSS VDDP VDDP DQ2 sky130_fd_sc_hd__dfxtp_1
XHD3 D3 VSS VSS VDDP VDDP DH3 sky130_fd_sc_hd__dlygate4sd1_1
XFF3 CLK DH3 VSS VSS VDDP VDDP DQ3 sky130_fd_sc_hd__dfxtp_1
* write drivers on VDDP: DQ WD WDB VDD VSS
XWD0 DQ0 WD0 WDB0 VDDP VSS yd_wr_drv
XWD1 DQ1 WD1 WDB1 VDDP VSS yd_wr_drv
XWD2 DQ2 WD2 WDB2 VDDP VSS yd_wr_drv
XWD3 DQ3 WD3 WDB3 VDDP VSS yd_wr_drv
* mux columns, pass devices only (read-mux n-well on VDD): BL BLB CSW CSRB WD WDB SBL SBLB VDD VSS
* bit 0: columns 0..3
XC0 BL0 BLB0 CSW0 CSRB0 WD0 WDB0 SBL0 SBLB0 VDD VSS yd_wr_col
XC1 BL1 BLB1 CSW1 CSRB1 WD0 WDB0 SBL0 SBLB0 VDD VSS yd_wr_col
XC2 BL2 BLB2 CSW2 CSRB2 WD0 WDB0 SBL0 SBLB0 VDD VSS yd_wr_col
XC3 BL3 BLB3 CSW3 CSRB3 WD0 WDB0 SBL0 SBLB0 VDD VSS yd_wr_col
* bit 1: columns 4..7
XC4 BL4 BLB4 CSW0 CSRB0 WD1 WDB1 SBL1 SBLB1 VDD VSS yd_wr_col
XC5 BL5 BLB5 CSW1 CSRB1 WD1 WDB1 SBL1 SBLB1 VDD VSS yd_wr_col
XC6 BL6 BLB6 CSW2 CSRB2 WD1 WDB1 SBL1 SBLB1 VDD VSS yd_wr_col
XC7 BL7 BLB7 CSW3 CSRB3 WD1 WDB1 SBL1 SBLB1 VDD VSS yd_wr_col
* bit 2: columns 8..11
XC8 BL8 BLB8 CSW0 CSRB0 WD2 WDB2 SBL2 SBLB2 VDD VSS yd_wr_col
XC9 BL9 BLB9 CSW1 CSRB1 WD2 WDB2 SBL2 SBLB2 VDD VSS yd_wr_col
XC10 BL10 BLB10 CSW2 CSRB2 WD2 WDB2 SBL2 SBLB2 VDD VSS yd_wr_col
XC11 BL11 BLB11 CSW3 CSRB3 WD2 WDB2 SBL2 SBLB2 VDD VSS yd_wr_col
* bit 3: columns 12..15
XC12 BL12 BLB12 CSW0 CSRB0 WD3 WDB3 SBL3 SBLB3 VDD VSS yd_wr_col
XC13 BL13 BLB13 CSW1 CSRB1 WD3 WDB3 SBL3 SBLB3 VDD VSS yd_wr_col
XC14 BL14 BLB14 CSW2 CSRB2 WD3 WDB3 SBL3 SBLB3 VDD VSS yd_wr_col
XC15 BL15 BLB15 CSW3 CSRB3 WD3 WDB3 SBL3 SBLB3 VDD VSS yd_wr_col
.ends yd_write
