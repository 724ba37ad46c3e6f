v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yd_pwr: header of the switched rail VDDP, its gate driver and the rail detector} -120 -420 0 0 0.4 0.4 {}
T {MPA hvt 2.0/0.15, MNA 1.0/0.15; MPB hvt 8.0/0.15,
MNB 4.0/0.15: the gate of MH (about 2 pF) falls in
about 0.5 ns at ss_cold; a faster edge would raise
the inrush at wake for little gain in the restore.
High-threshold PMOS: off and leaking least in standby} -120 -340 0 0 0.22 0.22 {}
T {MH[49:0] hvt 50 x 20/0.15 (1000 um): active drop at ss_cold
within the access budget. Fingers of 20 um: the
off leakage per um of narrow fingers is several
times higher (22 nA for all 50 at ff_hot, 61 nA
at fs_hot). MD 1.0/0.15: holds VDDP at 0
in standby, so no switched net floats} 240 -340 0 0 0.22 0.22 {}
T {Rail detector, NOR of VDDP and PWR_N, then NOR
with PWR_N: RAIL_RDY is low whenever PWR_N is high.
MP2 lvt 2.0/0.35 (the least L of the lvt PMOS) against MN1 0.42/1.0: RDX falls
once VDDP is within about |Vtp| of VDD (about 0.75 VDD).
MP1, MP3 hvt gated by PWR_N: the pull-up stacks
are off in standby, so the detector draws
leakage only. MP3, MP4 hvt 2.0/0.15 for the
sequencer inputs on RAIL_RDY, MN2-MN4 0.42/0.15} 600 -420 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -40 0 0 {name=MPA W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNA W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -10 20 0 {lab=PWR_NB}
N 20 0 20 10 {lab=PWR_NB}
N -20 -40 -20 0 {lab=PWR_N}
N -20 0 -20 40 {lab=PWR_N}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 70 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 40 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 140 -40 0 0 {name=MPB W=8.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 40 0 0 {name=MNB W=4.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 -10 160 0 {lab=PWR_G}
N 160 0 160 10 {lab=PWR_G}
N 120 -40 120 0 {lab=PWR_NB}
N 120 0 120 40 {lab=PWR_NB}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -40 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 70 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 40 0 1 {name=l8 sig_type=std_logic lab=VSS}
N -100 0 -20 0 {lab=PWR_N}
N 20 0 120 0 {lab=PWR_NB}
N 160 0 280 0 {lab=PWR_G}
C {devices/lab_wire.sym} 220 0 0 0 {name=l90 sig_type=std_logic lab=PWR_G}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -40 0 0 {name=MH[49:0] W=20 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=MD W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 280 -40 280 0 {lab=PWR_G}
N 280 0 280 40 {lab=PWR_G}
N 320 -10 320 0 {lab=VDDP}
N 320 0 320 10 {lab=VDDP}
N 320 0 420 0 {lab=VDDP}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 70 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 40 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 -140 0 0 {name=MP1 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -60 0 0 {name=MP2 W=2.0 L=0.35 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 20 0 0 {name=MN1 W=0.42 L=1.0 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 20 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 640 -110 640 -90 {lab=RD1}
N 640 -30 640 -20 {lab=RDX}
N 640 -20 640 -10 {lab=RDX}
N 640 -20 760 -20 {lab=RDX}
N 760 -20 760 -10 {lab=RDX}
N 600 -60 600 -20 {lab=VDDP}
N 600 -20 600 20 {lab=VDDP}
N 560 -20 600 -20 {lab=VDDP}
C {devices/lab_pin.sym} 560 -20 0 0 {name=l13 sig_type=std_logic lab=VDDP}
C {devices/lab_pin.sym} 600 -140 0 0 {name=l14 sig_type=std_logic lab=PWR_N}
C {devices/lab_pin.sym} 720 20 0 0 {name=l15 sig_type=std_logic lab=PWR_N}
C {devices/lab_pin.sym} 640 -170 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -140 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 50 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 20 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 50 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 20 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 700 -20 0 0 {name=l91 sig_type=std_logic lab=RDX}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 920 -140 0 0 {name=MP3 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 920 -60 0 0 {name=MP4 W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 20 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 20 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 940 -110 940 -90 {lab=RD2}
N 940 -30 940 -20 {lab=RAIL_RDY}
N 940 -20 940 -10 {lab=RAIL_RDY}
N 940 -20 1060 -20 {lab=RAIL_RDY}
N 1060 -20 1060 -10 {lab=RAIL_RDY}
N 1060 -20 1140 -20 {lab=RAIL_RDY}
N 760 -20 860 -20 {lab=RDX}
N 900 -60 900 -20 {lab=RDX}
N 900 -20 900 20 {lab=RDX}
N 860 -20 900 -20 {lab=RDX}
C {devices/lab_pin.sym} 900 -140 0 0 {name=l23 sig_type=std_logic lab=PWR_N}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l24 sig_type=std_logic lab=PWR_N}
C {devices/lab_pin.sym} 940 -170 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 -140 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 -60 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 50 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 20 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 20 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -100 0 0 1 {name=p1 lab=PWR_N}
C {devices/iopin.sym} 420 0 0 0 {name=p2 lab=VDDP}
C {devices/iopin.sym} 1140 -20 0 0 {name=p3 lab=RAIL_RDY}
C {devices/iopin.sym} -100 -160 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -100 160 0 1 {name=p5 lab=VSS}
