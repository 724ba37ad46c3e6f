v {xschem version=3.4.5 file_version=1.2
* yellow-doze delay stage: one gated pair of the decoder's delay chains.
* OUT = IN & EN after a NAND2 and a NOR2 delay; ENB must be the complement of EN.
* With EN low the NAND output is forced high and, through ENB, the NOR output low, so every
* stage of a chain built from these resets within about two gate delays of EN falling,
* whatever the state of the stage before it (a plain inverter chain would hold its taps).
* Hand-written.
}
G {}
K {}
V {}
S {}
E {}
T {yd_dec_dly2: OUT = EN & IN (NAND2 -> X, NOR2 with ENB -> OUT)} -200 -520 0 0 0.4 0.4 {}
T {NAND2: pull-ups 0.42/0.15, stack 2 x 0.42/0.15:
minimum devices; a stage is a small step of delay,
so a tap is set finely by its stage count} 100 -470 0 0 0.25 0.25 {}
T {NOR2: stacked pull-ups 2 x 0.84/0.15 (twice
the width, series pair), pull-downs 0.42/0.15} 700 -470 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=EN}
C {devices/iopin.sym} -200 -320 0 0 {name=p3 lab=ENB}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l4 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l8 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l9 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l10 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l12 sig_type=std_logic lab=NM}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l13 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 70 0 1 {name=l14 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 220 100 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 130 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l17 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l20 sig_type=std_logic lab=PM}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l21 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l22 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l24 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l25 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l26 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l29 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l30 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l32 sig_type=std_logic lab=VSS}
