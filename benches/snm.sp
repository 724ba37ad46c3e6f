* snm: read static noise margin of yd_cell, worse of the two modes (signoff bench `snm`).
* The cell's loop is opened: its two halves (yd_half, the same subcircuit that yd_cell
* instantiates twice, each with its own mismatch draw) each see a swept input. Read bias:
* word line high (WL = VDD from a kit buffer), both bitlines clamped at VDD (the usual
* read-SNM bias: a precharged bitline at its highest level, the worst read disturb).
* Mode fast: WK = VDD (sleep devices on); mode low-leakage: WK = 0 (reads through the
* full stack). Same instances in both modes, so one sample is one cell.
* Each mode's two transfer curves go to snm_fast.dat / snm_ll.dat (wrdata, one sweep
* column, then v(q) = out of the Q half, v(qb) = out of the QB half); scripts/snm.py
* (the bench's post script) finds the largest square in each butterfly lobe and prints
* read_snm_mv = the smaller lobe of the worse mode, in mV.

vvss vss 0 0
vdd vdd 0 {vdd}
* word line and sleep line from kit buffers (full-swing levels, real driver)
vwlin wlin 0 {vdd}
xbwl wlin vss vss vdd vdd wl sky130_fd_sc_hd__buf_2
vwkin wkin 0 {vdd}
xbwk wkin vss vss vdd vdd wk sky130_fd_sc_hd__buf_2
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
