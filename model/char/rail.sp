* model characterisation: yd_pwr restoring VDDP on the periphery that VDDP supplies

* supplies: the always-on VDD of the macro, and the bench's drivers
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* standby levels through kit buffers: CLK, ACC_EN, FAST, WAKE and D low, CEN and WEN high,
* ISO high. PWR_N is high at the operating point (header open, VDDP held at 0 by MD) and
* falls at 1 ns through clkinv_1, the sequencer's own PWR_N gate.
vpwr pwr_s 0 PWL(0 0 1n 0 1.1n {vdd})
vlo lo_s 0 0
vhi hi_s 0 {vdd}
xbpwr pwr_s 0 0 vdrv vdrv pwr_b sky130_fd_sc_hd__buf_2
xipwr pwr_b 0 0 vdd vdd pwr_n sky130_fd_sc_hd__clkinv_1
xblo lo_s 0 0 vdrv vdrv lo sky130_fd_sc_hd__buf_2
xbhi hi_s 0 0 vdrv vdrv hi sky130_fd_sc_hd__buf_2

* header, its gate driver and the rail detector
xpwr pwr_n vddp rail_rdy vdd 0 yd_pwr

* RAIL_RDY's load: the sequencer's three gates on it
xlrdy0 rail_rdy hi 0 0 vdd vdd nrdy0 sky130_fd_sc_hd__nand2_1
xlrdy1 rail_rdy lo 0 0 vdd vdd nrdy1 sky130_fd_sc_hd__lpflow_isobufsrc_1
xlrdy2 rail_rdy lo 0 0 vdd vdd nrdy2 sky130_fd_sc_hd__and2_0

* clamps of the switched drivers' outputs and ISO_N, ISO high as in standby
xiso hi iso_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl wk pre_n sae csw0 csw1 csw2 csw3 wk_rdy vdd 0 yd_iso

* VDDP's load: the decoder, the write drivers, the sense slices' detect inverters, the
* replica's detector and the WK detector, wired as in yd_core
xdec lo hi hi lo lo lo lo lo lo lo lo lo iso_n rdone
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl wk pre_n sae csrb0 csrb1 csrb2 csrb3 csw0 csw1 csw2 csw3 vdd vddp 0 yd_decoder
xwr lo lo lo lo lo csw0 csw1 csw2 csw3 csrb0 csrb1 csrb2 csrb3
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sbl0 sbl1 sbl2 sbl3 sblb0 sblb1 sblb2 sblb3 vdd vddp 0 yd_write
xsa sae pre_n sbl0 sbl1 sbl2 sbl3 sblb0 sblb1 sblb2 sblb3 q0 q1 q2 q3 vdd vddp 0 yd_sense
xdet wk wk_rdy vddp 0 yd_wk_det
xrep rbl rblb pre_n rdone vdd vddp 0 yd_replica

* the switched drivers' loads: the extracted array on WL and WK, the precharge on PRE_N.
* The bitlines stay on VDD through the precharge, with both muxes off.
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rbl rblb rwl wk vdd 0 yd_array
xpre bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ pre_n vdd 0 yd_precharge

* the cells are preloaded with the physical checkerboard by the script

.control
set num_threads=1
save v(vdd) v(pwr_n) v(vddp) v(rail_rdy) i(vdd)
tran 10p 8n 0 50p
let half = v(vdd)[0]/2
let vd = v(vdd)[0]
meas tran vddp_standby_v find v(vddp) at=0.9n
meas tran rail_rdy_standby_v max v(rail_rdy) from=0 to=0.9n
meas tran tp when v(pwr_n)=half fall=1
meas tran tr when v(rail_rdy)=half rise=1
meas tran vddp_at_rdy_v find v(vddp) when v(rail_rdy)=half rise=1
meas tran vddp_end_v find v(vddp) at=7.9n
meas tran rail_rdy_end_v find v(rail_rdy) at=7.9n
meas tran i_rush min i(vdd) from=0.9n to=7.9n
let t_rail_ns = 1e9 * (tr - tp)
let i_rush_ma = -1e3 * i_rush
echo "t_rail_ns = $&t_rail_ns"
echo "vddp_standby_v = $&vddp_standby_v"
echo "rail_rdy_standby_v = $&rail_rdy_standby_v"
echo "vddp_at_rdy_v = $&vddp_at_rdy_v"
echo "vddp_end_v = $&vddp_end_v"
echo "rail_rdy_end_v = $&rail_rdy_end_v"
echo "i_rush_ma = $&i_rush_ma"
.endc
.end
