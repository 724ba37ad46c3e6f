* yellow-doze core periphery
.include build/xschem/yd_wk_det.spice
.include build/xschem/yd_pwr.spice
.include spice/yd_iso.spice
.include spice/yd_replica.spice
.subckt yd_core CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 SLEEP LL RST_N READY
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RBL RBLB RWL WK WKF VDD VSS
* sleep/wake sequencer: latches transparent while CLK is low
Xseq CLK SLEEP LL RST_N wk_rdy rail_rdy wake fast acc_en READY iso pwr_n VDD VSS yd_seq
* header of the switched rail vddp, its gate driver and the rail detector
Xpwr pwr_n vddp rail_rdy VDD VSS yd_pwr
* clamps of the switched drivers' outputs while iso is high
Xiso iso iso_n WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL WK pre_n sae csw0 csw1 csw2 csw3 wk_rdy VDD VSS yd_iso
* WK detector at the far end of the WK trunk, powered only while the header is closed
Xdet WKF wk_rdy_far vddp VSS yd_wk_det
* WK_RDY's return to the sequencer: metal 2 along the array and across it (140 + 34 um)
Rrdy wk_rdy_far wk_rdy sky130_fd_pr__res_generic_m2 w=0.14 l=174
Crdy1 wk_rdy_far VSS 10f
Crdy2 wk_rdy VSS 10f
* input flip-flops, clock generation, row and column decode, RWL driver, SAE, WK driver (vddp)
Xdec CLK CEN WEN A5 A4 A3 A2 A1 A0 acc_en fast wake iso_n rdone
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL WK pre_n sae csrb0 csrb1 csrb2 csrb3 csw0 csw1 csw2 csw3 VDD vddp VSS yd_decoder
* bitline precharge and equaliser at the row-0 end (VDD)
Xpre BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ pre_n VDD VSS yd_precharge
* replica bitline's precharge, read mux and sense-node load (VDD), detector (vddp)
Xrep RBL RBLB pre_n rdone_far VDD vddp VSS yd_replica
* RDONE's return from the replica column's foot to the decoder: metal 2 under the sense
* amplifiers, the array's width (140 um)
Rrdone rdone_far rdone sky130_fd_pr__res_generic_m2 w=0.14 l=140
Crdone1 rdone_far VSS 8f
Crdone2 rdone VSS 8f
* D flip-flops and write drivers (vddp), NMOS write mux onto the bitlines, PMOS read mux onto the sense nodes
Xwr CLK D3 D2 D1 D0 csw0 csw1 csw2 csw3 csrb0 csrb1 csrb2 csrb3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ sbl0 sbl1 sbl2 sbl3 sblb0 sblb1 sblb2 sblb3 VDD vddp VSS yd_write
* latch sense amplifiers, output latches and Q drivers (VDD; detect inverters on vddp)
Xsa sae pre_n sbl0 sbl1 sbl2 sbl3 sblb0 sblb1 sblb2 sblb3 Q0 Q1 Q2 Q3 VDD vddp VSS yd_sense
.ends yd_core
