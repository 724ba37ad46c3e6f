* cell_leak: leakage of one yd_cell, sleep (WK low) against released (WK high), WL low,
* both bitlines held at VDD by a PMOS precharge stand-in (pfet_01v8 1.0/0.15, gate at VSS,
* its own supply so that the bitline leakage can be read). Run at ff_hot (ff, 1.98 V, 125 C)
* to size the cell (review case R6).
* Two copies of each state: a yd_cell instance (the whole cell's current) and the same cell
* built from its two yd_half instances with a supply for each half, so that each component
* can be read. Stored data Q = 1 (QB = 0) is set with .ic; the stack mid nodes are left to
* the initial operating point, which (data held) puts them at their settled level. They
* charge through sub-nA currents and take microseconds to settle from a guess even at
* ff_hot, so an .ic guess near 40 mV was still moving after 250 ns and overstated the
* sleep current by 60%. Currents are averaged late in a 2 us transient (1.5-2 us), never
* taken from the operating point; mid_drift_mv shows the mid node no longer moves.
* Prints, in nA, for each state (_sleep, _rel):
*   i_cell      whole yd_cell: VDD plus both bitlines
*   i_stack     off pull-down stack (Q side, Na over Nb || S) with the Q half's junctions
*   i_pmos      off pull-up (QB side)
*   i_access    off access device (BLB into QB)
*   i_halves    sum of the split copy's supplies (must equal i_cell)
* and reduction_pct = 100 * (1 - i_cell_sleep / i_cell_rel).

.param wpre=1.0
vvss vss 0 0
* word line and sleep line drivers: kit buffers on their own supply, fed by DC levels
vdrv vdrv 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
xbwl lo vss vss vdrv vdrv wl sky130_fd_sc_hd__buf_2
xbws lo vss vss vdrv vdrv wk_sleep sky130_fd_sc_hd__buf_2
xbwr hi vss vss vdrv vdrv wk_rel sky130_fd_sc_hd__buf_2

* ---- whole cells ----
* sleep
vdd_cs vdd_cs 0 {vdd}
vpc_s vpc_s 0 {vdd}
xc_s bl_s blb_s wl wk_sleep vdd_cs vss yd_cell
* precharge stand-in, PMOS on (gate at VSS), one per line
xpb1_s bl_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w={wpre} ad={wpre*0.29} as={wpre*0.29} pd={2*(wpre+0.29)} ps={2*(wpre+0.29)}
xpb2_s blb_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w={wpre} ad={wpre*0.29} as={wpre*0.29} pd={2*(wpre+0.29)} ps={2*(wpre+0.29)}
* released
vdd_cr vdd_cr 0 {vdd}
vpc_r vpc_r 0 {vdd}
xc_r bl_r blb_r wl wk_rel vdd_cr vss yd_cell
xpb1_r bl_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w={wpre} ad={wpre*0.29} as={wpre*0.29} pd={2*(wpre+0.29)} ps={2*(wpre+0.29)}
xpb2_r blb_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w={wpre} ad={wpre*0.29} as={wpre*0.29} pd={2*(wpre+0.29)} ps={2*(wpre+0.29)}

* ---- the same cells from two halves, a supply per half ----
* sleep: x1 = Q half (Q = 1, its stack off), x2 = QB half (QB = 0, its pull-up and access off)
vp1_s vp1_s 0 {vdd}
vp2_s vp2_s 0 {vdd}
vn1_s vn1_s 0 0
vn2_s vn2_s 0 0
vb1_s vb1_s 0 {vdd}
vb2_s vb2_s 0 {vdd}
xh1_s hbl_s wl wk_sleep hqb_s hq_s vp1_s vn1_s yd_half
xh2_s hblb_s wl wk_sleep hq_s hqb_s vp2_s vn2_s yd_half
xhp1_s hbl_s vss vb1_s vb1_s sky130_fd_pr__pfet_01v8 l=0.15 w={wpre} ad={wpre*0.29} as={wpre*0.29} pd={2*(wpre+0.29)} ps={2*(wpre+0.29)}
xhp2_s hblb_s vss vb2_s vb2_s sky130_fd_pr__pfet_01v8 l=0.15 w={wpre} ad={wpre*0.29} as={wpre*0.29} pd={2*(wpre+0.29)} ps={2*(wpre+0.29)}
* released
vp1_r vp1_r 0 {vdd}
vp2_r vp2_r 0 {vdd}
vn1_r vn1_r 0 0
vn2_r vn2_r 0 0
vb1_r vb1_r 0 {vdd}
vb2_r vb2_r 0 {vdd}
xh1_r hbl_r wl wk_rel hqb_r hq_r vp1_r vn1_r yd_half
xh2_r hblb_r wl wk_rel hq_r hqb_r vp2_r vn2_r yd_half
xhp1_r hbl_r vss vb1_r vb1_r sky130_fd_pr__pfet_01v8 l=0.15 w={wpre} ad={wpre*0.29} as={wpre*0.29} pd={2*(wpre+0.29)} ps={2*(wpre+0.29)}
xhp2_r hblb_r vss vb2_r vb2_r sky130_fd_pr__pfet_01v8 l=0.15 w={wpre} ad={wpre*0.29} as={wpre*0.29} pd={2*(wpre+0.29)} ps={2*(wpre+0.29)}

* stored data Q = 1 (mid nodes: from the operating point, see above)
.ic v(xc_s.q)={vdd} v(xc_s.qb)=0 v(xc_r.q)={vdd} v(xc_r.qb)=0
+ v(hq_s)={vdd} v(hqb_s)=0 v(hq_r)={vdd} v(hqb_r)=0

.control
set num_threads=1
save v(vdd_cs) v(xc_s.q) v(xc_s.qb) v(xc_r.q) v(xc_r.qb) v(xc_s.x1.mid) v(xc_r.x1.mid) v(xh1_s.mid)
+ i(vdd_cs) i(vpc_s) i(vdd_cr) i(vpc_r)
+ i(vp1_s) i(vp2_s) i(vn1_s) i(vn2_s) i(vb1_s) i(vb2_s)
+ i(vp1_r) i(vp2_r) i(vn1_r) i(vn2_r) i(vb1_r) i(vb2_r)
tran 2n 2u
meas tran idd_s avg i(vdd_cs) from=1.5u to=2u
meas tran ipc_s avg i(vpc_s) from=1.5u to=2u
meas tran idd_r avg i(vdd_cr) from=1.5u to=2u
meas tran ipc_r avg i(vpc_r) from=1.5u to=2u
meas tran in1_s avg i(vn1_s) from=1.5u to=2u
meas tran ip2_s avg i(vp2_s) from=1.5u to=2u
meas tran ib2_s avg i(vb2_s) from=1.5u to=2u
meas tran ip1_s avg i(vp1_s) from=1.5u to=2u
meas tran ib1_s avg i(vb1_s) from=1.5u to=2u
meas tran in1_r avg i(vn1_r) from=1.5u to=2u
meas tran ip2_r avg i(vp2_r) from=1.5u to=2u
meas tran ib2_r avg i(vb2_r) from=1.5u to=2u
meas tran ip1_r avg i(vp1_r) from=1.5u to=2u
meas tran ib1_r avg i(vb1_r) from=1.5u to=2u
meas tran vq_s find v(xc_s.q) at=2u
meas tran vqb_s find v(xc_s.qb) at=2u
meas tran vq_r find v(xc_r.q) at=2u
meas tran vqb_r find v(xc_r.qb) at=2u
meas tran vmid_s find v(xc_s.x1.mid) at=2u
meas tran vmid_r find v(xc_r.x1.mid) at=2u
meas tran vmid_s0 find v(xc_s.x1.mid) at=10n
* supplies deliver current out of their + node: negate to get positive leakage, in nA
let i_cell_sleep = -(idd_s + ipc_s) * 1e9
let i_cell_rel = -(idd_r + ipc_r) * 1e9
let i_stack_sleep = in1_s * 1e9
let i_stack_rel = in1_r * 1e9
let i_pmos_sleep = -ip2_s * 1e9
let i_pmos_rel = -ip2_r * 1e9
let i_access_sleep = -ib2_s * 1e9
let i_access_rel = -ib2_r * 1e9
let i_halves_sleep = -(ip1_s + ip2_s + ib1_s + ib2_s) * 1e9
let i_halves_rel = -(ip1_r + ip2_r + ib1_r + ib2_r) * 1e9
let reduction_pct = 100 * (1 - i_cell_sleep / i_cell_rel)
* the cell must hold its data in both states (q high, qb low)
let vsup = v(vdd_cs)[0]
let q_held = (vq_s gt 0.9 * vsup) and (vqb_s lt 0.1 * vsup) and (vq_r gt 0.9 * vsup) and (vqb_r lt 0.1 * vsup)
let vmid_sleep_mv = vmid_s * 1000
let vmid_rel_mv = vmid_r * 1000
let mid_drift_mv = (vmid_s - vmid_s0) * 1000
echo "i_cell_sleep = $&i_cell_sleep"
echo "i_cell_rel = $&i_cell_rel"
echo "i_stack_sleep = $&i_stack_sleep"
echo "i_stack_rel = $&i_stack_rel"
echo "i_pmos_sleep = $&i_pmos_sleep"
echo "i_pmos_rel = $&i_pmos_rel"
echo "i_access_sleep = $&i_access_sleep"
echo "i_access_rel = $&i_access_rel"
echo "i_halves_sleep = $&i_halves_sleep"
echo "i_halves_rel = $&i_halves_rel"
echo "vmid_sleep_mv = $&vmid_sleep_mv"
echo "vmid_rel_mv = $&vmid_rel_mv"
echo "mid_drift_mv = $&mid_drift_mv"
echo "q_held = $&q_held"
echo "reduction_pct = $&reduction_pct"
.endc
.end
