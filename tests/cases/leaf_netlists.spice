* Leaf cells as xschem netlisted them from the schematics of commit 11699d0, before they
* were drawn with wires: xschem -n -s -q -x with the kit's xschemrc, continuation lines
* joined, comments dropped. tests/test_leaf_schematics.py holds each drawn schematic to it.
* yd_sa_slice follows its later change for the gated standby: the port VDDP, the detect
* inverters MPI1 and MPI2 on it, and high-threshold PMOS in the SR latch and the Q driver.
* yd_pwr and yd_clamp, drawn for the gated standby, are held to their first netlists.
.subckt yd_half BL WL WK IN OUT VDD VSS
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.25 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNA OUT IN MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNB MID IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMS MID WK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMA BL WL OUT VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.6 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'  sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt yd_cell BL BLB WL WK VDD VSS
x1 BL WL WK QB Q VDD VSS yd_half
x2 BLB WL WK Q QB VDD VSS yd_half
.ends
.subckt yd_pre_col BL BLB PRE_N VDD
XMPU1 BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPU2 BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPEQ BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt yd_wr_col BL BLB CSW CSRB WD WDB SBL SBLB VDD VSS
XMNW1 BL CSW WD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNW2 BLB CSW WDB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPR1 SBL CSRB BL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPR2 SBLB CSRB BLB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt yd_wr_drv DQ WD WDB VDD VSS
XMP1 WDB DQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1 WDB DQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMP2 DN DQ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 DN DQ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3 WD DN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3 WD DN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'  sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt yd_sa_slice SAE PRE_N SBL SBLB Q VDD VSS VDDP
XMN1 SBL SBLB TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 SBLB SBL TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1 SBL SBLB VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMP2 SBLB SBL VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPP1 SBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPP2 SBLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPPE SBL PRE_N SBLB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPI1 SN SBL VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNI1 SN SBL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPI2 SBN SBLB VDDP VDDP sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNI2 SBN SBLB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPS1 SETN SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPS2 SETN SBN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNS1 SETN SBN XS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNS2 XS SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPR1 RSTN SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPR2 RSTN SN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNR1 RSTN SN XR VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNR2 XR SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPL1 QI SETN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPL2 QI QBI VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNL1 QI SETN XL1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNL2 XL1 QBI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPL3 QBI RSTN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPL4 QBI QI VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNL3 QBI RSTN XL2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNL4 XL2 QI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPQ Q QBI VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=3.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'  sa=0 sb=0 sd=0 mult=1 m=1
XMNQ Q QBI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'  sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt yd_dec_wldrv PA PB WL VDD VSS
XMP1 NB PA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'  sa=0 sb=0 sd=0 mult=1 m=1
XMP2 NB PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'  sa=0 sb=0 sd=0 mult=1 m=1
XMN1 NB PA NM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'  sa=0 sb=0 sd=0 mult=1 m=1
XMN2 NM PB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'  sa=0 sb=0 sd=0 mult=1 m=1
XMPI WL NB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'  sa=0 sb=0 sd=0 mult=1 m=1
XMNI WL NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'  sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt yd_dec_dly2 IN EN ENB OUT VDD VSS
XMP1 X IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'  sa=0 sb=0 sd=0 mult=1 m=1
XMP2 X EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'  sa=0 sb=0 sd=0 mult=1 m=1
XMN1 X IN NM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'  sa=0 sb=0 sd=0 mult=1 m=1
XMN2 NM EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3 PM ENB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMP4 OUT X PM VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'  sa=0 sb=0 sd=0 mult=1 m=1
XMN3 OUT X VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMN4 OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt yd_pwr PWR_N VDDP RAIL_RDY VDD VSS
XMPA net1 PWR_N VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNA net1 PWR_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMPB PWR_G net1 VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMNB PWR_G net1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[49] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[48] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[47] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[46] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[45] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[44] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[43] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[42] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[41] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[40] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[39] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[38] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[37] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[36] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[35] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[34] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[33] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[32] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[31] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[30] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[29] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[28] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[27] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[26] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[25] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[24] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[23] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[22] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[21] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[20] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[19] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[18] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[17] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[16] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[15] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[14] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[13] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[12] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[11] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[10] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[9] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[8] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[7] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[6] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[5] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[4] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[3] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[2] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[1] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMH[0] VDDP PWR_G VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMD VDDP PWR_G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMP1 net2 PWR_N VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMP2 RDX VDDP net2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1 RDX VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 RDX PWR_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMP3 net3 PWR_N VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMP4 RAIL_RDY RDX net3 VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.0 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMN3 RAIL_RDY RDX VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
XMN4 RAIL_RDY PWR_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt yd_clamp NET ISO VSS
XMN NET ISO VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W'  nrs='0.29/W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
