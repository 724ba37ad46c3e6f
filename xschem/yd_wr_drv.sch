v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yd_wr_drv: write driver of one bit} 40 -320 0 0 0.4 0.4 {}
T {DQ is the D flip-flop output: WD = D, WDB = not D.} 40 -270 0 0 0.25 0.25 {}
T {MP2, MN2 0.42/0.15: small inverter, DN = not D,
drives the WD stage} 660 -200 0 0 0.2 0.2 {}
T {MP3 0.84/0.15: WD = D; the pull-up only holds
the high side} 660 -130 0 0 0.2 0.2 {}
T {MN3 2.0/0.15: WD pull-down, same as MN1} 660 -60 0 0 0.2 0.2 {}
T {MP1 0.84/0.15: WDB = not D; the pull-up only holds the
high side (the bitline is already precharged)} 660 150 0 0 0.2 0.2 {}
T {MN1 2.0/0.15: WDB pull-down; in series with the write
pass, it discharges 30 fF fast at sf_cold} 660 250 0 0 0.2 0.2 {}
N 40 -80 100 -80 {lab=DQ}
N 100 -80 160 -80 {lab=DQ}
N 160 -130 160 -80 {lab=DQ}
N 160 -80 160 -30 {lab=DQ}
N 100 -80 100 220 {lab=DQ}
N 100 220 160 220 {lab=DQ}
N 160 170 160 220 {lab=DQ}
N 160 220 160 270 {lab=DQ}
N 200 -100 200 -80 {lab=DN}
N 200 -80 200 -60 {lab=DN}
N 200 -80 360 -80 {lab=DN}
N 360 -130 360 -80 {lab=DN}
N 360 -80 360 -30 {lab=DN}
N 400 -100 400 -80 {lab=WD}
N 400 -80 400 -60 {lab=WD}
N 400 -80 560 -80 {lab=WD}
N 200 -160 200 -190 {lab=VDD}
N 400 -160 400 -190 {lab=VDD}
N 200 -190 400 -190 {lab=VDD}
N 400 -190 560 -190 {lab=VDD}
N 200 0 200 30 {lab=VSS}
N 400 0 400 30 {lab=VSS}
N 200 30 400 30 {lab=VSS}
N 400 30 560 30 {lab=VSS}
N 200 200 200 220 {lab=WDB}
N 200 220 200 240 {lab=WDB}
N 200 220 560 220 {lab=WDB}
N 200 140 200 110 {lab=VDD}
N 200 110 300 110 {lab=VDD}
N 200 300 200 330 {lab=VSS}
N 200 330 300 330 {lab=VSS}
C {devices/iopin.sym} 40 -80 0 1 {name=p1 lab=DQ}
C {devices/iopin.sym} 560 -80 0 0 {name=p2 lab=WD}
C {devices/iopin.sym} 560 220 0 0 {name=p3 lab=WDB}
C {devices/iopin.sym} 560 -190 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 560 30 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 170 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 270 0 0 {name=MN1 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -130 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -30 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -130 0 0 {name=MP3 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -30 0 0 {name=MN3 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 270 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 110 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 330 0 1 {name=l8 sig_type=std_logic lab=VSS}
