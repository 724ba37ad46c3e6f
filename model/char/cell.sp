* model characterisation: cell and replica cell read current in each mode, standby current, WK and replica detectors, supply dependence

* bench supplies and static levels through kit buffers
vdrv vdrv 0 {vdd}
vlo lo_s 0 0
vhi hi_s 0 {vdd}
xblo lo_s 0 0 vdrv vdrv lo sky130_fd_sc_hd__buf_2
xbhi hi_s 0 0 vdrv vdrv hi sky130_fd_sc_hd__buf_2

* read current: word line and bitlines high, Q = 0, so BL carries the cell current
vblf blf 0 {vdd}
vbbf bbf 0 {vdd}
vddf vddf 0 {vdd}
xcf blf bbf hi hi vddf 0 yd_cell
vbll bll 0 {vdd}
vbbl bbl 0 {vdd}
vddl vddl 0 {vdd}
xcl bll bbl hi lo vddl 0 yd_cell

* standby current: word line low, bitlines precharged, sleep asserted (WK low) and released
vbs bs 0 {vdd}
vdds vdds 0 {vdd}
xcs bs bs lo lo vdds 0 yd_cell
vbr br 0 {vdd}
vddr vddr 0 {vdd}
xcr br br lo hi vddr 0 yd_cell

* replica cell read current: yd_rcell holds Q = 0 by its own wiring
vbrf brf 0 {vdd}
vddrf vddrf 0 {vdd}
xrf brf vddrf hi hi vddrf 0 yd_rcell
vbrl brl 0 {vdd}
vddrl vddrl 0 {vdd}
xrl brl vddrl hi lo vddrl 0 yd_rcell

* WK detector swept slowly from 0 to VDD
vwkf wkf 0 PWL(0 0 1u {vdd})
vddw vddw 0 {vdd}
xdet wkf rdy vddw 0 yd_wk_det

* replica detector: RBL swept slowly from VDD to 0 with the precharge off
vrbl rbls 0 PWL(0 {vdd} 1u 0)
xrep rbls vddw hi rdone vddw vddw 0 yd_replica

* supply dependence: a read cell, an asleep and a released cell at 0.9 to 1.1 VDD
.param vs0={0.9*vdd} vs1={0.95*vdd} vs2={vdd} vs3={1.05*vdd} vs4={1.1*vdd}
vs0 s0 0 {vs0}
vbs0 bs0 0 {vs0}
xcs0 bs0 s0 s0 s0 s0 0 yd_cell
vls0 ls0 0 {vs0}
xas0 ls0 ls0 0 0 ls0 0 yd_cell
vrs0 rs0 0 {vs0}
xrs0 rs0 rs0 0 rs0 rs0 0 yd_cell
vs1 s1 0 {vs1}
vbs1 bs1 0 {vs1}
xcs1 bs1 s1 s1 s1 s1 0 yd_cell
vls1 ls1 0 {vs1}
xas1 ls1 ls1 0 0 ls1 0 yd_cell
vrs1 rs1 0 {vs1}
xrs1 rs1 rs1 0 rs1 rs1 0 yd_cell
vs2 s2 0 {vs2}
vbs2 bs2 0 {vs2}
xcs2 bs2 s2 s2 s2 s2 0 yd_cell
vls2 ls2 0 {vs2}
xas2 ls2 ls2 0 0 ls2 0 yd_cell
vrs2 rs2 0 {vs2}
xrs2 rs2 rs2 0 rs2 rs2 0 yd_cell
vs3 s3 0 {vs3}
vbs3 bs3 0 {vs3}
xcs3 bs3 s3 s3 s3 s3 0 yd_cell
vls3 ls3 0 {vs3}
xas3 ls3 ls3 0 0 ls3 0 yd_cell
vrs3 rs3 0 {vs3}
xrs3 rs3 rs3 0 rs3 rs3 0 yd_cell
vs4 s4 0 {vs4}
vbs4 bs4 0 {vs4}
xcs4 bs4 s4 s4 s4 s4 0 yd_cell
vls4 ls4 0 {vs4}
xas4 ls4 ls4 0 0 ls4 0 yd_cell
vrs4 rs4 0 {vs4}
xrs4 rs4 rs4 0 rs4 rs4 0 yd_cell

.ic v(xcf.q)=0 v(xcf.qb)={vdd} v(xcf.x1.mid)=0
.ic v(xcl.q)=0 v(xcl.qb)={vdd} v(xcl.x1.mid)=0
.ic v(xcs.q)=0 v(xcs.qb)={vdd} v(xcs.x1.mid)=0
.ic v(xcr.q)=0 v(xcr.qb)={vdd} v(xcr.x1.mid)=0
.ic v(xcs0.q)=0 v(xcs0.qb)={vs0} v(xcs0.x1.mid)=0 v(xas0.q)=0 v(xas0.qb)={vs0} v(xas0.x1.mid)=0 v(xrs0.q)=0 v(xrs0.qb)={vs0} v(xrs0.x1.mid)=0
.ic v(xcs1.q)=0 v(xcs1.qb)={vs1} v(xcs1.x1.mid)=0 v(xas1.q)=0 v(xas1.qb)={vs1} v(xas1.x1.mid)=0 v(xrs1.q)=0 v(xrs1.qb)={vs1} v(xrs1.x1.mid)=0
.ic v(xcs2.q)=0 v(xcs2.qb)={vs2} v(xcs2.x1.mid)=0 v(xas2.q)=0 v(xas2.qb)={vs2} v(xas2.x1.mid)=0 v(xrs2.q)=0 v(xrs2.qb)={vs2} v(xrs2.x1.mid)=0
.ic v(xcs3.q)=0 v(xcs3.qb)={vs3} v(xcs3.x1.mid)=0 v(xas3.q)=0 v(xas3.qb)={vs3} v(xas3.x1.mid)=0 v(xrs3.q)=0 v(xrs3.qb)={vs3} v(xrs3.x1.mid)=0
.ic v(xcs4.q)=0 v(xcs4.qb)={vs4} v(xcs4.x1.mid)=0 v(xas4.q)=0 v(xas4.qb)={vs4} v(xas4.x1.mid)=0 v(xrs4.q)=0 v(xrs4.qb)={vs4} v(xrs4.x1.mid)=0

.control
set num_threads=1
save i(vblf) i(vbll) i(vbs) i(vdds) i(vbr) i(vddr) v(wkf) v(rdy) v(vddw) v(xcf.q) v(xcl.q)
+ i(vbrf) i(vbrl) v(rbls) v(rdone) v(xrf.q) v(xrl.q)
+ i(vbs0) i(vls0) i(vrs0) i(vbs1) i(vls1) i(vrs1) i(vbs2) i(vls2) i(vrs2) i(vbs3) i(vls3) i(vrs3) i(vbs4) i(vls4) i(vrs4)
tran 1n 1u 0 5n
let half = v(vddw)[0]/2
meas tran i_fast avg i(vblf) from=0.1u to=0.2u
meas tran i_ll avg i(vbll) from=0.1u to=0.2u
meas tran q_fast find v(xcf.q) at=0.2u
meas tran q_ll find v(xcl.q) at=0.2u
meas tran i_bs avg i(vbs) from=0.8u to=1u
meas tran i_dds avg i(vdds) from=0.8u to=1u
meas tran i_br avg i(vbr) from=0.8u to=1u
meas tran i_ddr avg i(vddr) from=0.8u to=1u
meas tran v_trip find v(wkf) when v(rdy)=half rise=1
meas tran i_rep_fast avg i(vbrf) from=0.1u to=0.2u
meas tran i_rep_ll avg i(vbrl) from=0.1u to=0.2u
meas tran q_rep_fast find v(xrf.q) at=0.2u
meas tran q_rep_ll find v(xrl.q) at=0.2u
meas tran v_rbl_trip find v(rbls) when v(rdone)=half rise=1
let i_cell_fast_ua = -1e6 * i_fast
let i_cell_ll_ua = -1e6 * i_ll
let q_read_fast_v = q_fast
let q_read_ll_v = q_ll
let i_leak_sleep_na = -1e9 * (i_bs + i_dds)
let i_leak_released_na = -1e9 * (i_br + i_ddr)
let v_wk_trip_v = v_trip
echo "i_cell_fast_ua = $&i_cell_fast_ua"
echo "i_cell_ll_ua = $&i_cell_ll_ua"
echo "q_read_fast_v = $&q_read_fast_v"
echo "q_read_ll_v = $&q_read_ll_v"
echo "i_leak_sleep_na = $&i_leak_sleep_na"
echo "i_leak_released_na = $&i_leak_released_na"
echo "v_wk_trip_v = $&v_wk_trip_v"
let i_rep_fast_ua = -1e6 * i_rep_fast
let i_rep_ll_ua = -1e6 * i_rep_ll
let q_rep_fast_v = q_rep_fast
let q_rep_ll_v = q_rep_ll
let v_det_v = v(vddw)[0] - v_rbl_trip
echo "i_rep_fast_ua = $&i_rep_fast_ua"
echo "i_rep_ll_ua = $&i_rep_ll_ua"
echo "q_rep_fast_v = $&q_rep_fast_v"
echo "q_rep_ll_v = $&q_rep_ll_v"
echo "v_det_v = $&v_det_v"
meas tran ics0 avg i(vbs0) from=0.1u to=0.2u
meas tran ias0 avg i(vls0) from=0.8u to=1u
meas tran irs0 avg i(vrs0) from=0.8u to=1u
let i_cell_s0_ua = -1e6 * ics0
let i_sleep_s0_na = -1e9 * ias0
let i_released_s0_na = -1e9 * irs0
echo "i_cell_s0_ua = $&i_cell_s0_ua"
echo "i_sleep_s0_na = $&i_sleep_s0_na"
echo "i_released_s0_na = $&i_released_s0_na"
meas tran ics1 avg i(vbs1) from=0.1u to=0.2u
meas tran ias1 avg i(vls1) from=0.8u to=1u
meas tran irs1 avg i(vrs1) from=0.8u to=1u
let i_cell_s1_ua = -1e6 * ics1
let i_sleep_s1_na = -1e9 * ias1
let i_released_s1_na = -1e9 * irs1
echo "i_cell_s1_ua = $&i_cell_s1_ua"
echo "i_sleep_s1_na = $&i_sleep_s1_na"
echo "i_released_s1_na = $&i_released_s1_na"
meas tran ics2 avg i(vbs2) from=0.1u to=0.2u
meas tran ias2 avg i(vls2) from=0.8u to=1u
meas tran irs2 avg i(vrs2) from=0.8u to=1u
let i_cell_s2_ua = -1e6 * ics2
let i_sleep_s2_na = -1e9 * ias2
let i_released_s2_na = -1e9 * irs2
echo "i_cell_s2_ua = $&i_cell_s2_ua"
echo "i_sleep_s2_na = $&i_sleep_s2_na"
echo "i_released_s2_na = $&i_released_s2_na"
meas tran ics3 avg i(vbs3) from=0.1u to=0.2u
meas tran ias3 avg i(vls3) from=0.8u to=1u
meas tran irs3 avg i(vrs3) from=0.8u to=1u
let i_cell_s3_ua = -1e6 * ics3
let i_sleep_s3_na = -1e9 * ias3
let i_released_s3_na = -1e9 * irs3
echo "i_cell_s3_ua = $&i_cell_s3_ua"
echo "i_sleep_s3_na = $&i_sleep_s3_na"
echo "i_released_s3_na = $&i_released_s3_na"
meas tran ics4 avg i(vbs4) from=0.1u to=0.2u
meas tran ias4 avg i(vls4) from=0.8u to=1u
meas tran irs4 avg i(vrs4) from=0.8u to=1u
let i_cell_s4_ua = -1e6 * ics4
let i_sleep_s4_na = -1e9 * ias4
let i_released_s4_na = -1e9 * irs4
echo "i_cell_s4_ua = $&i_cell_s4_ua"
echo "i_sleep_s4_na = $&i_sleep_s4_na"
echo "i_released_s4_na = $&i_released_s4_na"
.endc
.end
