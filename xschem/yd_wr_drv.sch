v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yd_wr_drv: write driver of one bit, from the D flip-flop output DQ; WD = D, WDB = not D (typed out by scripts/gen_periph_sch.py)} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=DQ}
C {devices/iopin.sym} 120 -100 0 0 {name=p2 lab=WD}
C {devices/iopin.sym} 240 -100 0 0 {name=p3 lab=WDB}
C {devices/iopin.sym} 360 -100 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 480 -100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 1 {name=l1 sig_type=std_logic lab=DQ}
C {devices/lab_pin.sym} 120 100 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 70 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 130 0 0 {name=l4 sig_type=std_logic lab=WDB}
T {WDB = not D: pull-up only holds the high side (bitline already precharged)} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN1 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 100 0 1 {name=l5 sig_type=std_logic lab=DQ}
C {devices/lab_pin.sym} 520 100 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 70 0 0 {name=l7 sig_type=std_logic lab=WDB}
C {devices/lab_pin.sym} 520 130 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {WDB pull-down: in series with the write pass, discharges 30 fF fast at sf_cold} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 1 {name=l9 sig_type=std_logic lab=DQ}
C {devices/lab_pin.sym} 920 100 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 70 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 130 0 0 {name=l12 sig_type=std_logic lab=DN}
T {small inverter: DN = not D, drives the WD stage} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l13 sig_type=std_logic lab=DQ}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l15 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {small inverter pull-down} 1360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MP3 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 100 0 1 {name=l17 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l20 sig_type=std_logic lab=WD}
T {WD = D: pull-up only holds the high side} 1760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MN3 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 100 0 1 {name=l21 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l23 sig_type=std_logic lab=WD}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {WD pull-down: same as MN1} 2160 140 0 0 0.2 0.2 {}
