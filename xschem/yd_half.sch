v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {yd_half: one inverter of the sleepy-stack 10T cell (yd_cell) with its access device.
Ports, in this order: BL WL WK IN OUT VDD VSS.
OUT is the storage node, IN the opposite node; yd_cell joins two halves
(Q on the BL side holds the bit). The bench snm opens the loop between them.
Pull-down: Na (top, drain at OUT) over Nb (bottom, source at VSS), both gated by IN;
sleep device S across Nb (node MID to VSS, gate WK): WK high = fast mode,
WK low = low-leakage mode and standby. Sizes in um (W/L).} 0 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -460 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 0 -430 0 0 {name=p2 lab=WL}
C {devices/iopin.sym} 0 -400 0 0 {name=p3 lab=WK}
C {devices/iopin.sym} 0 -370 0 0 {name=p4 lab=IN}
C {devices/iopin.sym} 0 -340 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} 0 -310 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -400 0 0 {name=MP W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 -430 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -370 2 0 {name=l3 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 -400 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {P 0.42/0.25 pfet_01v8_hvt: the off pull-up leaks beside the stack in both states, so it
sets the standby reduction (R6). ff_hot, one-cell sweep (scratch, schematic): hvt at L 0.15
leaks 0.197 nA, at L 0.25 0.018 nA (cell reduction 56% -> 71%). Minimum width, weak: writes easily.} 480 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 0 {name=MNA W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 -290 2 0 {name=l6 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 -230 2 0 {name=l7 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 420 -260 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {Na 2.0/0.15: top device twice as wide as Nb (R6): in sleep the off stack's MID settles
near 93 mV at ff_hot, so Na sees negative Vgs and body effect. benches/blocks/cell_leak.sp,
ff_hot, schematic: cell 0.646 nA released, 0.183 nA asleep (72% less). Na = Nb = 1.0 gives
50% (0.316 -> 0.159 nA): the wide Na raises the ratio mostly through the released current;
it also sets the read cell ratio (read SNM) and read current.} 480 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=MNB W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l9 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 -150 2 0 {name=l10 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 420 -90 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -120 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {Nb 1.0/0.15: bottom device, half of Na so that MID rises in sleep; its width hardly moves
the sleep leakage (S beside it); at 1.0 the low-leakage read (no S) still holds the 0 node
low: its read SNM is 1-12% above fast mode's at every corner (bench snm, nominal).} 480 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 20 0 0 {name=MS W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 20 0 0 {name=l13 sig_type=std_logic lab=WK}
C {devices/lab_pin.sym} 420 -10 2 0 {name=l14 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 420 50 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 20 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {S 0.42/0.15 nfet_01v8 (standard Vt, as specified): minimum width, since it leaks beside
Nb in sleep; in a read it bypasses only Nb, one of three series devices: fast mode reads
with about 6% more cell current than low-leakage mode (bench snm, tt and ss_cold).} 480 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MA W=0.6 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 160 0 0 {name=l17 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 420 130 2 0 {name=l18 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 420 190 2 0 {name=l19 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 160 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {A 0.6/0.25: L 0.25 cuts bitline leakage (0.053 nA at ff_hot) and threshold mismatch; W 0.6
against Na + Nb gives a read-disturb level near 0.25 V and read SNM of 290-440 mV nominal
(bench snm, five corners, 1.62 and 1.98 V) while a write through it pulls Q through 50%
0.28 ns after WL, QB up 0.53 ns after, at ss_cold (scratch write deck: NMOS pass, 30 fF bitline).} 480 130 0 0 0.2 0.2 {}
