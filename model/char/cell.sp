* model characterisation: yd_cell read current in each mode, standby current, WK detector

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

* WK detector swept slowly from 0 to VDD
vwkf wkf 0 PWL(0 0 1u {vdd})
vddw vddw 0 {vdd}
xdet wkf rdy vddw 0 yd_wk_det

.ic v(xcf.q)=0 v(xcf.qb)={vdd} v(xcf.x1.mid)=0
.ic v(xcl.q)=0 v(xcl.qb)={vdd} v(xcl.x1.mid)=0
.ic v(xcs.q)=0 v(xcs.qb)={vdd} v(xcs.x1.mid)=0
.ic v(xcr.q)=0 v(xcr.qb)={vdd} v(xcr.x1.mid)=0

.control
set num_threads=1
save i(vblf) i(vbll) i(vbs) i(vdds) i(vbr) i(vddr) v(wkf) v(rdy) v(vddw) v(xcf.q) v(xcl.q)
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
.endc
.end
