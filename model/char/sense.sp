* model characterisation: bitline periphery capacitance, sense-amplifier resolution and output stage

.param v_split0=0.1 v_split1=0.2 v_split2=0.4 v_split3=0.8

* bench supplies and static levels through kit buffers
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vlo lo_s 0 0
vhi hi_s 0 {vdd}
xblo lo_s 0 0 vdrv vdrv lo sky130_fd_sc_hd__buf_2
xbhi hi_s 0 0 vdrv vdrv hi sky130_fd_sc_hd__buf_2

* bitline periphery as in yd_core, mux position 3 open, precharge off
xpre bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ hi vdd 0 yd_precharge
xwr lo lo lo lo lo lo lo lo lo hi hi hi lo
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sbl0 sbl1 sbl2 sbl3 sblb0 sblb1 sblb2 sblb3 vdd vdd 0 yd_write
xsa lo hi sbl0 sbl1 sbl2 sbl3 sblb0 sblb1 sblb2 sblb3 q0 q1 q2 q3 vdd vdd 0 yd_sense

* test charge: 10 uA for 0.5 ns out of BL15, so its fall gives the periphery's capacitance
ibl bl15 0 PULSE(0 10u 0.2n 1p 1p 0.5n 100n)

* read-mux clip: BL15 pulled hard to VSS from 1 ns (1 kohm), so the sense node of position 3
* follows it through the open PMOS pass only until that device turns off
spull bl15 0 pull 0 swpull
vpull pull 0 PWL(0 0 1n 0 1.02n 1)
.model swpull sw(vt=0.5 vh=0 ron=1k roff=1e12)

* two sense blocks, isolated from the bitlines by their read mux: Q rises (r) and Q falls (f)
xwrr lo lo lo lo lo lo lo lo lo hi hi hi hi
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rblb0 rblb1 rblb2 rblb3 rblb4 rblb5 rblb6 rblb7 rblb8 rblb9 rblb10 rblb11 rblb12 rblb13 rblb14 rblb15
+ rs0 rs1 rs2 rs3 rsb0 rsb1 rsb2 rsb3 vdd vdd 0 yd_write
xsr sae hi rs0 rs1 rs2 rs3 rsb0 rsb1 rsb2 rsb3 qr0 qr1 qr2 qr3 vdd vdd 0 yd_sense
xwrf lo lo lo lo lo lo lo lo lo hi hi hi hi
+ fbl0 fbl1 fbl2 fbl3 fbl4 fbl5 fbl6 fbl7 fbl8 fbl9 fbl10 fbl11 fbl12 fbl13 fbl14 fbl15
+ fblb0 fblb1 fblb2 fblb3 fblb4 fblb5 fblb6 fblb7 fblb8 fblb9 fblb10 fblb11 fblb12 fblb13 fblb14 fblb15
+ fs0 fs1 fs2 fs3 fsb0 fsb1 fsb2 fsb3 vdd vdd 0 yd_write
xsf sae hi fs0 fs1 fs2 fs3 fsb0 fsb1 fsb2 fsb3 qf0 qf1 qf2 qf3 vdd vdd 0 yd_sense

* SAE through the decoder's last gate (inv_4), rising at 1 ns
vsae sae_s 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
xbsae sae_s 0 0 vdrv vdrv saei sky130_fd_sc_hd__buf_2
xisae saei 0 0 vdd vdd sae sky130_fd_sc_hd__inv_4

* each Q drives four kit inverters
xlr0a qr0 0 0 vdrv vdrv nr0a sky130_fd_sc_hd__inv_2
xlr0b qr0 0 0 vdrv vdrv nr0b sky130_fd_sc_hd__inv_2
xlr0c qr0 0 0 vdrv vdrv nr0c sky130_fd_sc_hd__inv_2
xlr0d qr0 0 0 vdrv vdrv nr0d sky130_fd_sc_hd__inv_2
xlr1a qr1 0 0 vdrv vdrv nr1a sky130_fd_sc_hd__inv_2
xlr1b qr1 0 0 vdrv vdrv nr1b sky130_fd_sc_hd__inv_2
xlr1c qr1 0 0 vdrv vdrv nr1c sky130_fd_sc_hd__inv_2
xlr1d qr1 0 0 vdrv vdrv nr1d sky130_fd_sc_hd__inv_2
xlr2a qr2 0 0 vdrv vdrv nr2a sky130_fd_sc_hd__inv_2
xlr2b qr2 0 0 vdrv vdrv nr2b sky130_fd_sc_hd__inv_2
xlr2c qr2 0 0 vdrv vdrv nr2c sky130_fd_sc_hd__inv_2
xlr2d qr2 0 0 vdrv vdrv nr2d sky130_fd_sc_hd__inv_2
xlr3a qr3 0 0 vdrv vdrv nr3a sky130_fd_sc_hd__inv_2
xlr3b qr3 0 0 vdrv vdrv nr3b sky130_fd_sc_hd__inv_2
xlr3c qr3 0 0 vdrv vdrv nr3c sky130_fd_sc_hd__inv_2
xlr3d qr3 0 0 vdrv vdrv nr3d sky130_fd_sc_hd__inv_2
xlf0a qf0 0 0 vdrv vdrv nf0a sky130_fd_sc_hd__inv_2
xlf0b qf0 0 0 vdrv vdrv nf0b sky130_fd_sc_hd__inv_2
xlf0c qf0 0 0 vdrv vdrv nf0c sky130_fd_sc_hd__inv_2
xlf0d qf0 0 0 vdrv vdrv nf0d sky130_fd_sc_hd__inv_2
xlf1a qf1 0 0 vdrv vdrv nf1a sky130_fd_sc_hd__inv_2
xlf1b qf1 0 0 vdrv vdrv nf1b sky130_fd_sc_hd__inv_2
xlf1c qf1 0 0 vdrv vdrv nf1c sky130_fd_sc_hd__inv_2
xlf1d qf1 0 0 vdrv vdrv nf1d sky130_fd_sc_hd__inv_2
xlf2a qf2 0 0 vdrv vdrv nf2a sky130_fd_sc_hd__inv_2
xlf2b qf2 0 0 vdrv vdrv nf2b sky130_fd_sc_hd__inv_2
xlf2c qf2 0 0 vdrv vdrv nf2c sky130_fd_sc_hd__inv_2
xlf2d qf2 0 0 vdrv vdrv nf2d sky130_fd_sc_hd__inv_2
xlf3a qf3 0 0 vdrv vdrv nf3a sky130_fd_sc_hd__inv_2
xlf3b qf3 0 0 vdrv vdrv nf3b sky130_fd_sc_hd__inv_2
xlf3c qf3 0 0 vdrv vdrv nf3c sky130_fd_sc_hd__inv_2
xlf3d qf3 0 0 vdrv vdrv nf3d sky130_fd_sc_hd__inv_2

* splits set on the sense nodes; output latches at the complement of the data read
.ic v(bl15)={vdd} v(sbl3)={vdd}
.ic v(rs0)={vdd} v(rsb0)={vdd-v_split0} v(fs0)={vdd-v_split0} v(fsb0)={vdd}
.ic v(rs1)={vdd} v(rsb1)={vdd-v_split1} v(fs1)={vdd-v_split1} v(fsb1)={vdd}
.ic v(rs2)={vdd} v(rsb2)={vdd-v_split2} v(fs2)={vdd-v_split2} v(fsb2)={vdd}
.ic v(rs3)={vdd} v(rsb3)={vdd-v_split3} v(fs3)={vdd-v_split3} v(fsb3)={vdd}
.ic v(xsr.xs0.qi)=0 v(xsr.xs0.qbi)={vdd} v(xsf.xs0.qi)={vdd} v(xsf.xs0.qbi)=0
.ic v(xsr.xs1.qi)=0 v(xsr.xs1.qbi)={vdd} v(xsf.xs1.qi)={vdd} v(xsf.xs1.qbi)=0
.ic v(xsr.xs2.qi)=0 v(xsr.xs2.qbi)={vdd} v(xsf.xs2.qi)={vdd} v(xsf.xs2.qbi)=0
.ic v(xsr.xs3.qi)=0 v(xsr.xs3.qbi)={vdd} v(xsf.xs3.qi)={vdd} v(xsf.xs3.qbi)=0

.control
set num_threads=1
save v(vdd) v(bl15) v(sbl3) v(sae) v(qr0) v(qr1) v(qr2) v(qr3) v(qf0) v(qf1) v(qf2) v(qf3)
+ v(xsr.xs0.setn) v(xsr.xs1.setn) v(xsr.xs2.setn) v(xsr.xs3.setn)
+ v(xsf.xs0.rstn) v(xsf.xs1.rstn) v(xsf.xs2.rstn) v(xsf.xs3.rstn)
tran 2p 2.5n
let half = v(vdd)[0]/2
meas tran vb0 find v(bl15) at=0.2n
meas tran vb1 find v(bl15) at=0.7n
let c_periph_ff = 5 / (vb0 - vb1)
echo "c_periph_ff = $&c_periph_ff"
* the window of a fast read, word line to SAE (model_char.tcl sets the corner's own)
let t_pass_window = 0.5e-9
let t_pass = 1e-9 + t_pass_window
meas tran v_pass_v find v(sbl3) at=$&t_pass
meas tran v_pass_bl_v find v(bl15) at=$&t_pass
echo "v_pass_v = $&v_pass_v"
echo "v_pass_bl_v = $&v_pass_bl_v"
meas tran ts when v(sae)=half rise=1
meas tran dr0 when v(xsr.xs0.setn)=half fall=1
meas tran qr0 when v(qr0)=half rise=1
meas tran df0 when v(xsf.xs0.rstn)=half fall=1
meas tran qf0 when v(qf0)=half fall=1
let t_resolve_rise_ns_0 = 1e9 * (dr0 - ts)
let t_out_rise_ns_0 = 1e9 * (qr0 - dr0)
let t_resolve_fall_ns_0 = 1e9 * (df0 - ts)
let t_out_fall_ns_0 = 1e9 * (qf0 - df0)
echo "t_resolve_rise_ns_0 = $&t_resolve_rise_ns_0"
echo "t_out_rise_ns_0 = $&t_out_rise_ns_0"
echo "t_resolve_fall_ns_0 = $&t_resolve_fall_ns_0"
echo "t_out_fall_ns_0 = $&t_out_fall_ns_0"
meas tran dr1 when v(xsr.xs1.setn)=half fall=1
meas tran qr1 when v(qr1)=half rise=1
meas tran df1 when v(xsf.xs1.rstn)=half fall=1
meas tran qf1 when v(qf1)=half fall=1
let t_resolve_rise_ns_1 = 1e9 * (dr1 - ts)
let t_out_rise_ns_1 = 1e9 * (qr1 - dr1)
let t_resolve_fall_ns_1 = 1e9 * (df1 - ts)
let t_out_fall_ns_1 = 1e9 * (qf1 - df1)
echo "t_resolve_rise_ns_1 = $&t_resolve_rise_ns_1"
echo "t_out_rise_ns_1 = $&t_out_rise_ns_1"
echo "t_resolve_fall_ns_1 = $&t_resolve_fall_ns_1"
echo "t_out_fall_ns_1 = $&t_out_fall_ns_1"
meas tran dr2 when v(xsr.xs2.setn)=half fall=1
meas tran qr2 when v(qr2)=half rise=1
meas tran df2 when v(xsf.xs2.rstn)=half fall=1
meas tran qf2 when v(qf2)=half fall=1
let t_resolve_rise_ns_2 = 1e9 * (dr2 - ts)
let t_out_rise_ns_2 = 1e9 * (qr2 - dr2)
let t_resolve_fall_ns_2 = 1e9 * (df2 - ts)
let t_out_fall_ns_2 = 1e9 * (qf2 - df2)
echo "t_resolve_rise_ns_2 = $&t_resolve_rise_ns_2"
echo "t_out_rise_ns_2 = $&t_out_rise_ns_2"
echo "t_resolve_fall_ns_2 = $&t_resolve_fall_ns_2"
echo "t_out_fall_ns_2 = $&t_out_fall_ns_2"
meas tran dr3 when v(xsr.xs3.setn)=half fall=1
meas tran qr3 when v(qr3)=half rise=1
meas tran df3 when v(xsf.xs3.rstn)=half fall=1
meas tran qf3 when v(qf3)=half fall=1
let t_resolve_rise_ns_3 = 1e9 * (dr3 - ts)
let t_out_rise_ns_3 = 1e9 * (qr3 - dr3)
let t_resolve_fall_ns_3 = 1e9 * (df3 - ts)
let t_out_fall_ns_3 = 1e9 * (qf3 - df3)
echo "t_resolve_rise_ns_3 = $&t_resolve_rise_ns_3"
echo "t_out_rise_ns_3 = $&t_out_rise_ns_3"
echo "t_resolve_fall_ns_3 = $&t_resolve_fall_ns_3"
echo "t_out_fall_ns_3 = $&t_out_fall_ns_3"
.endc
.end
