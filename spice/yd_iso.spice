* isolation clamps of the switched periphery
.include build/xschem/yd_clamp.spice

.subckt yd_iso ISO ISO_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL WK PRE_N SAE CSW0 CSW1 CSW2 CSW3 WK_RDY VDD VSS
* ISO_N for the always-on CSRB gates in the decoder
XIN ISO VSS VSS VDD VDD ISO_N sky130_fd_sc_hd__inv_1

* word lines low
XCW0 WL0 ISO VSS yd_clamp
XCW1 WL1 ISO VSS yd_clamp
XCW2 WL2 ISO VSS yd_clamp
XCW3 WL3 ISO VSS yd_clamp
XCW4 WL4 ISO VSS yd_clamp
XCW5 WL5 ISO VSS yd_clamp
XCW6 WL6 ISO VSS yd_clamp
XCW7 WL7 ISO VSS yd_clamp
XCW8 WL8 ISO VSS yd_clamp
XCW9 WL9 ISO VSS yd_clamp
XCW10 WL10 ISO VSS yd_clamp
XCW11 WL11 ISO VSS yd_clamp
XCW12 WL12 ISO VSS yd_clamp
XCW13 WL13 ISO VSS yd_clamp
XCW14 WL14 ISO VSS yd_clamp
XCW15 WL15 ISO VSS yd_clamp
XCRW RWL ISO VSS yd_clamp

* WK low: sleep devices off
XCWK WK ISO VSS yd_clamp

* PRE_N low: bitlines and sense nodes precharged
XCPR PRE_N ISO VSS yd_clamp

* SAE low: sense tails off, SETN and RSTN high
XCSA SAE ISO VSS yd_clamp

* write mux off
XCC0 CSW0 ISO VSS yd_clamp
XCC1 CSW1 ISO VSS yd_clamp
XCC2 CSW2 ISO VSS yd_clamp
XCC3 CSW3 ISO VSS yd_clamp

* WK_RDY low while its detector on VDDP is off
XCRD WK_RDY ISO VSS yd_clamp
.ends yd_iso
