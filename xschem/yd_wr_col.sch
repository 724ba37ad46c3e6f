v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yd_wr_col: one column of the 4:1 mux, NMOS write pass (CSW high) and PMOS read pass (CSRB low) (typed out by scripts/gen_periph_sch.py)} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 120 -100 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} 240 -100 0 0 {name=p3 lab=CSW}
C {devices/iopin.sym} 360 -100 0 0 {name=p4 lab=CSRB}
C {devices/iopin.sym} 480 -100 0 0 {name=p5 lab=WD}
C {devices/iopin.sym} 600 -100 0 0 {name=p6 lab=WDB}
C {devices/iopin.sym} 720 -100 0 0 {name=p7 lab=SBL}
C {devices/iopin.sym} 840 -100 0 0 {name=p8 lab=SBLB}
C {devices/iopin.sym} 960 -100 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} 1080 -100 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MNW1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 1 {name=l1 sig_type=std_logic lab=CSW}
C {devices/lab_pin.sym} 120 100 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 70 0 0 {name=l3 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 120 130 0 0 {name=l4 sig_type=std_logic lab=WD}
T {write pass BL: with the driver, pulls 30 fF to 0 well inside 1 ns at sf_cold} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MNW2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 100 0 1 {name=l5 sig_type=std_logic lab=CSW}
C {devices/lab_pin.sym} 520 100 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 70 0 0 {name=l7 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 520 130 0 0 {name=l8 sig_type=std_logic lab=WDB}
T {write pass BLB: same as MNW1} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MPR1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 1 {name=l9 sig_type=std_logic lab=CSRB}
C {devices/lab_pin.sym} 920 100 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 70 0 0 {name=l11 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 920 130 0 0 {name=l12 sig_type=std_logic lab=SBL}
T {read pass BL to SBL: PMOS passes the near-VDD split with full gate drive} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MPR2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l13 sig_type=std_logic lab=CSRB}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l15 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l16 sig_type=std_logic lab=SBLB}
T {read pass BLB to SBLB: same as MPR1} 1360 140 0 0 0.2 0.2 {}
