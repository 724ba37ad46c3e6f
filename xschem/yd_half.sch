v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {yd_half: one half of the sleepy-stack 10T cell} 300 -560 0 0 0.4 0.4 {}
T {yd_cell joins two halves (x1 holds Q on the BL side, x2 holds QB on the BLB side),
so the snm bench can open the loop and give each half its own mismatch draw.
WK high: sleep device on (fast mode). WK low: off (low-leakage mode and standby).} 300 -510 0 0 0.2 0.2 {}
N 340 -380 420 -380 {lab=VDD}
N 420 -380 420 -350 {lab=VDD}
N 300 -260 420 -260 {lab=OUT}
N 420 -290 420 -260 {lab=OUT}
N 420 -260 420 -230 {lab=OUT}
N 420 -260 590 -260 {lab=OUT}
N 300 -200 380 -200 {lab=IN}
N 380 -320 380 -200 {lab=IN}
N 380 -200 380 -80 {lab=IN}
N 420 -170 420 -140 {lab=MID}
N 420 -140 420 -110 {lab=MID}
N 420 -140 540 -140 {lab=MID}
N 540 -140 680 -140 {lab=MID}
N 680 -140 680 -110 {lab=MID}
N 340 -20 420 -20 {lab=VSS}
N 420 -50 420 -20 {lab=VSS}
N 420 -20 680 -20 {lab=VSS}
N 680 -50 680 -20 {lab=VSS}
N 720 -80 800 -80 {lab=WK}
N 620 -300 620 -380 {lab=WL}
N 620 -380 800 -380 {lab=WL}
N 650 -260 800 -260 {lab=BL}
N 620 -260 620 -210 {lab=VSS}
C {devices/iopin.sym} 800 -260 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 800 -380 0 0 {name=p2 lab=WL}
C {devices/iopin.sym} 800 -80 0 0 {name=p3 lab=WK}
C {devices/iopin.sym} 300 -200 0 1 {name=p4 lab=IN}
C {devices/iopin.sym} 300 -260 0 1 {name=p5 lab=OUT}
C {devices/iopin.sym} 340 -380 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} 340 -20 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -320 0 0 {name=MP W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MNA W=2.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=MNB W=1.0 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -80 0 1 {name=MS W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 -280 1 0 {name=MA W=0.6 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 540 -140 0 0 {name=l1 sig_type=std_logic lab=MID}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -210 3 0 {name=l6 sig_type=std_logic lab=VSS}
T {P 0.42/0.25 pfet_01v8_hvt: the off pull-up leaks beside the stack in both states, so it
sets the standby reduction (R6). ff_hot, one-cell sweep (scratch, schematic): hvt at L 0.15
leaks 0.197 nA, at L 0.25 0.018 nA (cell reduction 56% -> 71%).
Minimum width, weak: writes easily.} 880 -440 0 0 0.2 0.2 {}
T {A 0.6/0.25: L 0.25 cuts bitline leakage (0.053 nA at ff_hot) and threshold mismatch; W 0.6
against Na + Nb gives a read-disturb level near 0.25 V and read SNM of 290-440 mV nominal
(bench snm, five corners, 1.62 and 1.98 V) while a write through it pulls Q through 50%
0.28 ns after WL, QB up 0.53 ns after, at ss_cold (scratch write deck: NMOS pass, 30 fF bitline).} 880 -340 0 0 0.2 0.2 {}
T {Na 2.0/0.15: top device twice as wide as Nb (R6): in sleep the off stack's MID settles
near 93 mV at ff_hot, so Na sees negative Vgs and body effect. benches/blocks/cell_leak.sp,
ff_hot, schematic: cell 0.646 nA released, 0.183 nA asleep (72% less). Na = Nb = 1.0 gives
50% (0.316 -> 0.159 nA): the wide Na raises the ratio mostly through the released current;
it also sets the read cell ratio (read SNM) and read current.} 880 -240 0 0 0.2 0.2 {}
T {Nb 1.0/0.15: bottom device, half of Na so that MID rises in sleep; its width hardly moves
the sleep leakage (S beside it); at 1.0 the low-leakage read (no S) still holds the 0 node
low: its read SNM is 1-12% above fast mode's at every corner (bench snm, nominal).} 880 -150 0 0 0.2 0.2 {}
T {S 0.42/0.15 nfet_01v8 (standard Vt, as specified): minimum width, since it leaks beside
Nb in sleep; in a read it bypasses only Nb, one of three series devices: fast mode reads
with about 6% more cell current than low-leakage mode (bench snm, tt and ss_cold).} 880 -70 0 0 0.2 0.2 {}
