* sense amplifiers and output latches
* The slices are on VDD but for their detect inverters, on VDDP.
.include build/xschem/yd_sa_slice.spice

.subckt yd_sense SAE PRE_N SBL0 SBL1 SBL2 SBL3 SBLB0 SBLB1 SBLB2 SBLB3 Q0 Q1 Q2 Q3 VDD VDDP VSS
XS0 SAE PRE_N SBL0 SBLB0 Q0 VDD VSS VDDP yd_sa_slice
XS1 SAE PRE_N SBL1 SBLB1 Q1 VDD VSS VDDP yd_sa_slice
XS2 SAE PRE_N SBL2 SBLB2 Q2 VDD VSS VDDP yd_sa_slice
XS3 SAE PRE_N SBL3 SBLB3 Q3 VDD VSS VDDP yd_sa_slice
.ends yd_sense
