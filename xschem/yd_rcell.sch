v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {yd_rcell: replica cell of the replica column} 20 -340 0 0 0.4 0.4 {}
T {yd_cell with QB (x2's OUT and x1's IN) tied to VDD: Q holds 0, and the BL-side access device
discharges the replica bitline while WL is high. The sleep devices stay on WK, so the
replica follows the mode. The device sizes and their reasons are in yd_half.} 20 -290 0 0 0.2 0.2 {}
N 20 -40 80 -40 {lab=BL}
N 720 -40 780 -40 {lab=BLB}
N 20 -200 150 -200 {lab=WL}
N 150 -200 650 -200 {lab=WL}
N 150 -200 150 -140 {lab=WL}
N 650 -200 650 -140 {lab=WL}
N 20 -170 220 -170 {lab=VDD}
N 220 -170 420 -170 {lab=VDD}
N 420 -170 580 -170 {lab=VDD}
N 220 -170 220 -140 {lab=VDD}
N 580 -170 580 -140 {lab=VDD}
N 420 -170 420 -40 {lab=VDD}
N 20 170 220 170 {lab=VSS}
N 220 170 580 170 {lab=VSS}
N 220 140 220 170 {lab=VSS}
N 580 140 580 170 {lab=VSS}
N 60 50 80 50 {lab=WK}
N 60 50 60 220 {lab=WK}
N 20 220 60 220 {lab=WK}
N 60 220 740 220 {lab=WK}
N 740 50 740 220 {lab=WK}
N 720 50 740 50 {lab=WK}
N 320 -40 380 -40 {lab=Q}
N 380 -40 380 20 {lab=Q}
N 380 20 420 20 {lab=Q}
N 420 20 460 20 {lab=Q}
N 460 -10 460 20 {lab=Q}
N 460 -10 480 -10 {lab=Q}
N 420 -40 480 -40 {lab=VDD}
N 420 -40 420 -10 {lab=VDD}
N 350 -10 420 -10 {lab=VDD}
N 320 -10 350 -10 {lab=VDD}
C {devices/iopin.sym} 20 -40 0 1 {name=p1 lab=BL}
C {devices/iopin.sym} 780 -40 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} 20 -200 0 1 {name=p3 lab=WL}
C {devices/iopin.sym} 20 220 0 1 {name=p4 lab=WK}
C {devices/iopin.sym} 20 -170 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} 20 170 0 1 {name=p6 lab=VSS}
C {yd_half.sym} 200 0 0 1 {name=x1}
C {yd_half.sym} 600 0 0 0 {name=x2}
C {devices/lab_wire.sym} 420 20 0 1 {name=l1 sig_type=std_logic lab=Q}
