v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yd_pre_col: precharge and equaliser of one bitline pair} 0 -360 0 0 0.4 0.4 {}
T {PRE_N low: on} 0 -310 0 0 0.25 0.25 {}
T {MPU1, MPU2 1.0/0.15: restore 30 fF of bitline
from 0 V to within 20 mV of VDD in less than
1.5 ns at ss_cold} 640 -200 0 0 0.2 0.2 {}
T {MPEQ 0.6/0.15: the equaliser shares charge
from the high line first, so it is smaller
than the pull-ups} 640 -100 0 0 0.2 0.2 {}
N 0 -200 100 -200 {lab=VDD}
N 100 -200 500 -200 {lab=VDD}
N 100 -200 100 -170 {lab=VDD}
N 500 -200 500 -170 {lab=VDD}
N 100 -110 100 -40 {lab=BL}
N 100 -40 100 60 {lab=BL}
N 100 -40 270 -40 {lab=BL}
N 500 -110 500 -40 {lab=BLB}
N 500 -40 500 60 {lab=BLB}
N 330 -40 500 -40 {lab=BLB}
N 0 -90 60 -90 {lab=PRE_N}
N 60 -90 300 -90 {lab=PRE_N}
N 300 -90 540 -90 {lab=PRE_N}
N 60 -140 60 -90 {lab=PRE_N}
N 540 -140 540 -90 {lab=PRE_N}
N 300 -90 300 -80 {lab=PRE_N}
N 300 -40 300 -10 {lab=VDD}
C {devices/iopin.sym} 100 60 1 0 {name=p1 lab=BL}
C {devices/iopin.sym} 500 60 1 0 {name=p2 lab=BLB}
C {devices/iopin.sym} 0 -90 0 1 {name=p3 lab=PRE_N}
C {devices/iopin.sym} 0 -200 0 1 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 80 -140 0 0 {name=MPU1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -140 0 1 {name=MPU2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 1 0 {name=MPEQ W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -140 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -10 3 0 {name=l3 sig_type=std_logic lab=VDD}
