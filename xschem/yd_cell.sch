v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {yd_cell: sleepy-stack 10T SRAM cell, two yd_half instances.
Ports, in this order: BL BLB WL WK VDD VSS.
Q (BL side) holds the bit; QB is its complement. WK high = sleep devices on (fast mode);
WK low = low-leakage mode and standby. Device sizes and their reasons are in yd_half.sch.
Built from two halves so that the bench snm can open the loop and give each half
its own mismatch draw.} 0 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -360 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 0 -330 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} 0 -300 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 0 -270 0 0 {name=p4 lab=WK}
C {devices/iopin.sym} 0 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -210 0 0 {name=p6 lab=VSS}
C {yd_half.sym} 400 -250 0 0 {name=x1}
C {devices/lab_pin.sym} 280 -310 0 0 {name=l1 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l2 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l3 sig_type=std_logic lab=WK}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l4 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 520 -310 2 0 {name=l5 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 520 -250 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -220 2 0 {name=l7 sig_type=std_logic lab=VSS}
T {x1: the Q half (storage node Q, access to BL)} 300 -360 0 0 0.2 0.2 {}
C {yd_half.sym} 400 -50 0 0 {name=x2}
C {devices/lab_pin.sym} 280 -110 0 0 {name=l8 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l9 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l10 sig_type=std_logic lab=WK}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l11 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 520 -110 2 0 {name=l12 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 520 -50 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -20 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {x2: the QB half (storage node QB, access to BLB)} 300 -160 0 0 0.2 0.2 {}
