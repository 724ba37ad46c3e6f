v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yd_sa_slice: sense amplifier of one bit} -40 -560 0 0 0.4 0.4 {}
T {Latch on SBL/SBLB with its own precharge, SAE-qualified set and reset, NAND SR output latch, Q driver; only the detect inverters are on VDDP} -40 -510 0 0 0.25 0.25 {}
T {MP1, MP2 0.84/0.3: latch PMOS, restore
the high side; long L for matching} -40 200 0 0 0.2 0.2 {}
T {MPP1, MPP2 0.84/0.15: SA node precharge,
about 10 fF, restored well inside the
low phase. MPPE 0.42/0.15: equaliser} -40 260 0 0 0.2 0.2 {}
T {MN1, MN2 1.5/0.3: latch NMOS,
W*L = 0.45 um2 for about
15 mV offset sigma} 520 -40 0 0 0.2 0.2 {}
T {MNT 2.0/0.15: tail, on at SAE,
wider than the pair for fast
resolution} 380 160 0 0 0.2 0.2 {}
T {MPI1, MPI2 0.42/0.15, MNI1, MNI2 0.84/0.15:
detect inverters; the weak PMOS puts the
threshold below VDD/2, so the common-mode
dip at SAE does not trip them. On the switched
VDDP: in standby SBL, SBLB stay precharged,
so the NMOS holds each output low} 820 -470 0 0 0.2 0.2 {}
T {MPR1, MPR2, MPS1, MPS2 0.42/0.15; stacks
MNR1, MNR2, MNS1, MNS2 0.84/0.15, twice the
width for the series pair: RSTN and SETN
stay high (inactive) whenever SAE is low} 1080 -470 0 0 0.2 0.2 {}
T {MPL1, MPL3 hvt 0.64/0.15, MPL2, MPL4 hvt
0.42/0.15, MNL1-MNL4 0.84/0.15: NAND SR output
latch, holds Q through writes, precharge and
standby. High-threshold PMOS, because the latch
is always on and one side leaks with VDD across
it (a standard 0.42 um PMOS leaks about 42 nA at
ff_hot); the set and reset ones wider for speed} 1400 -470 0 0 0.2 0.2 {}
T {MPQ hvt 3.0/0.15: four inv_2 inputs (about
18 fF) plus a pin, about 0.1 ns edges; high
threshold because it is off with Q low through
standby (a standard 2 um PMOS leaks about 280 nA
at ff_hot), wider for the same drive.
MNQ 1.0/0.15: equal edges} 1820 -470 0 0 0.2 0.2 {}
N -40 -400 40 -400 {lab=PRE_N}
N 40 -400 330 -400 {lab=PRE_N}
N 330 -400 620 -400 {lab=PRE_N}
N 40 -400 40 -260 {lab=PRE_N}
N 330 -400 330 -240 {lab=PRE_N}
N 620 -400 620 -260 {lab=PRE_N}
N -40 -320 80 -320 {lab=VDD}
N 80 -320 200 -320 {lab=VDD}
N 200 -320 460 -320 {lab=VDD}
N 460 -320 580 -320 {lab=VDD}
N 80 -320 80 -290 {lab=VDD}
N 200 -320 200 -290 {lab=VDD}
N 460 -320 460 -290 {lab=VDD}
N 580 -320 580 -290 {lab=VDD}
N 200 -230 200 -200 {lab=SBL}
N 200 -200 200 -130 {lab=SBL}
N 200 -130 200 -100 {lab=SBL}
N 200 -100 200 -50 {lab=SBL}
N 200 -200 300 -200 {lab=SBL}
N 80 -230 80 -130 {lab=SBL}
N -40 -130 80 -130 {lab=SBL}
N 80 -130 200 -130 {lab=SBL}
N 200 -100 500 -100 {lab=SBL}
N 460 -230 460 -200 {lab=SBLB}
N 460 -200 460 -110 {lab=SBLB}
N 460 -110 460 -80 {lab=SBLB}
N 460 -80 460 -50 {lab=SBLB}
N 360 -200 460 -200 {lab=SBLB}
N 580 -230 580 -110 {lab=SBLB}
N 460 -110 580 -110 {lab=SBLB}
N 580 -110 720 -110 {lab=SBLB}
N 160 -80 460 -80 {lab=SBLB}
N 160 -260 160 -80 {lab=SBLB}
N 160 -80 160 -20 {lab=SBLB}
N 500 -260 500 -100 {lab=SBL}
N 500 -100 500 -20 {lab=SBL}
N 200 10 200 20 {lab=TAIL}
N 460 10 460 20 {lab=TAIL}
N 200 20 330 20 {lab=TAIL}
N 330 20 460 20 {lab=TAIL}
N 330 20 330 40 {lab=TAIL}
N -40 70 290 70 {lab=SAE}
N -40 130 330 130 {lab=VSS}
N 330 100 330 130 {lab=VSS}
N 840 -140 880 -140 {lab=SBL}
N 880 -200 880 -140 {lab=SBL}
N 880 -140 880 -80 {lab=SBL}
N 920 -170 920 -140 {lab=SN}
N 920 -140 920 -110 {lab=SN}
N 920 -140 1060 -140 {lab=SN}
N 1060 -200 1060 -140 {lab=SN}
N 1060 -140 1060 -80 {lab=SN}
N 1100 -170 1100 -140 {lab=RSTN}
N 1100 -140 1100 -110 {lab=RSTN}
N 1100 -140 1260 -140 {lab=RSTN}
N 1260 -170 1260 -140 {lab=RSTN}
N 1260 -140 1360 -140 {lab=RSTN}
N 1360 -200 1360 -140 {lab=RSTN}
N 1360 -140 1360 -80 {lab=RSTN}
N 1100 -50 1100 -10 {lab=XR}
N 1400 -170 1400 -140 {lab=QBI}
N 1400 -140 1400 -110 {lab=QBI}
N 1400 -140 1560 -140 {lab=QBI}
N 1560 -170 1560 -140 {lab=QBI}
N 1560 -140 1680 -140 {lab=QBI}
N 1680 -140 1720 -140 {lab=QBI}
N 1720 -200 1720 -140 {lab=QBI}
N 1720 -140 1720 -80 {lab=QBI}
N 1680 -140 1680 440 {lab=QBI}
N 1600 440 1680 440 {lab=QBI}
N 1600 220 1600 440 {lab=QBI}
N 1440 440 1600 440 {lab=QBI}
N 1400 -50 1400 -10 {lab=XL2}
N 1600 -200 1600 20 {lab=QI}
N 1440 20 1600 20 {lab=QI}
N 1600 20 1640 20 {lab=QI}
N 1640 20 1640 280 {lab=QI}
N 1560 280 1640 280 {lab=QI}
N 1760 -170 1760 -140 {lab=Q}
N 1760 -140 1760 -110 {lab=Q}
N 1760 -140 1880 -140 {lab=Q}
N 860 -260 920 -260 {lab=VDD}
N 920 -260 1100 -260 {lab=VDD}
N 1100 -260 1260 -260 {lab=VDD}
N 1260 -260 1400 -260 {lab=VDD}
N 1400 -260 1560 -260 {lab=VDD}
N 1560 -260 1760 -260 {lab=VDD}
N 1100 -260 1100 -230 {lab=VDD}
N 1260 -260 1260 -230 {lab=VDD}
N 1400 -260 1400 -230 {lab=VDD}
N 1560 -260 1560 -230 {lab=VDD}
N 1760 -260 1760 -230 {lab=VDD}
N 860 90 920 90 {lab=VSS}
N 920 90 1100 90 {lab=VSS}
N 1100 90 1400 90 {lab=VSS}
N 1400 90 1760 90 {lab=VSS}
N 920 -50 920 90 {lab=VSS}
N 1100 50 1100 90 {lab=VSS}
N 1400 50 1400 90 {lab=VSS}
N 1760 -50 1760 90 {lab=VSS}
N 840 280 880 280 {lab=SBLB}
N 880 220 880 280 {lab=SBLB}
N 880 280 880 340 {lab=SBLB}
N 920 250 920 280 {lab=SBN}
N 920 280 920 310 {lab=SBN}
N 920 280 1060 280 {lab=SBN}
N 1060 220 1060 280 {lab=SBN}
N 1060 280 1060 340 {lab=SBN}
N 1100 250 1100 280 {lab=SETN}
N 1100 280 1100 310 {lab=SETN}
N 1100 280 1260 280 {lab=SETN}
N 1260 250 1260 280 {lab=SETN}
N 1260 280 1360 280 {lab=SETN}
N 1360 220 1360 280 {lab=SETN}
N 1360 280 1360 340 {lab=SETN}
N 1100 370 1100 410 {lab=XS}
N 1400 250 1400 280 {lab=QI}
N 1400 280 1400 310 {lab=QI}
N 1400 280 1560 280 {lab=QI}
N 1560 250 1560 280 {lab=QI}
N 1400 370 1400 410 {lab=XL1}
N 860 160 920 160 {lab=VDD}
N 920 160 1100 160 {lab=VDD}
N 1100 160 1260 160 {lab=VDD}
N 1260 160 1400 160 {lab=VDD}
N 1400 160 1560 160 {lab=VDD}
N 1100 160 1100 190 {lab=VDD}
N 1260 160 1260 190 {lab=VDD}
N 1400 160 1400 190 {lab=VDD}
N 1560 160 1560 190 {lab=VDD}
N 860 510 920 510 {lab=VSS}
N 920 510 1100 510 {lab=VSS}
N 1100 510 1400 510 {lab=VSS}
N 920 370 920 510 {lab=VSS}
N 1100 470 1100 510 {lab=VSS}
N 1400 470 1400 510 {lab=VSS}
C {devices/iopin.sym} -40 70 0 1 {name=p1 lab=SAE}
C {devices/iopin.sym} -40 -400 0 1 {name=p2 lab=PRE_N}
C {devices/iopin.sym} -40 -130 0 1 {name=p3 lab=SBL}
C {devices/iopin.sym} 720 -110 0 0 {name=p4 lab=SBLB}
C {devices/iopin.sym} 1880 -140 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} -40 -320 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -40 130 0 1 {name=p7 lab=VSS}
C {devices/iopin.sym} -40 -460 0 1 {name=p8 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 180 -20 0 0 {name=MN1 W=1.5 L=0.3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -20 0 1 {name=MN2 W=1.5 L=0.3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -260 0 0 {name=MP1 W=0.84 L=0.3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -260 0 1 {name=MP2 W=0.84 L=0.3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 310 70 0 0 {name=MNT W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 60 -260 0 0 {name=MPP1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 1 {name=MPP2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 330 -220 1 0 {name=MPPE W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MPI1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=MNI1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=MPI2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 340 0 0 {name=MNI2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 220 0 1 {name=MPS1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=MPS2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 340 0 0 {name=MNS1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 440 0 1 {name=MNS2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -200 0 1 {name=MPR1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -200 0 0 {name=MPR2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -80 0 0 {name=MNR1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 20 0 1 {name=MNR2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 220 0 0 {name=MPL1 W=0.64 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1580 220 0 1 {name=MPL2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 340 0 0 {name=MNL1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 440 0 1 {name=MNL2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 -200 0 0 {name=MPL3 W=0.64 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1580 -200 0 1 {name=MPL4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -80 0 0 {name=MNL3 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 20 0 1 {name=MNL4 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1740 -200 0 0 {name=MPQ W=3.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -80 0 0 {name=MNQ W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -260 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -260 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -260 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 330 -200 3 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -20 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -20 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 330 70 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l9 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l92 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 220 0 1 {name=l11 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 920 190 0 1 {name=l93 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 920 340 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 -200 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -80 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l17 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1140 20 0 1 {name=l18 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 340 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l23 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1140 440 0 1 {name=l24 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1400 -200 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 -200 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -80 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 220 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 220 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 340 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 440 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 -200 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 -80 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 -140 0 0 {name=l35 sig_type=std_logic lab=SBL}
C {devices/lab_pin.sym} 840 280 0 0 {name=l36 sig_type=std_logic lab=SBLB}
C {devices/lab_pin.sym} 860 -260 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 90 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 160 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 510 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1460 -140 0 0 {name=l41 sig_type=std_logic lab=QBI}
C {devices/lab_wire.sym} 1460 280 0 0 {name=l42 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 1260 -170 0 0 {name=l90 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l91 sig_type=std_logic lab=SETN}
