* vss_drop: VSS drop along the drawn array's rails during a full-row read
* Row 15 reads: each of its 16 cells draws 150 uA into the VSS rail on the row boundary
* above it. That rail is a metal 1 strap 0.23 um wide with a metal 3 strap 0.8 um wide
* over it, joined in every half-cell by a via stack 2.6 um from the cell's edge. Both
* straps end on the metal 2 VSS trunks beside columns 0 and 15 (1.4 um wide, three via1
* and three via2 cuts at each row), which run 36.2 um down to the metal 1 join below
* row 0 (2.0 um high, 15 via1 cuts at each trunk); the VSS pin is the join's middle.
* Row 15 is the worst row: its rail is the farthest from the join. A cell's current
* enters the rail at the middle of its pull-down source contact, 1.55 um from its edge.
* The local interconnect under the rail, in parallel inside the cells, is left out, so the
* figure is an upper bound.
* Lengths and widths from layout/yd_array.tcl; sheet and via resistances from the kit's own
* resistor models (sky130_fd_pr__res_generic_m1, _m2, _m3, mrcvia and mrcvia2), which follow
* the corner's res setting and its temperature.
* Prints, in mV against the pin:
*   drop_mv             worst cell on the rail, as drawn
*   drop_column_0_mv    the cell of column 0, as drawn
*   drop_one_side_mv    worst cell with the left trunk cut off

.param iread=150u

* one cell's stretch of the rail, its read current and its two via stacks
.subckt rail_cell m1_left m3_left m1_right m3_right
icell 0 source {iread}
r1a m1_left source sky130_fd_pr__res_generic_m1 w=0.23 l=1.55
r1b source stack_a sky130_fd_pr__res_generic_m1 w=0.23 l=1.05
r1c stack_a stack_b sky130_fd_pr__res_generic_m1 w=0.23 l=3.4
r1d stack_b m1_right sky130_fd_pr__res_generic_m1 w=0.23 l=2.6
rv1a stack_a pad_a mrcvia
rv2a pad_a m3_a mrcvia2
rv1b stack_b pad_b mrcvia
rv2b pad_b m3_b mrcvia2
r3a m3_left m3_a sky130_fd_pr__res_generic_m3 w=0.8 l=2.6
r3b m3_a m3_b sky130_fd_pr__res_generic_m3 w=0.8 l=3.4
r3c m3_b m3_right sky130_fd_pr__res_generic_m3 w=0.8 l=2.6
.ends

vpin pin 0 0

* join halves, trunk centre to the pin at the join's middle
rjoin_l pin jl sky130_fd_pr__res_generic_m1 w=2.0 l=70.21
rjoin_r pin jr sky130_fd_pr__res_generic_m1 w=2.0 l=70.21

* join vias
rvj_l jl tl mrcvia m=15
rvj_r jr tr mrcvia m=15

* trunks, join to row 15's rail
rtrunk_l tl tl15 sky130_fd_pr__res_generic_m2 w=1.4 l=36.2
rtrunk_r tr tr15 sky130_fd_pr__res_generic_m2 w=1.4 l=36.2

* trunk vias, pads and stubs to the array's edge
rv1_l tl15 pl mrcvia m=3
rv2_l tl15 m3l mrcvia2 m=3
rpad_l pl sl sky130_fd_pr__res_generic_m1 w=0.26 l=0.7
rstub_l sl m1l sky130_fd_pr__res_generic_m1 w=0.23 l=0.71
r3stub_l m3l m3e_l sky130_fd_pr__res_generic_m3 w=0.8 l=1.41
rv1_r tr15 pr mrcvia m=3
rv2_r tr15 m3r mrcvia2 m=3
rpad_r pr sr sky130_fd_pr__res_generic_m1 w=0.26 l=0.7
rstub_r sr m1r sky130_fd_pr__res_generic_m1 w=0.23 l=0.71
r3stub_r m3r m3e_r sky130_fd_pr__res_generic_m3 w=0.8 l=1.41

* the row's cells, odd columns mirrored
x0 m1l m3e_l a1 b1 rail_cell
x1 a2 b2 a1 b1 rail_cell
x2 a2 b2 a3 b3 rail_cell
x3 a4 b4 a3 b3 rail_cell
x4 a4 b4 a5 b5 rail_cell
x5 a6 b6 a5 b5 rail_cell
x6 a6 b6 a7 b7 rail_cell
x7 a8 b8 a7 b7 rail_cell
x8 a8 b8 a9 b9 rail_cell
x9 a10 b10 a9 b9 rail_cell
x10 a10 b10 a11 b11 rail_cell
x11 a12 b12 a11 b11 rail_cell
x12 a12 b12 a13 b13 rail_cell
x13 a14 b14 a13 b13 rail_cell
x14 a14 b14 a15 b15 rail_cell
x15 m1r m3e_r a15 b15 rail_cell

.control
set num_threads=1
op
let cells = vector(16)
let cells[0] = v(x0.source)
let cells[1] = v(x1.source)
let cells[2] = v(x2.source)
let cells[3] = v(x3.source)
let cells[4] = v(x4.source)
let cells[5] = v(x5.source)
let cells[6] = v(x6.source)
let cells[7] = v(x7.source)
let cells[8] = v(x8.source)
let cells[9] = v(x9.source)
let cells[10] = v(x10.source)
let cells[11] = v(x11.source)
let cells[12] = v(x12.source)
let cells[13] = v(x13.source)
let cells[14] = v(x14.source)
let cells[15] = v(x15.source)
let drop = vecmax(cells) * 1000
let drop0 = v(x0.source) * 1000
echo "drop_mv = $&drop"
echo "drop_column_0_mv = $&drop0"
* cut the left trunk off the rail
alter rv1_l r = 1e9
alter rv2_l r = 1e9
op
let cells[0] = v(x0.source)
let drop1 = v(x0.source) * 1000
echo "drop_one_side_mv = $&drop1"
.endc
.end
