* periph_offset: input offset of the four sense amplifiers of yd_sense (schematic), read
* through yd_write's PMOS read mux as in a read cycle.
*
* Each bit's mux position 0 (columns 0, 4, 8, 12) carries a bitline pair modelled as 30 fF
* per line, fed through 1 kohm from a PWL source (stimulus standing in for the array): from
* VDD both lines fall in 0.4 ns to a common level VDD - 60 mV (half the design split of
* 120 mV) with a difference dvb = V(BL) - V(BLB). The other 24 bitlines sit at VDD through
* 1 kohm with 30 fF. Controls come from sky130_fd_sc_hd__buf_2 with 100 ps input edges:
* PRE_N rises at 0.3 ns, CSRB0 falls at 0.6 ns, the lines split from 0.6 to 1.0 ns, SAE
* rises at 1.2 ns, CSRB0 rises at 1.3 ns; Q is read at 2.8 ns. Each Q drives four
* sky130_fd_sc_hd__inv_2.
* A binary search over dvb (10 transients of one sample, one mismatch draw) finds, per bit,
* the difference at which Q turns from 0 to 1: the offset, offset_mv_b (positive: the sense
* amp needs SBL above SBLB by that much to read a 1). Range +-60 mV; a value at the range's
* edge means the offset is outside it. Also prints offset_abs_max_mv over the four bits.

.param dv0=0 dv1=0 dv2=0 dv3=0

Vdd vdd 0 {vdd}

Xwrite CLK D3 D2 D1 D0 CSW0 CSW1 CSW2 CSW3 CSRB0 CSRB1 CSRB2 CSRB3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SBL0 SBL1 SBL2 SBL3 SBLB0 SBLB1 SBLB2 SBLB3 vdd vdd 0 yd_write
Xsense SAE PRE_N SBL0 SBL1 SBL2 SBL3 SBLB0 SBLB1 SBLB2 SBLB3 Q0 Q1 Q2 Q3 vdd vdd 0 yd_sense

* selected pairs: stimulus through 1 kohm onto 30 fF
VB0 sb0 0 PWL(0 {vdd} 0.6n {vdd} 1.0n {vdd-0.06+dv0/2})
VBB0 sbb0 0 PWL(0 {vdd} 0.6n {vdd} 1.0n {vdd-0.06-dv0/2})
VB1 sb1 0 PWL(0 {vdd} 0.6n {vdd} 1.0n {vdd-0.06+dv1/2})
VBB1 sbb1 0 PWL(0 {vdd} 0.6n {vdd} 1.0n {vdd-0.06-dv1/2})
VB2 sb2 0 PWL(0 {vdd} 0.6n {vdd} 1.0n {vdd-0.06+dv2/2})
VBB2 sbb2 0 PWL(0 {vdd} 0.6n {vdd} 1.0n {vdd-0.06-dv2/2})
VB3 sb3 0 PWL(0 {vdd} 0.6n {vdd} 1.0n {vdd-0.06+dv3/2})
VBB3 sbb3 0 PWL(0 {vdd} 0.6n {vdd} 1.0n {vdd-0.06-dv3/2})
RB0 sb0 BL0 1k
RBB0 sbb0 BLB0 1k
RB1 sb1 BL4 1k
RBB1 sbb1 BLB4 1k
RB2 sb2 BL8 1k
RBB2 sbb2 BLB8 1k
RB3 sb3 BL12 1k
RBB3 sbb3 BLB12 1k
CB0 BL0 0 30f
CBB0 BLB0 0 30f
CB1 BL4 0 30f
CBB1 BLB4 0 30f
CB2 BL8 0 30f
CBB2 BLB8 0 30f
CB3 BL12 0 30f
CBB3 BLB12 0 30f
* unselected bitlines: held at VDD through 1 kohm, 30 fF each
RU1 vdd BL1 1k
RU2 vdd BL2 1k
RU3 vdd BL3 1k
RU5 vdd BL5 1k
RU6 vdd BL6 1k
RU7 vdd BL7 1k
RU9 vdd BL9 1k
RU10 vdd BL10 1k
RU11 vdd BL11 1k
RU13 vdd BL13 1k
RU14 vdd BL14 1k
RU15 vdd BL15 1k
RUB1 vdd BLB1 1k
RUB2 vdd BLB2 1k
RUB3 vdd BLB3 1k
RUB5 vdd BLB5 1k
RUB6 vdd BLB6 1k
RUB7 vdd BLB7 1k
RUB9 vdd BLB9 1k
RUB10 vdd BLB10 1k
RUB11 vdd BLB11 1k
RUB13 vdd BLB13 1k
RUB14 vdd BLB14 1k
RUB15 vdd BLB15 1k
CU1 BL1 0 30f
CU2 BL2 0 30f
CU3 BL3 0 30f
CU5 BL5 0 30f
CU6 BL6 0 30f
CU7 BL7 0 30f
CU9 BL9 0 30f
CU10 BL10 0 30f
CU11 BL11 0 30f
CU13 BL13 0 30f
CU14 BL14 0 30f
CU15 BL15 0 30f
CUB1 BLB1 0 30f
CUB2 BLB2 0 30f
CUB3 BLB3 0 30f
CUB5 BLB5 0 30f
CUB6 BLB6 0 30f
CUB7 BLB7 0 30f
CUB9 BLB9 0 30f
CUB10 BLB10 0 30f
CUB11 BLB11 0 30f
CUB13 BLB13 0 30f
CUB14 BLB14 0 30f
CUB15 BLB15 0 30f

* Q loads: four inv_2 each
XQ0a Q0 0 0 vdd vdd nq0a sky130_fd_sc_hd__inv_2
XQ0b Q0 0 0 vdd vdd nq0b sky130_fd_sc_hd__inv_2
XQ0c Q0 0 0 vdd vdd nq0c sky130_fd_sc_hd__inv_2
XQ0d Q0 0 0 vdd vdd nq0d sky130_fd_sc_hd__inv_2
XQ1a Q1 0 0 vdd vdd nq1a sky130_fd_sc_hd__inv_2
XQ1b Q1 0 0 vdd vdd nq1b sky130_fd_sc_hd__inv_2
XQ1c Q1 0 0 vdd vdd nq1c sky130_fd_sc_hd__inv_2
XQ1d Q1 0 0 vdd vdd nq1d sky130_fd_sc_hd__inv_2
XQ2a Q2 0 0 vdd vdd nq2a sky130_fd_sc_hd__inv_2
XQ2b Q2 0 0 vdd vdd nq2b sky130_fd_sc_hd__inv_2
XQ2c Q2 0 0 vdd vdd nq2c sky130_fd_sc_hd__inv_2
XQ2d Q2 0 0 vdd vdd nq2d sky130_fd_sc_hd__inv_2
XQ3a Q3 0 0 vdd vdd nq3a sky130_fd_sc_hd__inv_2
XQ3b Q3 0 0 vdd vdd nq3b sky130_fd_sc_hd__inv_2
XQ3c Q3 0 0 vdd vdd nq3c sky130_fd_sc_hd__inv_2
XQ3d Q3 0 0 vdd vdd nq3d sky130_fd_sc_hd__inv_2

* controls through kit buffers (A VGND VNB VPB VPWR X)
XBCLK lo_i 0 0 vdd vdd CLK sky130_fd_sc_hd__buf_2
XBD0 lo_i 0 0 vdd vdd D0 sky130_fd_sc_hd__buf_2
XBD1 lo_i 0 0 vdd vdd D1 sky130_fd_sc_hd__buf_2
XBD2 lo_i 0 0 vdd vdd D2 sky130_fd_sc_hd__buf_2
XBD3 lo_i 0 0 vdd vdd D3 sky130_fd_sc_hd__buf_2
XBW0 lo_i 0 0 vdd vdd CSW0 sky130_fd_sc_hd__buf_2
XBW1 lo_i 0 0 vdd vdd CSW1 sky130_fd_sc_hd__buf_2
XBW2 lo_i 0 0 vdd vdd CSW2 sky130_fd_sc_hd__buf_2
XBW3 lo_i 0 0 vdd vdd CSW3 sky130_fd_sc_hd__buf_2
XBR1 hi_i 0 0 vdd vdd CSRB1 sky130_fd_sc_hd__buf_2
XBR2 hi_i 0 0 vdd vdd CSRB2 sky130_fd_sc_hd__buf_2
XBR3 hi_i 0 0 vdd vdd CSRB3 sky130_fd_sc_hd__buf_2
XBR0 csrb0_i 0 0 vdd vdd CSRB0 sky130_fd_sc_hd__buf_2
XBPRE pre_i 0 0 vdd vdd PRE_N sky130_fd_sc_hd__buf_2
XBSAE sae_i 0 0 vdd vdd SAE sky130_fd_sc_hd__buf_2
Vlo lo_i 0 0
Vhi hi_i 0 {vdd}
Vpre pre_i 0 PWL(0 0 0.3n 0 0.4n {vdd})
Vcsrb0 csrb0_i 0 PWL(0 {vdd} 0.6n {vdd} 0.7n 0 1.3n 0 1.4n {vdd})
Vsae sae_i 0 PWL(0 0 1.2n 0 1.3n {vdd})

* output latches start at Q = 0 (a read sets or resets them)
.ic v(xsense.xs0.qi)=0 v(xsense.xs0.qbi)={vdd} v(xsense.xs1.qi)=0 v(xsense.xs1.qbi)={vdd}
.ic v(xsense.xs2.qi)=0 v(xsense.xs2.qbi)={vdd} v(xsense.xs3.qi)=0 v(xsense.xs3.qbi)={vdd}

.control
set num_threads=1
save vdd q0 q1 q2 q3
let lo = 0 * vector(4)
let hi = 0 * vector(4)
let mid = 0 * vector(4)
let lo = lo - 0.06
let hi = hi + 0.06
let n = 0
while n lt 10
  let mid = (lo + hi) / 2
  let m0 = mid[0]
  let m1 = mid[1]
  let m2 = mid[2]
  let m3 = mid[3]
  alterparam dv0 = $&m0
  alterparam dv1 = $&m1
  alterparam dv2 = $&m2
  alterparam dv3 = $&m3
  reset
  tran 5p 2.8n
  let vh = v(vdd)[0] / 2
  let last = length(v(q0)) - 1
  let qv = 0 * vector(4)
  let qv[0] = v(q0)[last]
  let qv[1] = v(q1)[last]
  let qv[2] = v(q2)[last]
  let qv[3] = v(q3)[last]
  let k = 0
  while k lt 4
    if qv[k] gt vh
      let hi[k] = mid[k]
    else
      let lo[k] = mid[k]
    end
    let k = k + 1
  end
  destroy all
  let n = n + 1
end
let off = 1000 * (lo + hi) / 2
let o0 = off[0]
let o1 = off[1]
let o2 = off[2]
let o3 = off[3]
let amax = abs(o0)
if abs(o1) gt amax
  let amax = abs(o1)
end
if abs(o2) gt amax
  let amax = abs(o2)
end
if abs(o3) gt amax
  let amax = abs(o3)
end
echo "offset_mv_0 = $&o0"
echo "offset_mv_1 = $&o1"
echo "offset_mv_2 = $&o2"
echo "offset_mv_3 = $&o3"
echo "offset_abs_max_mv = $&amax"
.endc
.end
