v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yd_dec_wkdrv: WK = WAKE through two inverters} -120 -300 0 0 0.4 0.4 {}
T {MP1 4.0/0.15, MN1 2.0/0.15: a few fF of load for
the sequencer's kit buffer; turns the last stage's
22 um of gate in about 0.1 ns} -460 -220 0 0 0.22 0.22 {}
T {MP2 20/0.15: the array's WK wiring (609 fF drawn) and
272 sleep gates with the replica column, far end to
0.9 VDD in under 1.5 ns at ss, 1.62 V, -40 C; MN2 6.0/0.15 holds WK at VSS in
sleep against coupling from the array} 250 -220 0 0 0.22 0.22 {}
N -80 0 -20 0 {lab=WAKE}
N -20 -100 -20 0 {lab=WAKE}
N -20 0 -20 80 {lab=WAKE}
N 20 -70 20 -50 {lab=WKB}
N 20 -50 20 -30 {lab=WKB}
N 20 -50 100 -50 {lab=WKB}
N 100 -50 180 -50 {lab=WKB}
N 180 -100 180 -50 {lab=WKB}
N 180 -50 180 0 {lab=WKB}
N 220 -70 220 -50 {lab=WK}
N 220 -50 220 -30 {lab=WK}
N 220 -50 300 -50 {lab=WK}
N 20 -160 20 -130 {lab=VDD}
N 20 -160 220 -160 {lab=VDD}
N 220 -160 220 -130 {lab=VDD}
N 20 30 20 140 {lab=VSS}
N 20 140 220 140 {lab=VSS}
N 220 30 220 140 {lab=VSS}
C {devices/iopin.sym} -80 0 0 1 {name=p1 lab=WAKE}
C {devices/iopin.sym} 300 -50 0 0 {name=p2 lab=WK}
C {devices/iopin.sym} 120 -160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 120 140 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 L=0.15 W=4.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP2 L=0.15 W=20.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2 L=0.15 W=6.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -50 0 0 {name=l5 sig_type=std_logic lab=WKB}
