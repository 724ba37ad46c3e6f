v {xschem version=3.4.5 file_version=1.2
* yellow-doze WK driver: WK = WAKE through two inverters.
* Load: the array's WK net, 256 sleep NMOS gates 0.42/0.15 plus about 16 x 48 um of metal 1
* (about 350 fF in all). Far end above 0.9 VDD within 1.5 ns of WAKE (design target);
* in sleep the last pull-down holds WK solidly at VSS.
* Hand-written.
}
G {}
K {}
V {}
S {}
E {}
T {yd_dec_wkdrv: WK = WAKE (two inverters)} -200 -520 0 0 0.4 0.4 {}
T {first inverter 2.0/1.0: a light load for the
sequencer's kit-cell output (about 5 fF), and
drives the last stage's 12 um in about 0.1 ns} 100 -470 0 0 0.25 0.25 {}
T {last pull-up 8.0/0.15: about 350 fF of WK to
0.9 VDD well inside 1.5 ns at ss, 1.62 V;
pull-down 4.0/0.15: holds WK low in sleep
against any coupling from the array} 500 -470 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=WAKE}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=WK}
C {devices/iopin.sym} -200 -320 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP1 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l1 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l4 sig_type=std_logic lab=WKB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN1 L=0.15 W=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l5 sig_type=std_logic lab=WAKE}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l6 sig_type=std_logic lab=WKB}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP2 L=0.15 W=8.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l9 sig_type=std_logic lab=WKB}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l12 sig_type=std_logic lab=WK}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN2 L=0.15 W=4.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l13 sig_type=std_logic lab=WKB}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l14 sig_type=std_logic lab=WK}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l16 sig_type=std_logic lab=VSS}
