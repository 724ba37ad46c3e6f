v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yd_sa_slice: latch sense amplifier on SBL/SBLB, own precharge, SAE-qualified SR output latch, Q driver (typed out by scripts/gen_periph_sch.py)} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=SAE}
C {devices/iopin.sym} 120 -100 0 0 {name=p2 lab=PRE_N}
C {devices/iopin.sym} 240 -100 0 0 {name=p3 lab=SBL}
C {devices/iopin.sym} 360 -100 0 0 {name=p4 lab=SBLB}
C {devices/iopin.sym} 480 -100 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} 600 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 720 -100 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN1 W=1.5 L=0.3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 1 {name=l1 sig_type=std_logic lab=SBLB}
C {devices/lab_pin.sym} 120 100 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 70 0 0 {name=l3 sig_type=std_logic lab=SBL}
C {devices/lab_pin.sym} 120 130 0 0 {name=l4 sig_type=std_logic lab=TAIL}
T {latch NMOS: W*L = 0.45 um2 for about 15 mV offset sigma} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN2 W=1.5 L=0.3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 100 0 1 {name=l5 sig_type=std_logic lab=SBL}
C {devices/lab_pin.sym} 520 100 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 70 0 0 {name=l7 sig_type=std_logic lab=SBLB}
C {devices/lab_pin.sym} 520 130 0 0 {name=l8 sig_type=std_logic lab=TAIL}
T {latch NMOS: matched to MN1} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MP1 W=0.84 L=0.3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 1 {name=l9 sig_type=std_logic lab=SBLB}
C {devices/lab_pin.sym} 920 100 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 70 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 130 0 0 {name=l12 sig_type=std_logic lab=SBL}
T {latch PMOS: restores the high side, long L for matching} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MP2 W=0.84 L=0.3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l13 sig_type=std_logic lab=SBL}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l16 sig_type=std_logic lab=SBLB}
T {latch PMOS: matched to MP1} 1360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MNT W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 100 0 1 {name=l17 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {tail: on at SAE, wider than the pair for fast resolution} 1760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MPP1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 100 0 1 {name=l21 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l24 sig_type=std_logic lab=SBL}
T {SA node precharge: about 10 fF, restored well inside the low phase} 2160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MPP2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 400 0 1 {name=l25 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 120 400 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 370 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 430 0 0 {name=l28 sig_type=std_logic lab=SBLB}
T {SA node precharge: same as MPP1} 160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MPPE W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 400 0 1 {name=l29 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 520 400 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 370 0 0 {name=l31 sig_type=std_logic lab=SBLB}
C {devices/lab_pin.sym} 520 430 0 0 {name=l32 sig_type=std_logic lab=SBL}
T {SA node equaliser} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPI1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 400 0 1 {name=l33 sig_type=std_logic lab=SBL}
C {devices/lab_pin.sym} 920 400 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 370 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 430 0 0 {name=l36 sig_type=std_logic lab=SN}
T {SN = not SBL: weak PMOS puts the threshold below VDD/2} 960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MNI1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l37 sig_type=std_logic lab=SBL}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l39 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {detect inverter NMOS} 1360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=MPI2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 400 0 1 {name=l41 sig_type=std_logic lab=SBLB}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l44 sig_type=std_logic lab=SBN}
T {SBN = not SBLB: same as MPI1} 1760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MNI2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 400 0 1 {name=l45 sig_type=std_logic lab=SBLB}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l47 sig_type=std_logic lab=SBN}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {detect inverter NMOS} 2160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MPS1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 700 0 1 {name=l49 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 120 700 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 670 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 730 0 0 {name=l52 sig_type=std_logic lab=SETN}
T {set gate: high (inactive) whenever SAE is low} 160 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=MPS2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 700 0 1 {name=l53 sig_type=std_logic lab=SBN}
C {devices/lab_pin.sym} 520 700 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 670 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 730 0 0 {name=l56 sig_type=std_logic lab=SETN}
T {set gate PMOS} 560 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MNS1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 700 0 1 {name=l57 sig_type=std_logic lab=SBN}
C {devices/lab_pin.sym} 920 700 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 670 0 0 {name=l59 sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 920 730 0 0 {name=l60 sig_type=std_logic lab=XS}
T {set gate NMOS stack: twice the width for the series pair} 960 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MNS2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 700 0 1 {name=l61 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 670 0 0 {name=l63 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {set gate NMOS, SAE qualifies} 1360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 700 0 0 {name=MPR1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 700 0 1 {name=l65 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1720 700 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l68 sig_type=std_logic lab=RSTN}
T {reset gate: high (inactive) whenever SAE is low} 1760 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 700 0 0 {name=MPR2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 700 0 1 {name=l69 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l72 sig_type=std_logic lab=RSTN}
T {reset gate PMOS} 2160 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MNR1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l73 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 970 0 0 {name=l75 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l76 sig_type=std_logic lab=XR}
T {reset gate NMOS stack} 160 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MNR2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1000 0 1 {name=l77 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 970 0 0 {name=l79 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {reset gate NMOS, SAE qualifies} 560 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MPL1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1000 0 1 {name=l81 sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 970 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l84 sig_type=std_logic lab=QI}
T {output latch (NAND SR): holds Q through writes and precharge} 960 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MPL2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1000 0 1 {name=l85 sig_type=std_logic lab=QBI}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 970 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 1030 0 0 {name=l88 sig_type=std_logic lab=QI}
T {output latch PMOS} 1360 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1000 0 0 {name=MNL1 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1000 0 1 {name=l89 sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 970 0 0 {name=l91 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 1720 1030 0 0 {name=l92 sig_type=std_logic lab=XL1}
T {output latch NMOS stack} 1760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MNL2 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1000 0 1 {name=l93 sig_type=std_logic lab=QBI}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l95 sig_type=std_logic lab=XL1}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {output latch NMOS stack} 2160 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MPL3 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1300 0 1 {name=l97 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 120 1300 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l100 sig_type=std_logic lab=QBI}
T {output latch PMOS} 160 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1300 0 0 {name=MPL4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1300 0 1 {name=l101 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l104 sig_type=std_logic lab=QBI}
T {output latch PMOS} 560 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MNL3 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1300 0 1 {name=l105 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l107 sig_type=std_logic lab=QBI}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l108 sig_type=std_logic lab=XL2}
T {output latch NMOS stack} 960 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=MNL4 W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1300 0 1 {name=l109 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 1320 1300 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 1270 0 0 {name=l111 sig_type=std_logic lab=XL2}
C {devices/lab_pin.sym} 1320 1330 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {output latch NMOS stack} 1360 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1300 0 0 {name=MPQ W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1300 0 1 {name=l113 sig_type=std_logic lab=QBI}
C {devices/lab_pin.sym} 1720 1300 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 1270 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 1330 0 0 {name=l116 sig_type=std_logic lab=Q}
T {Q driver: four inv_2 inputs (about 18 fF) plus a pin, about 0.1 ns edges} 1760 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=MNQ W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1300 0 1 {name=l117 sig_type=std_logic lab=QBI}
C {devices/lab_pin.sym} 2120 1300 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l119 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {Q driver NMOS: half the PMOS width for equal edges} 2160 1340 0 0 0.2 0.2 {}
