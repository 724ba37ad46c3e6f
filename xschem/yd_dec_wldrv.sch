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
T {yd_dec_wldrv: WL = PA & PB. NAND2 then inverter, sized for about 80 fF of word line.} -200 -520 0 0 0.4 0.4 {}
T {NAND2 pull-ups 1.5/0.15: drive the
inverter's 8 um of gate (about 12 fF)
in about 50 ps; hvt not needed here} 120 -460 0 0 0.25 0.25 {}
T {NAND2 stack 2 x 2.0/0.15:
series pair, so twice the width
of one pull-up for a like edge} 260 -60 0 0 0.25 0.25 {}
T {WL pull-up 5.0/0.15: the far-end
10-90% rise of about 80 fF within
0.3 ns at sf, 1.62 V, -40 C} 560 -460 0 0 0.25 0.25 {}
T {WL pull-down 3.0/0.15: holds an
unselected WL low against the cell's
coupling; its fall sets how soon
precharge may start (ff, 125 C)} 660 -60 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=PA}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=PB}
C {devices/iopin.sym} -200 -320 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l1 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l4 sig_type=std_logic lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP2 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l5 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l8 sig_type=std_logic lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN1 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l9 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l10 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l12 sig_type=std_logic lab=NM}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN2 L=0.15 W=2.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l13 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 220 70 0 1 {name=l14 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 220 100 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 130 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPI L=0.15 W=5.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l17 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l20 sig_type=std_logic lab=WL}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MNI L=0.15 W=3.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l21 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l22 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l24 sig_type=std_logic lab=VSS}
