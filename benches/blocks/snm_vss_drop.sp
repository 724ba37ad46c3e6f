* snm_vss_drop: read SNM of yd_cell with its VSS raised by the array's rail drop
* A copy of benches/snm.sp (the read_snm row's bench, which this copy leaves alone) in
* which the cell's VSS stands vss_drop above ground: the drop of a full-row read on the
* drawn rails, 17.5 mV at most over the corners (benches/blocks/vss_drop.sp, fs_hot),
* rounded up. The kit buffers that drive WL and WK stay on ground, as the word-line
* and WK drivers do outside the array, and the bitline clamps and the swept input are
* against ground too. Prints what benches/snm.sp prints (scripts/snm.py as its post script).

.param vss_drop=18m
vvss vss 0 {vss_drop}
vdd vdd 0 {vdd}
* word line and sleep line from kit buffers (full-swing levels, real driver)
vwlin wlin 0 {vdd}
xbwl wlin 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2
vwkin wkin 0 {vdd}
xbwk wkin 0 0 vdd vdd wk sky130_fd_sc_hd__buf_2
* bitlines clamped at VDD (read bias of the SNM definition)
vbl bl 0 {vdd}
vblb blb 0 {vdd}
* swept input of both halves
vin in 0 0
* x1: Q half (BL side), input stands for QB; x2: QB half (BLB side), input stands for Q
x1 bl wl wk in q vdd vss yd_half
x2 blb wl wk in qb vdd vss yd_half
* the closed cell under the same read bias, storing Q = 1: its read current (from BLB into
* the 0 node QB) in each mode, in uA (its own mismatch draw; not part of the SNM figure)
vblc blc 0 {vdd}
vblbc blbc 0 {vdd}
xc blc blbc wl wk vdd vss yd_cell
.nodeset v(xc.q)={vdd} v(xc.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(q) v(qb) v(wk) v(wl) v(xc.q) v(xc.qb) i(vblbc)
op
let vsup = v(vdd)
let wkhi = v(wk)
echo "wk_fast_v = $&wkhi"
let iread = -i(vblbc) * 1e6
let held = v(xc.q) - v(xc.qb)
echo "i_read_fast_ua = $&iread"
echo "held_fast_v = $&held"
* fast mode: WK high
dc vin 0 $&vsup 2m
wrdata snm_fast.dat v(q) v(qb)
* low-leakage mode: WK low
alter vwkin dc = 0
op
let vsup = v(vdd)
let wklo = v(wk)
echo "wk_ll_v = $&wklo"
let iread = -i(vblbc) * 1e6
let held = v(xc.q) - v(xc.qb)
echo "i_read_ll_ua = $&iread"
echo "held_ll_v = $&held"
dc vin 0 $&vsup 2m
wrdata snm_ll.dat v(q) v(qb)
.endc
.end
