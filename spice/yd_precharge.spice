* bitline precharge and equaliser
.include build/xschem/yd_pre_col.spice

.subckt yd_precharge BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PRE_N VDD VSS
* one precharge column per bitline pair (column c = 4*bit + mux position)
XP0 BL0 BLB0 PRE_N VDD yd_pre_col
XP1 BL1 BLB1 PRE_N VDD yd_pre_col
XP2 BL2 BLB2 PRE_N VDD yd_pre_col
XP3 BL3 BLB3 PRE_N VDD yd_pre_col
XP4 BL4 BLB4 PRE_N VDD yd_pre_col
XP5 BL5 BLB5 PRE_N VDD yd_pre_col
XP6 BL6 BLB6 PRE_N VDD yd_pre_col
XP7 BL7 BLB7 PRE_N VDD yd_pre_col
XP8 BL8 BLB8 PRE_N VDD yd_pre_col
XP9 BL9 BLB9 PRE_N VDD yd_pre_col
XP10 BL10 BLB10 PRE_N VDD yd_pre_col
XP11 BL11 BLB11 PRE_N VDD yd_pre_col
XP12 BL12 BLB12 PRE_N VDD yd_pre_col
XP13 BL13 BLB13 PRE_N VDD yd_pre_col
XP14 BL14 BLB14 PRE_N VDD yd_pre_col
XP15 BL15 BLB15 PRE_N VDD yd_pre_col
.ends yd_precharge
