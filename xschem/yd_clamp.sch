v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yd_clamp: holds a switched driver's output low while ISO is high} -120 -200 0 0 0.4 0.4 {}
T {MN 0.42/0.15: holds the net against leakage only,
since its driver is already low when ISO rises;
adds about 1 fF to the net} -120 -140 0 0 0.22 0.22 {}
N -80 0 -20 0 {lab=ISO}
N 20 -80 20 -30 {lab=NET}
N 20 30 20 80 {lab=VSS}
C {devices/iopin.sym} 20 -80 0 0 {name=p1 lab=NET}
C {devices/iopin.sym} -80 0 0 1 {name=p2 lab=ISO}
C {devices/iopin.sym} 20 80 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
