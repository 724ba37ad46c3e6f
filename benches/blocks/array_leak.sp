* array_leak: standby leakage of the 16 x 16 array (yd_array), sleep (WK low) against
* released (WK high), at ff_hot (ff, 1.98 V, 125 C), to read the array-level reduction.
* Two arrays, each with its own cell supply: one asleep, one released. All word lines low
* (kit buffers on their own supply). Bitlines held at VDD by a STAND-IN for the
* precharge: one pfet_01v8 1.0/0.15 per line, gate at VSS, on a supply of its own per array
* so that the bitline leakage can be read. The final standby bench, with the real
* precharge and decoder, is benches/standby.sp (not this one).
* Data: checkerboard, Q(r, c) = (r + c) mod 2, set by .ic on the storage nodes; the stack
* mid nodes are left to the initial operating point, which (data held) puts them at their
* settled level (from a guess they take microseconds to settle, even at ff_hot: see
* benches/blocks/cell_leak.sp). Currents averaged late in a transient (150-250 ns);
* mid_drift_mv (far corner cell's off-stack mid node, 10 ns to 250 ns) shows no drift.
* Prints (uA): i_vdd_sleep, i_vdd_rel (cell supply), i_bl_sleep, i_bl_rel (bitlines),
* i_sleep, i_rel (sum) and reduction_pct = 100 * (1 - i_sleep / i_rel); bits_held counts
* the corner cells of each array that kept their data (8 of 8).

vvss vss 0 0
vdrv vdrv 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
* word lines of both arrays low; WK low (sleep) and high (released)
xbwl lo vss vss vdrv vdrv wlo sky130_fd_sc_hd__buf_2
xbws lo vss vss vdrv vdrv wk_s sky130_fd_sc_hd__buf_2
xbwr hi vss vss vdrv vdrv wk_r sky130_fd_sc_hd__buf_2

* ---- array asleep ----
vdd_s vdd_s 0 {vdd}
vpc_s vpc_s 0 {vdd}
xa_s bl0_s bl1_s bl2_s bl3_s bl4_s bl5_s bl6_s bl7_s bl8_s bl9_s bl10_s bl11_s bl12_s bl13_s bl14_s bl15_s blb0_s blb1_s blb2_s blb3_s blb4_s blb5_s blb6_s blb7_s blb8_s blb9_s blb10_s blb11_s blb12_s blb13_s blb14_s blb15_s wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wk_s vdd_s vss yd_array
* precharge stand-in, one PMOS per line
xpbl0_s bl0_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb0_s blb0_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl1_s bl1_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb1_s blb1_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl2_s bl2_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb2_s blb2_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl3_s bl3_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb3_s blb3_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl4_s bl4_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb4_s blb4_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl5_s bl5_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb5_s blb5_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl6_s bl6_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb6_s blb6_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl7_s bl7_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb7_s blb7_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl8_s bl8_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb8_s blb8_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl9_s bl9_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb9_s blb9_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl10_s bl10_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb10_s blb10_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl11_s bl11_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb11_s blb11_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl12_s bl12_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb12_s blb12_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl13_s bl13_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb13_s blb13_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl14_s bl14_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb14_s blb14_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl15_s bl15_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb15_s blb15_s vss vpc_s vpc_s sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- array released ----
vdd_r vdd_r 0 {vdd}
vpc_r vpc_r 0 {vdd}
xa_r bl0_r bl1_r bl2_r bl3_r bl4_r bl5_r bl6_r bl7_r bl8_r bl9_r bl10_r bl11_r bl12_r bl13_r bl14_r bl15_r blb0_r blb1_r blb2_r blb3_r blb4_r blb5_r blb6_r blb7_r blb8_r blb9_r blb10_r blb11_r blb12_r blb13_r blb14_r blb15_r wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wlo wk_r vdd_r vss yd_array
* precharge stand-in, one PMOS per line
xpbl0_r bl0_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb0_r blb0_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl1_r bl1_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb1_r blb1_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl2_r bl2_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb2_r blb2_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl3_r bl3_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb3_r blb3_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl4_r bl4_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb4_r blb4_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl5_r bl5_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb5_r blb5_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl6_r bl6_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb6_r blb6_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl7_r bl7_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb7_r blb7_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl8_r bl8_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb8_r blb8_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl9_r bl9_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb9_r blb9_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl10_r bl10_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb10_r blb10_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl11_r bl11_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb11_r blb11_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl12_r bl12_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb12_r blb12_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl13_r bl13_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb13_r blb13_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl14_r bl14_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb14_r blb14_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbl15_r bl15_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpblb15_r blb15_r vss vpc_r vpc_r sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stored checkerboard (typed out by a short loop: one line per cell)
.ic v(xa_s.xr0c0.q)=0 v(xa_s.xr0c0.qb)={vdd}
+ v(xa_s.xr0c1.q)={vdd} v(xa_s.xr0c1.qb)=0
+ v(xa_s.xr0c2.q)=0 v(xa_s.xr0c2.qb)={vdd}
+ v(xa_s.xr0c3.q)={vdd} v(xa_s.xr0c3.qb)=0
+ v(xa_s.xr0c4.q)=0 v(xa_s.xr0c4.qb)={vdd}
+ v(xa_s.xr0c5.q)={vdd} v(xa_s.xr0c5.qb)=0
+ v(xa_s.xr0c6.q)=0 v(xa_s.xr0c6.qb)={vdd}
+ v(xa_s.xr0c7.q)={vdd} v(xa_s.xr0c7.qb)=0
+ v(xa_s.xr0c8.q)=0 v(xa_s.xr0c8.qb)={vdd}
+ v(xa_s.xr0c9.q)={vdd} v(xa_s.xr0c9.qb)=0
+ v(xa_s.xr0c10.q)=0 v(xa_s.xr0c10.qb)={vdd}
+ v(xa_s.xr0c11.q)={vdd} v(xa_s.xr0c11.qb)=0
+ v(xa_s.xr0c12.q)=0 v(xa_s.xr0c12.qb)={vdd}
+ v(xa_s.xr0c13.q)={vdd} v(xa_s.xr0c13.qb)=0
+ v(xa_s.xr0c14.q)=0 v(xa_s.xr0c14.qb)={vdd}
+ v(xa_s.xr0c15.q)={vdd} v(xa_s.xr0c15.qb)=0
+ v(xa_s.xr1c0.q)={vdd} v(xa_s.xr1c0.qb)=0
+ v(xa_s.xr1c1.q)=0 v(xa_s.xr1c1.qb)={vdd}
+ v(xa_s.xr1c2.q)={vdd} v(xa_s.xr1c2.qb)=0
+ v(xa_s.xr1c3.q)=0 v(xa_s.xr1c3.qb)={vdd}
+ v(xa_s.xr1c4.q)={vdd} v(xa_s.xr1c4.qb)=0
+ v(xa_s.xr1c5.q)=0 v(xa_s.xr1c5.qb)={vdd}
+ v(xa_s.xr1c6.q)={vdd} v(xa_s.xr1c6.qb)=0
+ v(xa_s.xr1c7.q)=0 v(xa_s.xr1c7.qb)={vdd}
+ v(xa_s.xr1c8.q)={vdd} v(xa_s.xr1c8.qb)=0
+ v(xa_s.xr1c9.q)=0 v(xa_s.xr1c9.qb)={vdd}
+ v(xa_s.xr1c10.q)={vdd} v(xa_s.xr1c10.qb)=0
+ v(xa_s.xr1c11.q)=0 v(xa_s.xr1c11.qb)={vdd}
+ v(xa_s.xr1c12.q)={vdd} v(xa_s.xr1c12.qb)=0
+ v(xa_s.xr1c13.q)=0 v(xa_s.xr1c13.qb)={vdd}
+ v(xa_s.xr1c14.q)={vdd} v(xa_s.xr1c14.qb)=0
+ v(xa_s.xr1c15.q)=0 v(xa_s.xr1c15.qb)={vdd}
+ v(xa_s.xr2c0.q)=0 v(xa_s.xr2c0.qb)={vdd}
+ v(xa_s.xr2c1.q)={vdd} v(xa_s.xr2c1.qb)=0
+ v(xa_s.xr2c2.q)=0 v(xa_s.xr2c2.qb)={vdd}
+ v(xa_s.xr2c3.q)={vdd} v(xa_s.xr2c3.qb)=0
+ v(xa_s.xr2c4.q)=0 v(xa_s.xr2c4.qb)={vdd}
+ v(xa_s.xr2c5.q)={vdd} v(xa_s.xr2c5.qb)=0
+ v(xa_s.xr2c6.q)=0 v(xa_s.xr2c6.qb)={vdd}
+ v(xa_s.xr2c7.q)={vdd} v(xa_s.xr2c7.qb)=0
+ v(xa_s.xr2c8.q)=0 v(xa_s.xr2c8.qb)={vdd}
+ v(xa_s.xr2c9.q)={vdd} v(xa_s.xr2c9.qb)=0
+ v(xa_s.xr2c10.q)=0 v(xa_s.xr2c10.qb)={vdd}
+ v(xa_s.xr2c11.q)={vdd} v(xa_s.xr2c11.qb)=0
+ v(xa_s.xr2c12.q)=0 v(xa_s.xr2c12.qb)={vdd}
+ v(xa_s.xr2c13.q)={vdd} v(xa_s.xr2c13.qb)=0
+ v(xa_s.xr2c14.q)=0 v(xa_s.xr2c14.qb)={vdd}
+ v(xa_s.xr2c15.q)={vdd} v(xa_s.xr2c15.qb)=0
+ v(xa_s.xr3c0.q)={vdd} v(xa_s.xr3c0.qb)=0
+ v(xa_s.xr3c1.q)=0 v(xa_s.xr3c1.qb)={vdd}
+ v(xa_s.xr3c2.q)={vdd} v(xa_s.xr3c2.qb)=0
+ v(xa_s.xr3c3.q)=0 v(xa_s.xr3c3.qb)={vdd}
+ v(xa_s.xr3c4.q)={vdd} v(xa_s.xr3c4.qb)=0
+ v(xa_s.xr3c5.q)=0 v(xa_s.xr3c5.qb)={vdd}
+ v(xa_s.xr3c6.q)={vdd} v(xa_s.xr3c6.qb)=0
+ v(xa_s.xr3c7.q)=0 v(xa_s.xr3c7.qb)={vdd}
+ v(xa_s.xr3c8.q)={vdd} v(xa_s.xr3c8.qb)=0
+ v(xa_s.xr3c9.q)=0 v(xa_s.xr3c9.qb)={vdd}
+ v(xa_s.xr3c10.q)={vdd} v(xa_s.xr3c10.qb)=0
+ v(xa_s.xr3c11.q)=0 v(xa_s.xr3c11.qb)={vdd}
+ v(xa_s.xr3c12.q)={vdd} v(xa_s.xr3c12.qb)=0
+ v(xa_s.xr3c13.q)=0 v(xa_s.xr3c13.qb)={vdd}
+ v(xa_s.xr3c14.q)={vdd} v(xa_s.xr3c14.qb)=0
+ v(xa_s.xr3c15.q)=0 v(xa_s.xr3c15.qb)={vdd}
+ v(xa_s.xr4c0.q)=0 v(xa_s.xr4c0.qb)={vdd}
+ v(xa_s.xr4c1.q)={vdd} v(xa_s.xr4c1.qb)=0
+ v(xa_s.xr4c2.q)=0 v(xa_s.xr4c2.qb)={vdd}
+ v(xa_s.xr4c3.q)={vdd} v(xa_s.xr4c3.qb)=0
+ v(xa_s.xr4c4.q)=0 v(xa_s.xr4c4.qb)={vdd}
+ v(xa_s.xr4c5.q)={vdd} v(xa_s.xr4c5.qb)=0
+ v(xa_s.xr4c6.q)=0 v(xa_s.xr4c6.qb)={vdd}
+ v(xa_s.xr4c7.q)={vdd} v(xa_s.xr4c7.qb)=0
+ v(xa_s.xr4c8.q)=0 v(xa_s.xr4c8.qb)={vdd}
+ v(xa_s.xr4c9.q)={vdd} v(xa_s.xr4c9.qb)=0
+ v(xa_s.xr4c10.q)=0 v(xa_s.xr4c10.qb)={vdd}
+ v(xa_s.xr4c11.q)={vdd} v(xa_s.xr4c11.qb)=0
+ v(xa_s.xr4c12.q)=0 v(xa_s.xr4c12.qb)={vdd}
+ v(xa_s.xr4c13.q)={vdd} v(xa_s.xr4c13.qb)=0
+ v(xa_s.xr4c14.q)=0 v(xa_s.xr4c14.qb)={vdd}
+ v(xa_s.xr4c15.q)={vdd} v(xa_s.xr4c15.qb)=0
+ v(xa_s.xr5c0.q)={vdd} v(xa_s.xr5c0.qb)=0
+ v(xa_s.xr5c1.q)=0 v(xa_s.xr5c1.qb)={vdd}
+ v(xa_s.xr5c2.q)={vdd} v(xa_s.xr5c2.qb)=0
+ v(xa_s.xr5c3.q)=0 v(xa_s.xr5c3.qb)={vdd}
+ v(xa_s.xr5c4.q)={vdd} v(xa_s.xr5c4.qb)=0
+ v(xa_s.xr5c5.q)=0 v(xa_s.xr5c5.qb)={vdd}
+ v(xa_s.xr5c6.q)={vdd} v(xa_s.xr5c6.qb)=0
+ v(xa_s.xr5c7.q)=0 v(xa_s.xr5c7.qb)={vdd}
+ v(xa_s.xr5c8.q)={vdd} v(xa_s.xr5c8.qb)=0
+ v(xa_s.xr5c9.q)=0 v(xa_s.xr5c9.qb)={vdd}
+ v(xa_s.xr5c10.q)={vdd} v(xa_s.xr5c10.qb)=0
+ v(xa_s.xr5c11.q)=0 v(xa_s.xr5c11.qb)={vdd}
+ v(xa_s.xr5c12.q)={vdd} v(xa_s.xr5c12.qb)=0
+ v(xa_s.xr5c13.q)=0 v(xa_s.xr5c13.qb)={vdd}
+ v(xa_s.xr5c14.q)={vdd} v(xa_s.xr5c14.qb)=0
+ v(xa_s.xr5c15.q)=0 v(xa_s.xr5c15.qb)={vdd}
+ v(xa_s.xr6c0.q)=0 v(xa_s.xr6c0.qb)={vdd}
+ v(xa_s.xr6c1.q)={vdd} v(xa_s.xr6c1.qb)=0
+ v(xa_s.xr6c2.q)=0 v(xa_s.xr6c2.qb)={vdd}
+ v(xa_s.xr6c3.q)={vdd} v(xa_s.xr6c3.qb)=0
+ v(xa_s.xr6c4.q)=0 v(xa_s.xr6c4.qb)={vdd}
+ v(xa_s.xr6c5.q)={vdd} v(xa_s.xr6c5.qb)=0
+ v(xa_s.xr6c6.q)=0 v(xa_s.xr6c6.qb)={vdd}
+ v(xa_s.xr6c7.q)={vdd} v(xa_s.xr6c7.qb)=0
+ v(xa_s.xr6c8.q)=0 v(xa_s.xr6c8.qb)={vdd}
+ v(xa_s.xr6c9.q)={vdd} v(xa_s.xr6c9.qb)=0
+ v(xa_s.xr6c10.q)=0 v(xa_s.xr6c10.qb)={vdd}
+ v(xa_s.xr6c11.q)={vdd} v(xa_s.xr6c11.qb)=0
+ v(xa_s.xr6c12.q)=0 v(xa_s.xr6c12.qb)={vdd}
+ v(xa_s.xr6c13.q)={vdd} v(xa_s.xr6c13.qb)=0
+ v(xa_s.xr6c14.q)=0 v(xa_s.xr6c14.qb)={vdd}
+ v(xa_s.xr6c15.q)={vdd} v(xa_s.xr6c15.qb)=0
+ v(xa_s.xr7c0.q)={vdd} v(xa_s.xr7c0.qb)=0
+ v(xa_s.xr7c1.q)=0 v(xa_s.xr7c1.qb)={vdd}
+ v(xa_s.xr7c2.q)={vdd} v(xa_s.xr7c2.qb)=0
+ v(xa_s.xr7c3.q)=0 v(xa_s.xr7c3.qb)={vdd}
+ v(xa_s.xr7c4.q)={vdd} v(xa_s.xr7c4.qb)=0
+ v(xa_s.xr7c5.q)=0 v(xa_s.xr7c5.qb)={vdd}
+ v(xa_s.xr7c6.q)={vdd} v(xa_s.xr7c6.qb)=0
+ v(xa_s.xr7c7.q)=0 v(xa_s.xr7c7.qb)={vdd}
+ v(xa_s.xr7c8.q)={vdd} v(xa_s.xr7c8.qb)=0
+ v(xa_s.xr7c9.q)=0 v(xa_s.xr7c9.qb)={vdd}
+ v(xa_s.xr7c10.q)={vdd} v(xa_s.xr7c10.qb)=0
+ v(xa_s.xr7c11.q)=0 v(xa_s.xr7c11.qb)={vdd}
+ v(xa_s.xr7c12.q)={vdd} v(xa_s.xr7c12.qb)=0
+ v(xa_s.xr7c13.q)=0 v(xa_s.xr7c13.qb)={vdd}
+ v(xa_s.xr7c14.q)={vdd} v(xa_s.xr7c14.qb)=0
+ v(xa_s.xr7c15.q)=0 v(xa_s.xr7c15.qb)={vdd}
+ v(xa_s.xr8c0.q)=0 v(xa_s.xr8c0.qb)={vdd}
+ v(xa_s.xr8c1.q)={vdd} v(xa_s.xr8c1.qb)=0
+ v(xa_s.xr8c2.q)=0 v(xa_s.xr8c2.qb)={vdd}
+ v(xa_s.xr8c3.q)={vdd} v(xa_s.xr8c3.qb)=0
+ v(xa_s.xr8c4.q)=0 v(xa_s.xr8c4.qb)={vdd}
+ v(xa_s.xr8c5.q)={vdd} v(xa_s.xr8c5.qb)=0
+ v(xa_s.xr8c6.q)=0 v(xa_s.xr8c6.qb)={vdd}
+ v(xa_s.xr8c7.q)={vdd} v(xa_s.xr8c7.qb)=0
+ v(xa_s.xr8c8.q)=0 v(xa_s.xr8c8.qb)={vdd}
+ v(xa_s.xr8c9.q)={vdd} v(xa_s.xr8c9.qb)=0
+ v(xa_s.xr8c10.q)=0 v(xa_s.xr8c10.qb)={vdd}
+ v(xa_s.xr8c11.q)={vdd} v(xa_s.xr8c11.qb)=0
+ v(xa_s.xr8c12.q)=0 v(xa_s.xr8c12.qb)={vdd}
+ v(xa_s.xr8c13.q)={vdd} v(xa_s.xr8c13.qb)=0
+ v(xa_s.xr8c14.q)=0 v(xa_s.xr8c14.qb)={vdd}
+ v(xa_s.xr8c15.q)={vdd} v(xa_s.xr8c15.qb)=0
+ v(xa_s.xr9c0.q)={vdd} v(xa_s.xr9c0.qb)=0
+ v(xa_s.xr9c1.q)=0 v(xa_s.xr9c1.qb)={vdd}
+ v(xa_s.xr9c2.q)={vdd} v(xa_s.xr9c2.qb)=0
+ v(xa_s.xr9c3.q)=0 v(xa_s.xr9c3.qb)={vdd}
+ v(xa_s.xr9c4.q)={vdd} v(xa_s.xr9c4.qb)=0
+ v(xa_s.xr9c5.q)=0 v(xa_s.xr9c5.qb)={vdd}
+ v(xa_s.xr9c6.q)={vdd} v(xa_s.xr9c6.qb)=0
+ v(xa_s.xr9c7.q)=0 v(xa_s.xr9c7.qb)={vdd}
+ v(xa_s.xr9c8.q)={vdd} v(xa_s.xr9c8.qb)=0
+ v(xa_s.xr9c9.q)=0 v(xa_s.xr9c9.qb)={vdd}
+ v(xa_s.xr9c10.q)={vdd} v(xa_s.xr9c10.qb)=0
+ v(xa_s.xr9c11.q)=0 v(xa_s.xr9c11.qb)={vdd}
+ v(xa_s.xr9c12.q)={vdd} v(xa_s.xr9c12.qb)=0
+ v(xa_s.xr9c13.q)=0 v(xa_s.xr9c13.qb)={vdd}
+ v(xa_s.xr9c14.q)={vdd} v(xa_s.xr9c14.qb)=0
+ v(xa_s.xr9c15.q)=0 v(xa_s.xr9c15.qb)={vdd}
+ v(xa_s.xr10c0.q)=0 v(xa_s.xr10c0.qb)={vdd}
+ v(xa_s.xr10c1.q)={vdd} v(xa_s.xr10c1.qb)=0
+ v(xa_s.xr10c2.q)=0 v(xa_s.xr10c2.qb)={vdd}
+ v(xa_s.xr10c3.q)={vdd} v(xa_s.xr10c3.qb)=0
+ v(xa_s.xr10c4.q)=0 v(xa_s.xr10c4.qb)={vdd}
+ v(xa_s.xr10c5.q)={vdd} v(xa_s.xr10c5.qb)=0
+ v(xa_s.xr10c6.q)=0 v(xa_s.xr10c6.qb)={vdd}
+ v(xa_s.xr10c7.q)={vdd} v(xa_s.xr10c7.qb)=0
+ v(xa_s.xr10c8.q)=0 v(xa_s.xr10c8.qb)={vdd}
+ v(xa_s.xr10c9.q)={vdd} v(xa_s.xr10c9.qb)=0
+ v(xa_s.xr10c10.q)=0 v(xa_s.xr10c10.qb)={vdd}
+ v(xa_s.xr10c11.q)={vdd} v(xa_s.xr10c11.qb)=0
+ v(xa_s.xr10c12.q)=0 v(xa_s.xr10c12.qb)={vdd}
+ v(xa_s.xr10c13.q)={vdd} v(xa_s.xr10c13.qb)=0
+ v(xa_s.xr10c14.q)=0 v(xa_s.xr10c14.qb)={vdd}
+ v(xa_s.xr10c15.q)={vdd} v(xa_s.xr10c15.qb)=0
+ v(xa_s.xr11c0.q)={vdd} v(xa_s.xr11c0.qb)=0
+ v(xa_s.xr11c1.q)=0 v(xa_s.xr11c1.qb)={vdd}
+ v(xa_s.xr11c2.q)={vdd} v(xa_s.xr11c2.qb)=0
+ v(xa_s.xr11c3.q)=0 v(xa_s.xr11c3.qb)={vdd}
+ v(xa_s.xr11c4.q)={vdd} v(xa_s.xr11c4.qb)=0
+ v(xa_s.xr11c5.q)=0 v(xa_s.xr11c5.qb)={vdd}
+ v(xa_s.xr11c6.q)={vdd} v(xa_s.xr11c6.qb)=0
+ v(xa_s.xr11c7.q)=0 v(xa_s.xr11c7.qb)={vdd}
+ v(xa_s.xr11c8.q)={vdd} v(xa_s.xr11c8.qb)=0
+ v(xa_s.xr11c9.q)=0 v(xa_s.xr11c9.qb)={vdd}
+ v(xa_s.xr11c10.q)={vdd} v(xa_s.xr11c10.qb)=0
+ v(xa_s.xr11c11.q)=0 v(xa_s.xr11c11.qb)={vdd}
+ v(xa_s.xr11c12.q)={vdd} v(xa_s.xr11c12.qb)=0
+ v(xa_s.xr11c13.q)=0 v(xa_s.xr11c13.qb)={vdd}
+ v(xa_s.xr11c14.q)={vdd} v(xa_s.xr11c14.qb)=0
+ v(xa_s.xr11c15.q)=0 v(xa_s.xr11c15.qb)={vdd}
+ v(xa_s.xr12c0.q)=0 v(xa_s.xr12c0.qb)={vdd}
+ v(xa_s.xr12c1.q)={vdd} v(xa_s.xr12c1.qb)=0
+ v(xa_s.xr12c2.q)=0 v(xa_s.xr12c2.qb)={vdd}
+ v(xa_s.xr12c3.q)={vdd} v(xa_s.xr12c3.qb)=0
+ v(xa_s.xr12c4.q)=0 v(xa_s.xr12c4.qb)={vdd}
+ v(xa_s.xr12c5.q)={vdd} v(xa_s.xr12c5.qb)=0
+ v(xa_s.xr12c6.q)=0 v(xa_s.xr12c6.qb)={vdd}
+ v(xa_s.xr12c7.q)={vdd} v(xa_s.xr12c7.qb)=0
+ v(xa_s.xr12c8.q)=0 v(xa_s.xr12c8.qb)={vdd}
+ v(xa_s.xr12c9.q)={vdd} v(xa_s.xr12c9.qb)=0
+ v(xa_s.xr12c10.q)=0 v(xa_s.xr12c10.qb)={vdd}
+ v(xa_s.xr12c11.q)={vdd} v(xa_s.xr12c11.qb)=0
+ v(xa_s.xr12c12.q)=0 v(xa_s.xr12c12.qb)={vdd}
+ v(xa_s.xr12c13.q)={vdd} v(xa_s.xr12c13.qb)=0
+ v(xa_s.xr12c14.q)=0 v(xa_s.xr12c14.qb)={vdd}
+ v(xa_s.xr12c15.q)={vdd} v(xa_s.xr12c15.qb)=0
+ v(xa_s.xr13c0.q)={vdd} v(xa_s.xr13c0.qb)=0
+ v(xa_s.xr13c1.q)=0 v(xa_s.xr13c1.qb)={vdd}
+ v(xa_s.xr13c2.q)={vdd} v(xa_s.xr13c2.qb)=0
+ v(xa_s.xr13c3.q)=0 v(xa_s.xr13c3.qb)={vdd}
+ v(xa_s.xr13c4.q)={vdd} v(xa_s.xr13c4.qb)=0
+ v(xa_s.xr13c5.q)=0 v(xa_s.xr13c5.qb)={vdd}
+ v(xa_s.xr13c6.q)={vdd} v(xa_s.xr13c6.qb)=0
+ v(xa_s.xr13c7.q)=0 v(xa_s.xr13c7.qb)={vdd}
+ v(xa_s.xr13c8.q)={vdd} v(xa_s.xr13c8.qb)=0
+ v(xa_s.xr13c9.q)=0 v(xa_s.xr13c9.qb)={vdd}
+ v(xa_s.xr13c10.q)={vdd} v(xa_s.xr13c10.qb)=0
+ v(xa_s.xr13c11.q)=0 v(xa_s.xr13c11.qb)={vdd}
+ v(xa_s.xr13c12.q)={vdd} v(xa_s.xr13c12.qb)=0
+ v(xa_s.xr13c13.q)=0 v(xa_s.xr13c13.qb)={vdd}
+ v(xa_s.xr13c14.q)={vdd} v(xa_s.xr13c14.qb)=0
+ v(xa_s.xr13c15.q)=0 v(xa_s.xr13c15.qb)={vdd}
+ v(xa_s.xr14c0.q)=0 v(xa_s.xr14c0.qb)={vdd}
+ v(xa_s.xr14c1.q)={vdd} v(xa_s.xr14c1.qb)=0
+ v(xa_s.xr14c2.q)=0 v(xa_s.xr14c2.qb)={vdd}
+ v(xa_s.xr14c3.q)={vdd} v(xa_s.xr14c3.qb)=0
+ v(xa_s.xr14c4.q)=0 v(xa_s.xr14c4.qb)={vdd}
+ v(xa_s.xr14c5.q)={vdd} v(xa_s.xr14c5.qb)=0
+ v(xa_s.xr14c6.q)=0 v(xa_s.xr14c6.qb)={vdd}
+ v(xa_s.xr14c7.q)={vdd} v(xa_s.xr14c7.qb)=0
+ v(xa_s.xr14c8.q)=0 v(xa_s.xr14c8.qb)={vdd}
+ v(xa_s.xr14c9.q)={vdd} v(xa_s.xr14c9.qb)=0
+ v(xa_s.xr14c10.q)=0 v(xa_s.xr14c10.qb)={vdd}
+ v(xa_s.xr14c11.q)={vdd} v(xa_s.xr14c11.qb)=0
+ v(xa_s.xr14c12.q)=0 v(xa_s.xr14c12.qb)={vdd}
+ v(xa_s.xr14c13.q)={vdd} v(xa_s.xr14c13.qb)=0
+ v(xa_s.xr14c14.q)=0 v(xa_s.xr14c14.qb)={vdd}
+ v(xa_s.xr14c15.q)={vdd} v(xa_s.xr14c15.qb)=0
+ v(xa_s.xr15c0.q)={vdd} v(xa_s.xr15c0.qb)=0
+ v(xa_s.xr15c1.q)=0 v(xa_s.xr15c1.qb)={vdd}
+ v(xa_s.xr15c2.q)={vdd} v(xa_s.xr15c2.qb)=0
+ v(xa_s.xr15c3.q)=0 v(xa_s.xr15c3.qb)={vdd}
+ v(xa_s.xr15c4.q)={vdd} v(xa_s.xr15c4.qb)=0
+ v(xa_s.xr15c5.q)=0 v(xa_s.xr15c5.qb)={vdd}
+ v(xa_s.xr15c6.q)={vdd} v(xa_s.xr15c6.qb)=0
+ v(xa_s.xr15c7.q)=0 v(xa_s.xr15c7.qb)={vdd}
+ v(xa_s.xr15c8.q)={vdd} v(xa_s.xr15c8.qb)=0
+ v(xa_s.xr15c9.q)=0 v(xa_s.xr15c9.qb)={vdd}
+ v(xa_s.xr15c10.q)={vdd} v(xa_s.xr15c10.qb)=0
+ v(xa_s.xr15c11.q)=0 v(xa_s.xr15c11.qb)={vdd}
+ v(xa_s.xr15c12.q)={vdd} v(xa_s.xr15c12.qb)=0
+ v(xa_s.xr15c13.q)=0 v(xa_s.xr15c13.qb)={vdd}
+ v(xa_s.xr15c14.q)={vdd} v(xa_s.xr15c14.qb)=0
+ v(xa_s.xr15c15.q)=0 v(xa_s.xr15c15.qb)={vdd}
+ v(xa_r.xr0c0.q)=0 v(xa_r.xr0c0.qb)={vdd}
+ v(xa_r.xr0c1.q)={vdd} v(xa_r.xr0c1.qb)=0
+ v(xa_r.xr0c2.q)=0 v(xa_r.xr0c2.qb)={vdd}
+ v(xa_r.xr0c3.q)={vdd} v(xa_r.xr0c3.qb)=0
+ v(xa_r.xr0c4.q)=0 v(xa_r.xr0c4.qb)={vdd}
+ v(xa_r.xr0c5.q)={vdd} v(xa_r.xr0c5.qb)=0
+ v(xa_r.xr0c6.q)=0 v(xa_r.xr0c6.qb)={vdd}
+ v(xa_r.xr0c7.q)={vdd} v(xa_r.xr0c7.qb)=0
+ v(xa_r.xr0c8.q)=0 v(xa_r.xr0c8.qb)={vdd}
+ v(xa_r.xr0c9.q)={vdd} v(xa_r.xr0c9.qb)=0
+ v(xa_r.xr0c10.q)=0 v(xa_r.xr0c10.qb)={vdd}
+ v(xa_r.xr0c11.q)={vdd} v(xa_r.xr0c11.qb)=0
+ v(xa_r.xr0c12.q)=0 v(xa_r.xr0c12.qb)={vdd}
+ v(xa_r.xr0c13.q)={vdd} v(xa_r.xr0c13.qb)=0
+ v(xa_r.xr0c14.q)=0 v(xa_r.xr0c14.qb)={vdd}
+ v(xa_r.xr0c15.q)={vdd} v(xa_r.xr0c15.qb)=0
+ v(xa_r.xr1c0.q)={vdd} v(xa_r.xr1c0.qb)=0
+ v(xa_r.xr1c1.q)=0 v(xa_r.xr1c1.qb)={vdd}
+ v(xa_r.xr1c2.q)={vdd} v(xa_r.xr1c2.qb)=0
+ v(xa_r.xr1c3.q)=0 v(xa_r.xr1c3.qb)={vdd}
+ v(xa_r.xr1c4.q)={vdd} v(xa_r.xr1c4.qb)=0
+ v(xa_r.xr1c5.q)=0 v(xa_r.xr1c5.qb)={vdd}
+ v(xa_r.xr1c6.q)={vdd} v(xa_r.xr1c6.qb)=0
+ v(xa_r.xr1c7.q)=0 v(xa_r.xr1c7.qb)={vdd}
+ v(xa_r.xr1c8.q)={vdd} v(xa_r.xr1c8.qb)=0
+ v(xa_r.xr1c9.q)=0 v(xa_r.xr1c9.qb)={vdd}
+ v(xa_r.xr1c10.q)={vdd} v(xa_r.xr1c10.qb)=0
+ v(xa_r.xr1c11.q)=0 v(xa_r.xr1c11.qb)={vdd}
+ v(xa_r.xr1c12.q)={vdd} v(xa_r.xr1c12.qb)=0
+ v(xa_r.xr1c13.q)=0 v(xa_r.xr1c13.qb)={vdd}
+ v(xa_r.xr1c14.q)={vdd} v(xa_r.xr1c14.qb)=0
+ v(xa_r.xr1c15.q)=0 v(xa_r.xr1c15.qb)={vdd}
+ v(xa_r.xr2c0.q)=0 v(xa_r.xr2c0.qb)={vdd}
+ v(xa_r.xr2c1.q)={vdd} v(xa_r.xr2c1.qb)=0
+ v(xa_r.xr2c2.q)=0 v(xa_r.xr2c2.qb)={vdd}
+ v(xa_r.xr2c3.q)={vdd} v(xa_r.xr2c3.qb)=0
+ v(xa_r.xr2c4.q)=0 v(xa_r.xr2c4.qb)={vdd}
+ v(xa_r.xr2c5.q)={vdd} v(xa_r.xr2c5.qb)=0
+ v(xa_r.xr2c6.q)=0 v(xa_r.xr2c6.qb)={vdd}
+ v(xa_r.xr2c7.q)={vdd} v(xa_r.xr2c7.qb)=0
+ v(xa_r.xr2c8.q)=0 v(xa_r.xr2c8.qb)={vdd}
+ v(xa_r.xr2c9.q)={vdd} v(xa_r.xr2c9.qb)=0
+ v(xa_r.xr2c10.q)=0 v(xa_r.xr2c10.qb)={vdd}
+ v(xa_r.xr2c11.q)={vdd} v(xa_r.xr2c11.qb)=0
+ v(xa_r.xr2c12.q)=0 v(xa_r.xr2c12.qb)={vdd}
+ v(xa_r.xr2c13.q)={vdd} v(xa_r.xr2c13.qb)=0
+ v(xa_r.xr2c14.q)=0 v(xa_r.xr2c14.qb)={vdd}
+ v(xa_r.xr2c15.q)={vdd} v(xa_r.xr2c15.qb)=0
+ v(xa_r.xr3c0.q)={vdd} v(xa_r.xr3c0.qb)=0
+ v(xa_r.xr3c1.q)=0 v(xa_r.xr3c1.qb)={vdd}
+ v(xa_r.xr3c2.q)={vdd} v(xa_r.xr3c2.qb)=0
+ v(xa_r.xr3c3.q)=0 v(xa_r.xr3c3.qb)={vdd}
+ v(xa_r.xr3c4.q)={vdd} v(xa_r.xr3c4.qb)=0
+ v(xa_r.xr3c5.q)=0 v(xa_r.xr3c5.qb)={vdd}
+ v(xa_r.xr3c6.q)={vdd} v(xa_r.xr3c6.qb)=0
+ v(xa_r.xr3c7.q)=0 v(xa_r.xr3c7.qb)={vdd}
+ v(xa_r.xr3c8.q)={vdd} v(xa_r.xr3c8.qb)=0
+ v(xa_r.xr3c9.q)=0 v(xa_r.xr3c9.qb)={vdd}
+ v(xa_r.xr3c10.q)={vdd} v(xa_r.xr3c10.qb)=0
+ v(xa_r.xr3c11.q)=0 v(xa_r.xr3c11.qb)={vdd}
+ v(xa_r.xr3c12.q)={vdd} v(xa_r.xr3c12.qb)=0
+ v(xa_r.xr3c13.q)=0 v(xa_r.xr3c13.qb)={vdd}
+ v(xa_r.xr3c14.q)={vdd} v(xa_r.xr3c14.qb)=0
+ v(xa_r.xr3c15.q)=0 v(xa_r.xr3c15.qb)={vdd}
+ v(xa_r.xr4c0.q)=0 v(xa_r.xr4c0.qb)={vdd}
+ v(xa_r.xr4c1.q)={vdd} v(xa_r.xr4c1.qb)=0
+ v(xa_r.xr4c2.q)=0 v(xa_r.xr4c2.qb)={vdd}
+ v(xa_r.xr4c3.q)={vdd} v(xa_r.xr4c3.qb)=0
+ v(xa_r.xr4c4.q)=0 v(xa_r.xr4c4.qb)={vdd}
+ v(xa_r.xr4c5.q)={vdd} v(xa_r.xr4c5.qb)=0
+ v(xa_r.xr4c6.q)=0 v(xa_r.xr4c6.qb)={vdd}
+ v(xa_r.xr4c7.q)={vdd} v(xa_r.xr4c7.qb)=0
+ v(xa_r.xr4c8.q)=0 v(xa_r.xr4c8.qb)={vdd}
+ v(xa_r.xr4c9.q)={vdd} v(xa_r.xr4c9.qb)=0
+ v(xa_r.xr4c10.q)=0 v(xa_r.xr4c10.qb)={vdd}
+ v(xa_r.xr4c11.q)={vdd} v(xa_r.xr4c11.qb)=0
+ v(xa_r.xr4c12.q)=0 v(xa_r.xr4c12.qb)={vdd}
+ v(xa_r.xr4c13.q)={vdd} v(xa_r.xr4c13.qb)=0
+ v(xa_r.xr4c14.q)=0 v(xa_r.xr4c14.qb)={vdd}
+ v(xa_r.xr4c15.q)={vdd} v(xa_r.xr4c15.qb)=0
+ v(xa_r.xr5c0.q)={vdd} v(xa_r.xr5c0.qb)=0
+ v(xa_r.xr5c1.q)=0 v(xa_r.xr5c1.qb)={vdd}
+ v(xa_r.xr5c2.q)={vdd} v(xa_r.xr5c2.qb)=0
+ v(xa_r.xr5c3.q)=0 v(xa_r.xr5c3.qb)={vdd}
+ v(xa_r.xr5c4.q)={vdd} v(xa_r.xr5c4.qb)=0
+ v(xa_r.xr5c5.q)=0 v(xa_r.xr5c5.qb)={vdd}
+ v(xa_r.xr5c6.q)={vdd} v(xa_r.xr5c6.qb)=0
+ v(xa_r.xr5c7.q)=0 v(xa_r.xr5c7.qb)={vdd}
+ v(xa_r.xr5c8.q)={vdd} v(xa_r.xr5c8.qb)=0
+ v(xa_r.xr5c9.q)=0 v(xa_r.xr5c9.qb)={vdd}
+ v(xa_r.xr5c10.q)={vdd} v(xa_r.xr5c10.qb)=0
+ v(xa_r.xr5c11.q)=0 v(xa_r.xr5c11.qb)={vdd}
+ v(xa_r.xr5c12.q)={vdd} v(xa_r.xr5c12.qb)=0
+ v(xa_r.xr5c13.q)=0 v(xa_r.xr5c13.qb)={vdd}
+ v(xa_r.xr5c14.q)={vdd} v(xa_r.xr5c14.qb)=0
+ v(xa_r.xr5c15.q)=0 v(xa_r.xr5c15.qb)={vdd}
+ v(xa_r.xr6c0.q)=0 v(xa_r.xr6c0.qb)={vdd}
+ v(xa_r.xr6c1.q)={vdd} v(xa_r.xr6c1.qb)=0
+ v(xa_r.xr6c2.q)=0 v(xa_r.xr6c2.qb)={vdd}
+ v(xa_r.xr6c3.q)={vdd} v(xa_r.xr6c3.qb)=0
+ v(xa_r.xr6c4.q)=0 v(xa_r.xr6c4.qb)={vdd}
+ v(xa_r.xr6c5.q)={vdd} v(xa_r.xr6c5.qb)=0
+ v(xa_r.xr6c6.q)=0 v(xa_r.xr6c6.qb)={vdd}
+ v(xa_r.xr6c7.q)={vdd} v(xa_r.xr6c7.qb)=0
+ v(xa_r.xr6c8.q)=0 v(xa_r.xr6c8.qb)={vdd}
+ v(xa_r.xr6c9.q)={vdd} v(xa_r.xr6c9.qb)=0
+ v(xa_r.xr6c10.q)=0 v(xa_r.xr6c10.qb)={vdd}
+ v(xa_r.xr6c11.q)={vdd} v(xa_r.xr6c11.qb)=0
+ v(xa_r.xr6c12.q)=0 v(xa_r.xr6c12.qb)={vdd}
+ v(xa_r.xr6c13.q)={vdd} v(xa_r.xr6c13.qb)=0
+ v(xa_r.xr6c14.q)=0 v(xa_r.xr6c14.qb)={vdd}
+ v(xa_r.xr6c15.q)={vdd} v(xa_r.xr6c15.qb)=0
+ v(xa_r.xr7c0.q)={vdd} v(xa_r.xr7c0.qb)=0
+ v(xa_r.xr7c1.q)=0 v(xa_r.xr7c1.qb)={vdd}
+ v(xa_r.xr7c2.q)={vdd} v(xa_r.xr7c2.qb)=0
+ v(xa_r.xr7c3.q)=0 v(xa_r.xr7c3.qb)={vdd}
+ v(xa_r.xr7c4.q)={vdd} v(xa_r.xr7c4.qb)=0
+ v(xa_r.xr7c5.q)=0 v(xa_r.xr7c5.qb)={vdd}
+ v(xa_r.xr7c6.q)={vdd} v(xa_r.xr7c6.qb)=0
+ v(xa_r.xr7c7.q)=0 v(xa_r.xr7c7.qb)={vdd}
+ v(xa_r.xr7c8.q)={vdd} v(xa_r.xr7c8.qb)=0
+ v(xa_r.xr7c9.q)=0 v(xa_r.xr7c9.qb)={vdd}
+ v(xa_r.xr7c10.q)={vdd} v(xa_r.xr7c10.qb)=0
+ v(xa_r.xr7c11.q)=0 v(xa_r.xr7c11.qb)={vdd}
+ v(xa_r.xr7c12.q)={vdd} v(xa_r.xr7c12.qb)=0
+ v(xa_r.xr7c13.q)=0 v(xa_r.xr7c13.qb)={vdd}
+ v(xa_r.xr7c14.q)={vdd} v(xa_r.xr7c14.qb)=0
+ v(xa_r.xr7c15.q)=0 v(xa_r.xr7c15.qb)={vdd}
+ v(xa_r.xr8c0.q)=0 v(xa_r.xr8c0.qb)={vdd}
+ v(xa_r.xr8c1.q)={vdd} v(xa_r.xr8c1.qb)=0
+ v(xa_r.xr8c2.q)=0 v(xa_r.xr8c2.qb)={vdd}
+ v(xa_r.xr8c3.q)={vdd} v(xa_r.xr8c3.qb)=0
+ v(xa_r.xr8c4.q)=0 v(xa_r.xr8c4.qb)={vdd}
+ v(xa_r.xr8c5.q)={vdd} v(xa_r.xr8c5.qb)=0
+ v(xa_r.xr8c6.q)=0 v(xa_r.xr8c6.qb)={vdd}
+ v(xa_r.xr8c7.q)={vdd} v(xa_r.xr8c7.qb)=0
+ v(xa_r.xr8c8.q)=0 v(xa_r.xr8c8.qb)={vdd}
+ v(xa_r.xr8c9.q)={vdd} v(xa_r.xr8c9.qb)=0
+ v(xa_r.xr8c10.q)=0 v(xa_r.xr8c10.qb)={vdd}
+ v(xa_r.xr8c11.q)={vdd} v(xa_r.xr8c11.qb)=0
+ v(xa_r.xr8c12.q)=0 v(xa_r.xr8c12.qb)={vdd}
+ v(xa_r.xr8c13.q)={vdd} v(xa_r.xr8c13.qb)=0
+ v(xa_r.xr8c14.q)=0 v(xa_r.xr8c14.qb)={vdd}
+ v(xa_r.xr8c15.q)={vdd} v(xa_r.xr8c15.qb)=0
+ v(xa_r.xr9c0.q)={vdd} v(xa_r.xr9c0.qb)=0
+ v(xa_r.xr9c1.q)=0 v(xa_r.xr9c1.qb)={vdd}
+ v(xa_r.xr9c2.q)={vdd} v(xa_r.xr9c2.qb)=0
+ v(xa_r.xr9c3.q)=0 v(xa_r.xr9c3.qb)={vdd}
+ v(xa_r.xr9c4.q)={vdd} v(xa_r.xr9c4.qb)=0
+ v(xa_r.xr9c5.q)=0 v(xa_r.xr9c5.qb)={vdd}
+ v(xa_r.xr9c6.q)={vdd} v(xa_r.xr9c6.qb)=0
+ v(xa_r.xr9c7.q)=0 v(xa_r.xr9c7.qb)={vdd}
+ v(xa_r.xr9c8.q)={vdd} v(xa_r.xr9c8.qb)=0
+ v(xa_r.xr9c9.q)=0 v(xa_r.xr9c9.qb)={vdd}
+ v(xa_r.xr9c10.q)={vdd} v(xa_r.xr9c10.qb)=0
+ v(xa_r.xr9c11.q)=0 v(xa_r.xr9c11.qb)={vdd}
+ v(xa_r.xr9c12.q)={vdd} v(xa_r.xr9c12.qb)=0
+ v(xa_r.xr9c13.q)=0 v(xa_r.xr9c13.qb)={vdd}
+ v(xa_r.xr9c14.q)={vdd} v(xa_r.xr9c14.qb)=0
+ v(xa_r.xr9c15.q)=0 v(xa_r.xr9c15.qb)={vdd}
+ v(xa_r.xr10c0.q)=0 v(xa_r.xr10c0.qb)={vdd}
+ v(xa_r.xr10c1.q)={vdd} v(xa_r.xr10c1.qb)=0
+ v(xa_r.xr10c2.q)=0 v(xa_r.xr10c2.qb)={vdd}
+ v(xa_r.xr10c3.q)={vdd} v(xa_r.xr10c3.qb)=0
+ v(xa_r.xr10c4.q)=0 v(xa_r.xr10c4.qb)={vdd}
+ v(xa_r.xr10c5.q)={vdd} v(xa_r.xr10c5.qb)=0
+ v(xa_r.xr10c6.q)=0 v(xa_r.xr10c6.qb)={vdd}
+ v(xa_r.xr10c7.q)={vdd} v(xa_r.xr10c7.qb)=0
+ v(xa_r.xr10c8.q)=0 v(xa_r.xr10c8.qb)={vdd}
+ v(xa_r.xr10c9.q)={vdd} v(xa_r.xr10c9.qb)=0
+ v(xa_r.xr10c10.q)=0 v(xa_r.xr10c10.qb)={vdd}
+ v(xa_r.xr10c11.q)={vdd} v(xa_r.xr10c11.qb)=0
+ v(xa_r.xr10c12.q)=0 v(xa_r.xr10c12.qb)={vdd}
+ v(xa_r.xr10c13.q)={vdd} v(xa_r.xr10c13.qb)=0
+ v(xa_r.xr10c14.q)=0 v(xa_r.xr10c14.qb)={vdd}
+ v(xa_r.xr10c15.q)={vdd} v(xa_r.xr10c15.qb)=0
+ v(xa_r.xr11c0.q)={vdd} v(xa_r.xr11c0.qb)=0
+ v(xa_r.xr11c1.q)=0 v(xa_r.xr11c1.qb)={vdd}
+ v(xa_r.xr11c2.q)={vdd} v(xa_r.xr11c2.qb)=0
+ v(xa_r.xr11c3.q)=0 v(xa_r.xr11c3.qb)={vdd}
+ v(xa_r.xr11c4.q)={vdd} v(xa_r.xr11c4.qb)=0
+ v(xa_r.xr11c5.q)=0 v(xa_r.xr11c5.qb)={vdd}
+ v(xa_r.xr11c6.q)={vdd} v(xa_r.xr11c6.qb)=0
+ v(xa_r.xr11c7.q)=0 v(xa_r.xr11c7.qb)={vdd}
+ v(xa_r.xr11c8.q)={vdd} v(xa_r.xr11c8.qb)=0
+ v(xa_r.xr11c9.q)=0 v(xa_r.xr11c9.qb)={vdd}
+ v(xa_r.xr11c10.q)={vdd} v(xa_r.xr11c10.qb)=0
+ v(xa_r.xr11c11.q)=0 v(xa_r.xr11c11.qb)={vdd}
+ v(xa_r.xr11c12.q)={vdd} v(xa_r.xr11c12.qb)=0
+ v(xa_r.xr11c13.q)=0 v(xa_r.xr11c13.qb)={vdd}
+ v(xa_r.xr11c14.q)={vdd} v(xa_r.xr11c14.qb)=0
+ v(xa_r.xr11c15.q)=0 v(xa_r.xr11c15.qb)={vdd}
+ v(xa_r.xr12c0.q)=0 v(xa_r.xr12c0.qb)={vdd}
+ v(xa_r.xr12c1.q)={vdd} v(xa_r.xr12c1.qb)=0
+ v(xa_r.xr12c2.q)=0 v(xa_r.xr12c2.qb)={vdd}
+ v(xa_r.xr12c3.q)={vdd} v(xa_r.xr12c3.qb)=0
+ v(xa_r.xr12c4.q)=0 v(xa_r.xr12c4.qb)={vdd}
+ v(xa_r.xr12c5.q)={vdd} v(xa_r.xr12c5.qb)=0
+ v(xa_r.xr12c6.q)=0 v(xa_r.xr12c6.qb)={vdd}
+ v(xa_r.xr12c7.q)={vdd} v(xa_r.xr12c7.qb)=0
+ v(xa_r.xr12c8.q)=0 v(xa_r.xr12c8.qb)={vdd}
+ v(xa_r.xr12c9.q)={vdd} v(xa_r.xr12c9.qb)=0
+ v(xa_r.xr12c10.q)=0 v(xa_r.xr12c10.qb)={vdd}
+ v(xa_r.xr12c11.q)={vdd} v(xa_r.xr12c11.qb)=0
+ v(xa_r.xr12c12.q)=0 v(xa_r.xr12c12.qb)={vdd}
+ v(xa_r.xr12c13.q)={vdd} v(xa_r.xr12c13.qb)=0
+ v(xa_r.xr12c14.q)=0 v(xa_r.xr12c14.qb)={vdd}
+ v(xa_r.xr12c15.q)={vdd} v(xa_r.xr12c15.qb)=0
+ v(xa_r.xr13c0.q)={vdd} v(xa_r.xr13c0.qb)=0
+ v(xa_r.xr13c1.q)=0 v(xa_r.xr13c1.qb)={vdd}
+ v(xa_r.xr13c2.q)={vdd} v(xa_r.xr13c2.qb)=0
+ v(xa_r.xr13c3.q)=0 v(xa_r.xr13c3.qb)={vdd}
+ v(xa_r.xr13c4.q)={vdd} v(xa_r.xr13c4.qb)=0
+ v(xa_r.xr13c5.q)=0 v(xa_r.xr13c5.qb)={vdd}
+ v(xa_r.xr13c6.q)={vdd} v(xa_r.xr13c6.qb)=0
+ v(xa_r.xr13c7.q)=0 v(xa_r.xr13c7.qb)={vdd}
+ v(xa_r.xr13c8.q)={vdd} v(xa_r.xr13c8.qb)=0
+ v(xa_r.xr13c9.q)=0 v(xa_r.xr13c9.qb)={vdd}
+ v(xa_r.xr13c10.q)={vdd} v(xa_r.xr13c10.qb)=0
+ v(xa_r.xr13c11.q)=0 v(xa_r.xr13c11.qb)={vdd}
+ v(xa_r.xr13c12.q)={vdd} v(xa_r.xr13c12.qb)=0
+ v(xa_r.xr13c13.q)=0 v(xa_r.xr13c13.qb)={vdd}
+ v(xa_r.xr13c14.q)={vdd} v(xa_r.xr13c14.qb)=0
+ v(xa_r.xr13c15.q)=0 v(xa_r.xr13c15.qb)={vdd}
+ v(xa_r.xr14c0.q)=0 v(xa_r.xr14c0.qb)={vdd}
+ v(xa_r.xr14c1.q)={vdd} v(xa_r.xr14c1.qb)=0
+ v(xa_r.xr14c2.q)=0 v(xa_r.xr14c2.qb)={vdd}
+ v(xa_r.xr14c3.q)={vdd} v(xa_r.xr14c3.qb)=0
+ v(xa_r.xr14c4.q)=0 v(xa_r.xr14c4.qb)={vdd}
+ v(xa_r.xr14c5.q)={vdd} v(xa_r.xr14c5.qb)=0
+ v(xa_r.xr14c6.q)=0 v(xa_r.xr14c6.qb)={vdd}
+ v(xa_r.xr14c7.q)={vdd} v(xa_r.xr14c7.qb)=0
+ v(xa_r.xr14c8.q)=0 v(xa_r.xr14c8.qb)={vdd}
+ v(xa_r.xr14c9.q)={vdd} v(xa_r.xr14c9.qb)=0
+ v(xa_r.xr14c10.q)=0 v(xa_r.xr14c10.qb)={vdd}
+ v(xa_r.xr14c11.q)={vdd} v(xa_r.xr14c11.qb)=0
+ v(xa_r.xr14c12.q)=0 v(xa_r.xr14c12.qb)={vdd}
+ v(xa_r.xr14c13.q)={vdd} v(xa_r.xr14c13.qb)=0
+ v(xa_r.xr14c14.q)=0 v(xa_r.xr14c14.qb)={vdd}
+ v(xa_r.xr14c15.q)={vdd} v(xa_r.xr14c15.qb)=0
+ v(xa_r.xr15c0.q)={vdd} v(xa_r.xr15c0.qb)=0
+ v(xa_r.xr15c1.q)=0 v(xa_r.xr15c1.qb)={vdd}
+ v(xa_r.xr15c2.q)={vdd} v(xa_r.xr15c2.qb)=0
+ v(xa_r.xr15c3.q)=0 v(xa_r.xr15c3.qb)={vdd}
+ v(xa_r.xr15c4.q)={vdd} v(xa_r.xr15c4.qb)=0
+ v(xa_r.xr15c5.q)=0 v(xa_r.xr15c5.qb)={vdd}
+ v(xa_r.xr15c6.q)={vdd} v(xa_r.xr15c6.qb)=0
+ v(xa_r.xr15c7.q)=0 v(xa_r.xr15c7.qb)={vdd}
+ v(xa_r.xr15c8.q)={vdd} v(xa_r.xr15c8.qb)=0
+ v(xa_r.xr15c9.q)=0 v(xa_r.xr15c9.qb)={vdd}
+ v(xa_r.xr15c10.q)={vdd} v(xa_r.xr15c10.qb)=0
+ v(xa_r.xr15c11.q)=0 v(xa_r.xr15c11.qb)={vdd}
+ v(xa_r.xr15c12.q)={vdd} v(xa_r.xr15c12.qb)=0
+ v(xa_r.xr15c13.q)=0 v(xa_r.xr15c13.qb)={vdd}
+ v(xa_r.xr15c14.q)={vdd} v(xa_r.xr15c14.qb)=0
+ v(xa_r.xr15c15.q)=0 v(xa_r.xr15c15.qb)={vdd}

.control
set num_threads=1
save v(vdrv) i(vdd_s) i(vpc_s) i(vdd_r) i(vpc_r)
+ v(xa_s.xr0c0.q) v(xa_s.xr0c15.q) v(xa_s.xr15c0.q) v(xa_s.xr15c15.q)
+ v(xa_r.xr0c0.q) v(xa_r.xr0c15.q) v(xa_r.xr15c0.q) v(xa_r.xr15c15.q) v(xa_s.xr15c15.x2.mid)
tran 5n 250n
meas tran idd_s avg i(vdd_s) from=150n to=250n
meas tran ipc_s avg i(vpc_s) from=150n to=250n
meas tran idd_r avg i(vdd_r) from=150n to=250n
meas tran ipc_r avg i(vpc_r) from=150n to=250n
meas tran qs00 find v(xa_s.xr0c0.q) at=250n
meas tran qs015 find v(xa_s.xr0c15.q) at=250n
meas tran qs150 find v(xa_s.xr15c0.q) at=250n
meas tran qs1515 find v(xa_s.xr15c15.q) at=250n
meas tran qr00 find v(xa_r.xr0c0.q) at=250n
meas tran qr015 find v(xa_r.xr0c15.q) at=250n
meas tran qr150 find v(xa_r.xr15c0.q) at=250n
meas tran qr1515 find v(xa_r.xr15c15.q) at=250n
meas tran vm0 find v(xa_s.xr15c15.x2.mid) at=10n
meas tran vm1 find v(xa_s.xr15c15.x2.mid) at=250n
let mid_drift_mv = (vm1 - vm0) * 1000
let vmid_sleep_mv = vm1 * 1000
let vs = v(vdrv)[0]
* checkerboard: (0,0) and (15,15) store 0, (0,15) and (15,0) store 1
let bits_held = (qs00 lt 0.1*vs) + (qs1515 lt 0.1*vs) + (qs015 gt 0.9*vs) + (qs150 gt 0.9*vs) + (qr00 lt 0.1*vs) + (qr1515 lt 0.1*vs) + (qr015 gt 0.9*vs) + (qr150 gt 0.9*vs)
let i_vdd_sleep = -idd_s * 1e6
let i_vdd_rel = -idd_r * 1e6
let i_bl_sleep = -ipc_s * 1e6
let i_bl_rel = -ipc_r * 1e6
let i_sleep = i_vdd_sleep + i_bl_sleep
let i_rel = i_vdd_rel + i_bl_rel
let reduction_pct = 100 * (1 - i_sleep / i_rel)
echo "i_vdd_sleep = $&i_vdd_sleep"
echo "i_vdd_rel = $&i_vdd_rel"
echo "i_bl_sleep = $&i_bl_sleep"
echo "i_bl_rel = $&i_bl_rel"
echo "i_sleep = $&i_sleep"
echo "i_rel = $&i_rel"
echo "bits_held = $&bits_held"
echo "vmid_sleep_mv = $&vmid_sleep_mv"
echo "mid_drift_mv = $&mid_drift_mv"
echo "reduction_pct = $&reduction_pct"
.endc
.end
