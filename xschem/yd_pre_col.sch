v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yd_pre_col: precharge and equaliser of one bitline pair, PRE_N low = on (typed out by scripts/gen_periph_sch.py)} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 120 -100 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} 240 -100 0 0 {name=p3 lab=PRE_N}
C {devices/iopin.sym} 360 -100 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPU1 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 1 {name=l1 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 120 100 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 70 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 130 0 0 {name=l4 sig_type=std_logic lab=BL}
T {pull-up BL: restores 30 fF from 0 V to 20 mV of VDD in < 1.5 ns at ss_cold} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MPU2 W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 100 0 1 {name=l5 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 520 100 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 70 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 130 0 0 {name=l8 sig_type=std_logic lab=BLB}
T {pull-up BLB: same as MPU1} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MPEQ W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 1 {name=l9 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 920 100 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 70 0 0 {name=l11 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 920 130 0 0 {name=l12 sig_type=std_logic lab=BL}
T {equaliser: shares charge from the high line first; smaller than the pull-ups} 960 140 0 0 0.2 0.2 {}
