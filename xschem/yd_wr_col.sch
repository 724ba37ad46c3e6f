v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yd_wr_col: one column of the 4:1 mux} 100 -480 0 0 0.4 0.4 {}
T {CSW high: NMOS write pass on. CSRB low: PMOS read pass on.} 100 -430 0 0 0.25 0.25 {}
T {MNW1, MNW2 1.0/0.15: write pass; with the driver
it pulls 30 fF to 0 well inside 1 ns at sf_cold} 100 170 0 0 0.2 0.2 {}
T {MPR1, MPR2 1.0/0.15: read pass; a PMOS passes
the near-VDD split with full gate drive} 660 170 0 0 0.2 0.2 {}
N 200 -320 200 -260 {lab=BL}
N 200 -260 200 -230 {lab=BL}
N 200 -260 360 -260 {lab=BL}
N 360 -260 360 -230 {lab=BL}
N 1000 -320 1000 -260 {lab=BLB}
N 1000 -260 1000 -230 {lab=BLB}
N 840 -260 1000 -260 {lab=BLB}
N 840 -260 840 -230 {lab=BLB}
N 200 -170 200 -80 {lab=WD}
N 360 -170 360 -80 {lab=SBL}
N 840 -170 840 -80 {lab=SBLB}
N 1000 -170 1000 -80 {lab=WDB}
N 320 -200 320 -130 {lab=CSRB}
N 880 -200 880 -130 {lab=CSRB}
N 320 -130 600 -130 {lab=CSRB}
N 600 -130 880 -130 {lab=CSRB}
N 600 -130 600 -60 {lab=CSRB}
N 160 -200 160 40 {lab=CSW}
N 1040 -200 1040 40 {lab=CSW}
N 160 40 600 40 {lab=CSW}
N 600 40 1040 40 {lab=CSW}
N 600 40 600 100 {lab=CSW}
C {devices/iopin.sym} 200 -320 3 0 {name=p1 lab=BL}
C {devices/iopin.sym} 1000 -320 3 0 {name=p2 lab=BLB}
C {devices/iopin.sym} 600 100 1 0 {name=p3 lab=CSW}
C {devices/iopin.sym} 600 -60 1 0 {name=p4 lab=CSRB}
C {devices/iopin.sym} 200 -80 1 0 {name=p5 lab=WD}
C {devices/iopin.sym} 1000 -80 1 0 {name=p6 lab=WDB}
C {devices/iopin.sym} 360 -80 1 0 {name=p7 lab=SBL}
C {devices/iopin.sym} 840 -80 1 0 {name=p8 lab=SBLB}
C {devices/iopin.sym} 1160 -320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} 1160 -280 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 180 -200 0 0 {name=MNW1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -200 0 1 {name=MNW2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -200 0 0 {name=MPR1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 -200 0 1 {name=MPR2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
