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
T {yd_dec_dly2: OUT = EN & IN} 40 -480 0 0 0.4 0.4 {}
T {NAND2 to X, then NOR2 of X and ENB} 40 -430 0 0 0.25 0.25 {}
T {NAND2: pull-ups 0.42/0.15, stack 2 x 0.42/0.15:
minimum devices; a stage is a small step of delay,
so a tap is set finely by its stage count} 160 -330 0 0 0.2 0.2 {}
T {NOR2: stacked pull-ups 2 x 0.84/0.15 (twice
the width, series pair), pull-downs 0.42/0.15} 900 -120 0 0 0.2 0.2 {}
N 200 -130 200 -100 {lab=X}
N 340 -130 340 -100 {lab=X}
N 200 -100 340 -100 {lab=X}
N 200 -100 200 -70 {lab=X}
N 340 -100 420 -100 {lab=X}
N 420 -100 420 -10 {lab=X}
N 420 -10 460 -10 {lab=X}
N 460 -60 460 -10 {lab=X}
N 460 -10 460 40 {lab=X}
N 200 -10 200 30 {lab=NM}
N 40 -100 160 -100 {lab=IN}
N 160 -160 160 -100 {lab=IN}
N 160 -100 160 -40 {lab=IN}
N 40 60 100 60 {lab=EN}
N 100 60 160 60 {lab=EN}
N 100 -220 100 60 {lab=EN}
N 100 -220 280 -220 {lab=EN}
N 280 -220 280 -160 {lab=EN}
N 280 -160 300 -160 {lab=EN}
N 500 -130 500 -90 {lab=PM}
N 500 -30 500 -10 {lab=OUT}
N 500 -10 500 10 {lab=OUT}
N 500 -10 680 -10 {lab=OUT}
N 680 -10 680 10 {lab=OUT}
N 680 -10 840 -10 {lab=OUT}
N 440 -160 460 -160 {lab=ENB}
N 440 -240 440 -160 {lab=ENB}
N 440 -240 760 -240 {lab=ENB}
N 760 -240 840 -240 {lab=ENB}
N 760 -240 760 40 {lab=ENB}
N 720 40 760 40 {lab=ENB}
N 200 -190 340 -190 {lab=VDD}
N 340 -190 500 -190 {lab=VDD}
N 500 -190 840 -190 {lab=VDD}
N 200 90 200 120 {lab=VSS}
N 500 70 500 120 {lab=VSS}
N 680 70 680 120 {lab=VSS}
N 200 120 500 120 {lab=VSS}
N 500 120 680 120 {lab=VSS}
N 680 120 840 120 {lab=VSS}
C {devices/iopin.sym} 40 -100 0 1 {name=p1 lab=IN}
C {devices/iopin.sym} 40 60 0 1 {name=p2 lab=EN}
C {devices/iopin.sym} 840 -240 0 0 {name=p3 lab=ENB}
C {devices/iopin.sym} 840 -10 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} 840 -190 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 840 120 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 -160 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -160 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -40 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 60 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -160 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -60 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 40 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 40 0 1 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -160 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -160 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -40 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 40 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 40 0 0 {name=l8 sig_type=std_logic lab=VSS}
