# yellow-doze layout and extraction

![yd_cell layout](img/yd_cell_layout.png)

The cell is painted once by layout/yd_array.tcl (Magic, sky130A; both pictures drawn from
build/layout/yd_array.gds of commit 9c6e55d by `scripts/plot_figures.py layout
build/layout/yd_array.gds doc/img`, in the kit's KLayout colours, with a Python that has
KLayout's module and matplotlib) and measures 8.6 um along the word line by 2.1 um along
the bitline, 18.06 um^2 per bit. Its two halves are mirror images about the cell's centre line: the Q half on the
left (access to BL) and the QB half on the right (access to BLB). Each half has its access
device at the outer edge, Na over the split pair of Nb and S in one 2.0 um wide diffusion,
and the high-threshold pull-up in a p strip shared by both halves across the centre, whose
middle contact is VDD. The two cross-couple feeds are mirror images except where they must
cross: the QB feed to the Q half's gates bridges in metal 1 over the Q feed, which stays
in local interconnect under the word-line strap. Past the VDD contact the bridge drops to
the middle of the cell, away from the word-line strap, and a metal 1 stub on Q runs beside
the strap for about the length of bridge that stays there, so Q and QB take the same
coupling to WL (see Cross-couple and word line below). Q carries 1.74 fF of wiring and QB
1.78 fF (cell r7 c7 of the extraction), and the stack's mid nodes 0.08 fF each. Each half
has a via stack from its VSS contact up to a metal 3 strap over the VSS rail, between the
bitline and VDD.

![yd_array layout](img/yd_array_layout.png)

The picture shows the array's row-0, column-0 corner, three cells by three, with the WK and
VSS trunks beside column 0 and the VSS join below row 0. Odd columns are flipped left to
right and odd rows top to bottom. Neighbouring rows share the VSS contacts and the bitline contacts, neighbouring columns share the sleep-gate poly
and its contact, and every column has one n-well stripe. On every VSS row a substrate tap
sits at each column edge and an n-well tap at each column's centre, tied to the VDD
contact above it, so there is about one tap of each kind for every two cells. The lines
are:

| net | layer | strap and pin |
|---|---|---|
| BLc, BLBc | metal 2, vertical | pins at the row-0 end |
| WLr | metal 1 along the row, poly gates contacted in every half-cell | pins at the column-0 end |
| WK | metal 1 strap along each row, sleep-gate poly contacted at every column edge | metal 2 trunk beside column 0, outside the VSS trunk, pin at its row-0 end |
| VDD | metal 2, one line per column | metal 1 rail above row 15 |
| VSS | metal 1 on every second row boundary, under a 0.8 um metal 3 strap tapped in every half-cell | metal 2 trunks (1.4 um) beside columns 0 and 15, joined by a metal 1 bar below row 0 whose middle is the pin |

The array with its trunks and the replica column (doc/blocks.md, Replica column) takes
5997.5 um^2 (signoff run signoff/yd_array.toml on the layout with k = 8), against
5530 um^2 before the replica column and 5073 um^2 with a single VSS trunk.

`make layout` writes build/layout/yd_array.mag, yd_cell.mag and yd_array.gds (never
committed). `signoff run signoff/yd_array.toml` judges the array alone: Magic's and
KLayout's DRC, LVS against the bare array that scripts/gen_array.py types out (2720
devices and 54 ports with the replica column), capacitance-only extraction, the array's standby row and the
layout fault.

## Coupling of the bitlines to WK

In every cell the WK strap passes under both bitlines alike. Beside column 0 the VSS trunk
now stands between the WK trunk and BL0, and both VSS trunks stand 1.42 um from the outer
bitline, the spacing of two bitlines of neighbouring columns. In the extraction a
bitline's fringe capacitance to the strap below grows with the distance to the next
metal 2 shape beside it, so with the trunks at that spacing, and the WK straps running on under the right trunk, the outer bitlines see the
same WK strap beside them as the bitlines inside the array. The coupling of each line to
WK, summed over every extracted capacitor between the two nets (`signoff extract
signoff/yd_array.toml`, then `tclsh scripts/net_coupling.tcl build/extracted/yd_array.spice
BL0:WK BLB0:WK ...`), on the layout of commit 68d451d (before) and of commit 9c6e55d:

| column | BL to WK before (fF) | BLB to WK before (fF) | BL to WK (fF) | BLB to WK (fF) |
|---|---|---|---|---|
| 0 | 1.409 | 0.822 | 0.824 | 0.822 |
| 1 to 14, each | 0.822 | 0.822 | 0.822 | 0.822 |
| 15 | 0.801 | 0.822 | 0.822 | 0.822 |

The 0.002 fF left on BL0 comes to under 0.5 mV of differential for a full WK swing of
1.8 V, taking the bitline's 7.26 fF of wiring alone as its capacitance (its junctions only
lower the figure).

## VSS drop of a full-row read

Both VSS trunks feed every VSS rail, and a 0.8 um metal 3 strap over each rail, tapped by
a via stack in every half-cell, carries the row's current to the trunks in place of the
0.23 um metal 1 rail alone. benches/blocks/vss_drop.sp bounds the drop: row 15, the row
farthest from the join, reads with 150 uA in each of its 16 cells, through the rail,
strap, via, trunk and join resistances of the drawing, taken from the kit's resistor
models (sky130_fd_pr__res_generic_m1, _m2, _m3, mrcvia and mrcvia2). It leaves out the
local interconnect under the rail, so the figures are upper bounds. From `signoff sim
benches/blocks/blocks.toml vss_drop --corner tt,ss_cold,ff_hot,sf_cold,fs_hot` on commit
a734bae (in mV against the pin):

| corner | drop_mv, worst cell | drop_column_0_mv | drop_one_side_mv, left trunk cut off |
|---|---|---|---|
| tt | 13.6 | 10.7 | 31.1 |
| ss_cold | 14.4 | 11.1 | 32.2 |
| ff_hot | 13.7 | 11.1 | 31.7 |
| sf_cold | 10.8 | 8.5 | 24.5 |
| fs_hot | 17.5 | 13.8 | 40.3 |

The drop is largest at fs_hot, where the metal is at 125 C and at its typical sheet
resistance. The read SNM with the cell's VSS raised by 18 mV, the worst drop rounded up,
comes from benches/blocks/snm_vss_drop.sp, a copy of the snm bench whose cell VSS is a
parameter while the word-line and WK buffers, the bitline clamps and the swept input stay
on ground. At ff_hot and 1.62 V, the read_snm row's worst corner, 30 mismatch samples
(`signoff sim benches/blocks/blocks.toml snm_vss_drop --corner ff_hot --at vss_drop=0,18m
-j 2`, commit a734bae, schematic cell) give:

| cell VSS | read SNM, mean - 3 sigma (mV) | samples, least to greatest (mV) |
|---|---|---|
| 0 | 264.4 | 265.2 to 295.7 |
| 18 mV | 262.6 | 263.3 to 293.8 |

The drop costs 1.9 mV of read SNM against the limit of 90 mV. The run at 0 repeats the
datasheet's read_snm figure at ff_hot and 1.62 V (264.4 mV). The same bench gives a read
current of 106 to 120 uA per cell at ff_hot and 1.62 V in fast mode, under the 150 uA of
the drop bench.

## Cross-couple and word line

The extracted coupling of the cell's storage nodes (cell r7 c7, WL7, same runs as the WK
table above):

| figure (fF) | Q before | QB before | Q | QB |
|---|---|---|---|---|
| coupling to WL | 0.174 | 0.374 | 0.308 | 0.315 |
| all wiring | 1.449 | 1.690 | 1.740 | 1.782 |
| coupling to WK | 0.108 | 0.217 | 0.165 | 0.248 |

A word line's rise now kicks Q and QB alike, within 0.007 fF. The read SNM is a DC figure
and does not see these capacitances, so no mismatch run of the extracted cell was made for
them. The coupling to WK stays unequal by 0.08 fF, because the bridge now runs past the WK
strap; WK moves only at a change of mode.

## Access on this layout

The macro's read bench on the extracted array of commit 9c6e55d (`signoff sim
signoff/yellow_doze.toml read --corner tt`, and `--corner ss_cold`), beside the results
table's figures on the layout before (.ci/run of commit a4c8e0e):

| corner | access_fast before (ns) | access_fast (ns) | access_lowleak before (ns) | access_lowleak (ns) |
|---|---|---|---|---|
| tt | 1.961 | 1.960 | 2.481 | 2.473 |
| ss_cold | 3.165 | 3.166 | 3.990 | 3.996 |

The extraction of this layout adds 1.0 fF to each bitline (the metal 3 straps above it),
1.2 fF to each word line (the Q stub) and 46 fF to WK (10 fF from the trunks and straps
beside columns 0 and 15, the rest from the metal 3 straps and the lowered bridge). Access
moves by under 0.01 ns.

## Extracted against schematic

Wiring capacitance of one line, summed over every extracted capacitor on the net, from
`signoff extract signoff/yd_array.toml` on the layout of commit 9c6e55d, beside the
figures of the layout of commit 70aff98 (one VSS trunk, no metal 3). The yd_array_wl loads
in scripts/gen_array.py are derived from the new figures, one capacitor per cell pitch.
The junction and gate capacitance of the cells is in the device models in every view.

| line | extracted (fF) | yd_array_wl (fF) | extracted, 70aff98 (fF) | estimate before drawing (fF) |
|---|---|---|---|---|
| BL3 (16 rows) | 7.26 | 7.20 | 6.26 | 8.64 |
| WL15 (16 columns) | 30.37 | 30.40 | 29.17 | 9.60 |
| WK (256 cells and the trunk) | 574.3 | 573.8 | 528.6 | 191.5 |

Note that the yd_array_wl loads and the capacitance-only extraction are both fixed
capacitors, so a corner's cap = high or low does not move them: across corners only the
transistor models, the supply, the temperature and the kit's resistor models change. The
review of the first cut found an ss corner with low RC giving ss_cold's access to within
0.01 ns for this reason.

The word line came out three times the first estimate and WK nearly three times. The
word-line driver was grown for it (design note 27), and the WK driver later too (design
note 31): WAKE to far-end WK at 0.9 VDD took at most 0.94 ns on the load of commit
70aff98. With the loads of this layout in the decoder block bench it takes 0.993 ns at
ss_cold and 0.998 ns at sf_cold, the slowest corners, and the far-end word line rises in
0.270 and 0.279 ns (`signoff sim benches/blocks/blocks.toml decoder --corner
ss_cold,sf_cold`, commit 2dc1627), within the budgets of 1.5 and 0.3 ns.

Access through the read bench at each corner: with the array as its extraction (.ci/run
of commit 5c663e0) and as the schematic with estimated wire
loads (`make read-wl`, then `signoff sim benches/datasheet.toml read_wl --corner C`, on
commit b1b2205). Limits 5.0 and 10 ns.

| corner | t_fast_ns, wire loads | t_fast_ns, extracted | t_lowleak_ns, wire loads | t_lowleak_ns, extracted | wall time, wire loads / extracted |
|---|---|---|---|---|---|
| tt | 1.956 | 1.958 | 2.465 | 2.469 | 138 s / 166 s |
| ss_cold | 3.147 | 3.151 | 3.996 | 4.020 | 159 s / 183 s |
| ff_hot | 1.494 | 1.489 | 1.828 | 1.820 | 145 s / 150 s |
| sf_cold | 2.646 | 2.650 | 3.289 | 3.294 | 168 s / 181 s |
| fs_hot | 1.792 | 1.781 | 2.246 | 2.248 | 139 s / 164 s |

The estimate and the extraction agree within 0.6% at every corner (ss_cold, low-leakage:
3.996 against 4.020 ns).

Standby of the array alone at ff_hot, word lines held low by kit buffers, bitlines
precharged by the precharge column's devices, a checkerboard preloaded, currents averaged
from 300 to 400 ns. The extracted column is the array_standby run of .ci/run on commit
5c663e0 (`signoff run signoff/yd_array.toml`, SIGNOFF PASS), the schematic column
`signoff sim signoff/yd_array.toml array_standby --corner ff_hot --schematic` on commit
b1b2205. Wire loads do not enter a DC standby current, so the bare array schematic stands for
the schematic here.

| figure | schematic | extracted |
|---|---|---|
| array current, sleep asserted (nA) | 30.58 | 25.83 |
| bitline current, sleep asserted (nA) | 16.25 | 15.52 |
| array current, sleep released (nA) | 149.06 | 147.35 |
| bitline current, sleep released (nA) | 16.25 | 15.52 |
| reduction_pct (limit 30, stretch 45) | 71.7 | 74.6 |
| off-stack mid node, cell r15 c15 (mV) | 93 | 102 |
| wall time | 315 s | 566 s |

`signoff run signoff/yd_array.toml` on the layout of commit 9c6e55d (SIGNOFF PASS, the
planted WK fault caught by LVS) gives the same four currents as the extracted column
(25.83, 15.52, 147.35 and 15.52 nA) and a reduction of 74.6%, in 212 s for the bench.

The macro's own standby bench on the extraction (two arrays with their decoders and
precharge, the standby_reduction row of the datasheet) gives 74.5%: 26.1 nA of array and 15.6 nA of
bitline current asleep against 147.4 and 15.6 nA released.

