* replica bitline periphery and detector
* Its leaf cells (yd_pre_col, yd_wr_col, yd_sa_slice) come with yd_precharge, yd_write and
* yd_sense, which every deck of the macro holds.

.subckt yd_replica RBL RBLB PRE_N RDONE VDD VDDP VSS
* precharge and equaliser, as a real column's
XP RBL RBLB PRE_N VDD yd_pre_col

* RBL's load as a real bitline's: the read mux of one bit (the replica's pass always on,
* the three other positions idle) and a sense slice that never fires
XC0 RBL RBLB VSS VSS VSS VSS RSBL RSBLB VDD VSS yd_wr_col
XC1 VDD VDD VSS VDD VSS VSS RSBL RSBLB VDD VSS yd_wr_col
XC2 VDD VDD VSS VDD VSS VSS RSBL RSBLB VDD VSS yd_wr_col
XC3 VDD VDD VSS VDD VSS VSS RSBL RSBLB VDD VSS yd_wr_col
XS VSS PRE_N RSBL RSBLB RQ VDD VSS VDDP yd_sa_slice

* detector on the replica bitline itself: the sense node behind the read pass stops near
* |Vtp| above VSS at the cold corners and would never reach the switching point
* PMOS 4.0/0.15 against NMOS 0.42/0.15 puts the switching point high, so RDONE rises early
* on RBL's fall; it drives RDONE's wire to the decoder (about 16 fF), the a22oi and one
* chain stage
XMPD RDONE RBL VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMND RDONE RBL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
.ends yd_replica
