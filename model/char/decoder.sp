* model characterisation: yd_decoder and the replica timing on their real loads, bitline and replica bitline capacitance

* supplies: the periphery, the array, and the bench's drivers
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

* inputs through kit buffers, 100 ps edges: read of word 63 (row 15, position 3) at 2.5 ns
* in fast mode and of word 0 (row 0, position 0) at 9.5 ns in low-leakage mode; WAKE rises
* at 0.8 ns and falls with FAST at 7 ns, after PRE_N has opened the WK latch
vclk clk_s 0 PWL(0 0 2.5n 0 2.6n {vdd} 6.5n {vdd} 6.6n 0 9.5n 0 9.6n {vdd} 14.5n {vdd} 14.6n 0)
vwake wake_s 0 PWL(0 0 0.8n 0 0.9n {vdd} 7n {vdd} 7.1n 0)
vfast fast_s 0 PWL(0 {vdd} 7n {vdd} 7.1n 0)
vaddr addr_s 0 PWL(0 {vdd} 7n {vdd} 7.1n 0)
vlo lo_s 0 0
vhi hi_s 0 {vdd}
xbclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbwake wake_s 0 0 vdrv vdrv wake sky130_fd_sc_hd__buf_2
xbfast fast_s 0 0 vdrv vdrv fast sky130_fd_sc_hd__buf_2
xbaddr addr_s 0 0 vdrv vdrv addr sky130_fd_sc_hd__buf_2
xblo lo_s 0 0 vdrv vdrv lo sky130_fd_sc_hd__buf_2
xbhi hi_s 0 0 vdrv vdrv hi sky130_fd_sc_hd__buf_2

* the decoder: CEN low, WEN high, A = 63 then 0, ACC_EN high
* powered on vdd without the header (its drop costs 0.05% of fast access at ss_cold), never isolated
xdec clk lo hi addr addr addr addr addr addr hi fast wake hi rdone
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl wk pre_n sae csrb0 csrb1 csrb2 csrb3 csw0 csw1 csw2 csw3 vdd vdd 0 yd_decoder

* its loads: the extracted array on WL, RWL and WK, the precharge on PRE_N, the column mux
* on CSRB and CSW, the sense amplifiers on SAE; the replica's periphery and detector on RBL,
* with RDONE's wire back to the decoder as in yd_core. The periphery's bitline ports sit on nets of
* their own, so the array's bitlines float and carry only the test charge below.
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rbl rblb rwl wk vdda 0 yd_array
xrep rbl rblb rpre_n rdone_far vdd vdd 0 yd_replica
rrdone rdone_far rdone sky130_fd_pr__res_generic_m2 w=0.14 l=140
crdone1 rdone_far 0 8f
crdone2 rdone 0 8f
xpre pbl0 pbl1 pbl2 pbl3 pbl4 pbl5 pbl6 pbl7 pbl8 pbl9 pbl10 pbl11 pbl12 pbl13 pbl14 pbl15
+ pblb0 pblb1 pblb2 pblb3 pblb4 pblb5 pblb6 pblb7 pblb8 pblb9 pblb10 pblb11 pblb12 pblb13 pblb14 pblb15
+ pre_n vdd 0 yd_precharge
xwr clk lo lo lo lo csw0 csw1 csw2 csw3 csrb0 csrb1 csrb2 csrb3
+ pbl0 pbl1 pbl2 pbl3 pbl4 pbl5 pbl6 pbl7 pbl8 pbl9 pbl10 pbl11 pbl12 pbl13 pbl14 pbl15
+ pblb0 pblb1 pblb2 pblb3 pblb4 pblb5 pblb6 pblb7 pblb8 pblb9 pblb10 pblb11 pblb12 pblb13 pblb14 pblb15
+ sbl0 sbl1 sbl2 sbl3 sblb0 sblb1 sblb2 sblb3 vdd vdd 0 yd_write
xsa sae pre_n sbl0 sbl1 sbl2 sbl3 sblb0 sblb1 sblb2 sblb3 q0 q1 q2 q3 vdd vdd 0 yd_sense

* test charge: 10 uA for 0.5 ns out of BL15 before WAKE and the first word line
ibl bl15 0 PULSE(0 10u 0.2n 1p 1p 0.5n 100n)

* The same out of RBL. Its precharge is in yd_replica on PRE_N, which is low before the first
* access, so the bench holds the replica's PRE_N pin high from 0.1 to 0.8 ns and joins it
* to PRE_N through 1 ohm at every other time.
irbl rbl 0 PULSE(0 10u 0.2n 1p 1p 0.5n 100n)
srpre rpre_n pre_n rsel 0 swjoin
srhold rpre_n hi rhold 0 swjoin
vrsel rsel 0 PWL(0 1 0.1n 1 0.101n 0 0.8n 0 0.801n 1)
vrhold rhold 0 PWL(0 0 0.1n 0 0.101n 1 0.8n 1 0.801n 0)
.model swjoin sw(vt=0.5 vh=0 ron=1 roff=1e12)

* bitlines precharged; the cells are preloaded with the physical checkerboard by the script
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd} v(bl4)={vdd} v(blb4)={vdd} v(bl5)={vdd} v(blb5)={vdd} v(bl6)={vdd} v(blb6)={vdd} v(bl7)={vdd} v(blb7)={vdd}
.ic v(bl8)={vdd} v(blb8)={vdd} v(bl9)={vdd} v(blb9)={vdd} v(bl10)={vdd} v(blb10)={vdd} v(bl11)={vdd} v(blb11)={vdd} v(bl12)={vdd} v(blb12)={vdd} v(bl13)={vdd} v(blb13)={vdd} v(bl14)={vdd} v(blb14)={vdd} v(bl15)={vdd} v(blb15)={vdd}
.ic v(rbl)={vdd} v(rblb)={vdd}

.control
set num_threads=1
save v(vdd) v(clk) v(wake) v(wk) v(bl15) v(wl15) v(wl0) v(rwl) v(rbl) v(rdone) v(sae) v(xdec.wlen) i(vdd)
tran 10p 15n 0 100p
let half = v(vdd)[0]/2
let vd = v(vdd)[0]
* the replica detector's switching point as a fall of RBL (model_char.tcl sets the corner's own)
let v_det = 0.8
let rbl_det = vd - v_det
meas tran vb0 find v(bl15) at=0.2n
meas tran vb1 find v(bl15) at=0.7n
let c_bl_ff = 5 / (vb0 - vb1)
meas tran vr0 find v(rbl) at=0.2n
meas tran vr1 find v(rbl) at=0.7n
let c_rbl_ff = 5 / (vr0 - vr1)
meas tran tw when v(wake)=half rise=1
meas tran tk50 when v(wk)=half rise=1
meas tran tk90 when v(wk)=0.9*vd rise=1
let t_wk50_ns = 1e9 * (tk50 - tw)
let t_wk90_ns = 1e9 * (tk90 - tw)
* fast read of word 63
meas tran tc1 when v(clk)=half rise=1
meas tran te1 when v(xdec.wlen)=half rise=1
meas tran tl1 when v(wl15)=half rise=1
meas tran trw1 when v(rwl)=half rise=1
meas tran tdet1 when v(rbl)=$&rbl_det fall=1
meas tran trd1 when v(rdone)=half rise=1
meas tran ts1 when v(sae)=half rise=1
meas tran wk_fast_v find v(wk) at=tc1
* low-leakage read of word 0
meas tran tc2 when v(clk)=half rise=2
meas tran te2 when v(xdec.wlen)=half rise=2
meas tran tl2 when v(wl0)=half rise=1
meas tran trw2 when v(rwl)=half rise=2
meas tran tdet2 when v(rbl)=$&rbl_det fall=2
meas tran trd2 when v(rdone)=half rise=2
meas tran ts2 when v(sae)=half rise=2
meas tran wk_ll_v find v(wk) at=tc2
meas tran q_read avg i(vdd) from=2.5n to=8.5n
let t_clk_wlen_ns = 1e9 * (te1 - tc1)
let t_clk_wlen_long_ns = 1e9 * (te2 - tc2)
let t_wlen_wl15_ns = 1e9 * (tl1 - te1)
let t_wlen_wl0_ns = 1e9 * (tl2 - te2)
let t_wlen_rwl_ns = 1e9 * (trw1 - te1)
let t_rwl_det_fast_ns = 1e9 * (tdet1 - trw1)
let t_rwl_det_ll_ns = 1e9 * (tdet2 - trw2)
let t_det_rdone_ns = 1e9 * (trd1 - tdet1)
let t_rdone_sae_fast_ns = 1e9 * (ts1 - trd1)
let t_rdone_sae_ll_ns = 1e9 * (ts2 - trd2)
let t_tap_fast_ns = 1e9 * (ts1 - te1)
let t_tap_long_ns = 1e9 * (ts2 - te2)
let e_periph_pj = -1e12 * q_read * 6e-9 * vd
echo "c_bl_ff = $&c_bl_ff"
echo "c_rbl_ff = $&c_rbl_ff"
echo "t_wk50_ns = $&t_wk50_ns"
echo "t_wk90_ns = $&t_wk90_ns"
echo "t_clk_wlen_ns = $&t_clk_wlen_ns"
echo "t_clk_wlen_long_ns = $&t_clk_wlen_long_ns"
echo "t_wlen_wl15_ns = $&t_wlen_wl15_ns"
echo "t_wlen_wl0_ns = $&t_wlen_wl0_ns"
echo "t_wlen_rwl_ns = $&t_wlen_rwl_ns"
echo "t_rwl_det_fast_ns = $&t_rwl_det_fast_ns"
echo "t_rwl_det_ll_ns = $&t_rwl_det_ll_ns"
echo "t_det_rdone_ns = $&t_det_rdone_ns"
echo "t_rdone_sae_fast_ns = $&t_rdone_sae_fast_ns"
echo "t_rdone_sae_ll_ns = $&t_rdone_sae_ll_ns"
echo "t_tap_fast_ns = $&t_tap_fast_ns"
echo "t_tap_long_ns = $&t_tap_long_ns"
echo "wk_fast_v = $&wk_fast_v"
echo "wk_ll_v = $&wk_ll_v"
echo "e_periph_pj = $&e_periph_pj"
.endc
.end
