* net coupling test case: a few capacitors between named nets
.subckt case BL0 BLB0 WK WL0 VSS
Cw0 BL0 WK 1.5e-16
Cw1 WK BL0 0.25f
Cw2 BLB0 WK 4e-16
Cw3 BL0 VSS 1.2e-15
C4 WL0 WK 2p
X0 BL0 WL0 q VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.25
.ends
