v {xschem version=3.4.5 file_version=1.2
* yellow-doze word-line driver: WL = PA & PB (a NAND2 of the two predecode lines, then an inverter).
* PA carries WLEN (row-group predecode gated by WLEN), PB is the ungated A3..A2 predecode.
* Load: 16 cells x 2 access NMOS 0.6/0.25 plus 138 um of metal 1 (29 fF extracted), about 80 fF.
* Hand-written.
}
G {}
K {}
V {}
S {}
E {}
T {yd_dec_wldrv: WL = PA & PB} 40 -480 0 0 0.4 0.4 {}
T {NAND2 then inverter, sized for about 80 fF of word line} 40 -430 0 0 0.25 0.25 {}
T {NAND2 pull-ups 1.5/0.15: drive the
inverter's 8 um of gate (about 12 fF)
in about 50 ps; hvt not needed here} 160 -310 0 0 0.2 0.2 {}
T {NAND2 stack 2 x 2.0/0.15:
series pair, so twice the width
of one pull-up for a like edge} 240 150 0 0 0.2 0.2 {}
T {WL pull-up 5.0/0.15: the far-end
10-90% rise of about 80 fF within
0.3 ns at sf, 1.62 V, -40 C} 700 -200 0 0 0.2 0.2 {}
T {WL pull-down 3.0/0.15: holds an
unselected WL low against the cell's
coupling; its fall sets how soon
precharge may start (ff, 125 C)} 700 -70 0 0 0.2 0.2 {}
N 200 -130 200 -100 {lab=NB}
N 340 -130 340 -100 {lab=NB}
N 200 -100 340 -100 {lab=NB}
N 200 -100 200 -70 {lab=NB}
N 340 -100 460 -100 {lab=NB}
N 460 -160 460 -100 {lab=NB}
N 460 -100 460 -40 {lab=NB}
N 200 -10 200 30 {lab=NM}
N 40 -100 160 -100 {lab=PA}
N 160 -160 160 -100 {lab=PA}
N 160 -100 160 -40 {lab=PA}
N 40 60 100 60 {lab=PB}
N 100 60 160 60 {lab=PB}
N 100 -220 100 60 {lab=PB}
N 100 -220 280 -220 {lab=PB}
N 280 -220 280 -160 {lab=PB}
N 280 -160 300 -160 {lab=PB}
N 200 -190 340 -190 {lab=VDD}
N 340 -190 500 -190 {lab=VDD}
N 500 -190 620 -190 {lab=VDD}
N 500 -130 500 -100 {lab=WL}
N 500 -100 500 -70 {lab=WL}
N 500 -100 620 -100 {lab=WL}
N 200 90 200 120 {lab=VSS}
N 500 -10 500 120 {lab=VSS}
N 200 120 500 120 {lab=VSS}
N 500 120 620 120 {lab=VSS}
C {devices/iopin.sym} 40 -100 0 1 {name=p1 lab=PA}
C {devices/iopin.sym} 40 60 0 1 {name=p2 lab=PB}
C {devices/iopin.sym} 620 -100 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 620 -190 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 620 120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 -160 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -160 0 0 {name=MP2 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -40 0 0 {name=MN1 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 60 0 0 {name=MN2 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -160 0 0 {name=MPI L=0.15 W=5.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -40 0 0 {name=MNI L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -160 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -160 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -40 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l6 sig_type=std_logic lab=VSS}
