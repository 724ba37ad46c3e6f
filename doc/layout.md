# yellow-doze layout and extraction

![yd_cell layout](img/yd_cell_layout.png)

The cell is painted once by layout/yd_array.tcl (Magic, sky130A; both pictures drawn from
build/layout/yd_array.gds by `scripts/plot_figures.py layout`, with the kit's KLayout
colours) and measures 8.6 um along the word line by 2.1 um along the bitline, 18.06 um^2
per bit. Its two halves are mirror images about the cell's centre line: the Q half on the
left (access to BL) and the QB half on the right (access to BLB). Each half has its access
device at the outer edge, Na over the split pair of Nb and S in one 2.0 um wide diffusion,
and the high-threshold pull-up in a p strip shared by both halves across the centre, whose
middle contact is VDD. The two cross-couple feeds are mirror images except where they must
cross: the QB feed to the Q half's gates bridges in metal 1 over the Q feed, which stays
in local interconnect, so Q carries 1.45 fF of wiring and QB 1.69 fF (cell r7 c7 of the
extraction). The stack's mid nodes carry 0.08 fF each on both sides.

![yd_array layout](img/yd_array_layout.png)

Odd columns are flipped left to right and odd rows top to bottom. Neighbouring rows share
the VSS contacts and the bitline contacts, neighbouring columns share the sleep-gate poly
and its contact, and every column has one n-well stripe. On every VSS row a substrate tap
sits at each column edge and an n-well tap at each column's centre, tied to the VDD
contact above it, so there is about one tap of each kind for every two cells. The lines
are:

| net | layer | strap and pin |
|---|---|---|
| BLc, BLBc | metal 2, vertical | pins at the row-0 end |
| WLr | metal 1 along the row, poly gates contacted in every half-cell | pins at the column-0 end |
| WK | metal 1 strap along each row, sleep-gate poly contacted at every column edge | metal 2 trunk beside column 0, pin at its row-0 end |
| VDD | metal 2, one line per column | metal 1 rail above row 15 |
| VSS | metal 1 on every second row boundary | metal 2 trunk beside column 15 |

`make layout` writes build/layout/yd_array.mag, yd_cell.mag and yd_array.gds (never
committed). `signoff run signoff/yd_array.toml` judges the array alone: Magic's and
KLayout's DRC, LVS against the bare array that scripts/gen_array.py types out (2560
devices and 51 ports), capacitance-only extraction, the array's standby row and the
layout fault.

## Extracted against schematic

Wiring capacitance of one line, summed over every extracted capacitor on the net, from
`signoff extract signoff/yd_array.toml` on the layout of commit 70aff98 (the layout script
is unchanged since). The yd_array_wl loads are derived from these figures, one capacitor
per cell pitch. The junction and gate capacitance of the cells is in the device models in
every view.

| line | extracted (fF) | yd_array_wl (fF) | estimate before drawing (fF) |
|---|---|---|---|
| BL3 (16 rows) | 6.26 | 6.24 | 8.64 |
| WL15 (16 columns) | 29.17 | 29.12 | 9.60 |
| WK (256 cells and the trunk) | 528.6 | 527.7 | 191.5 |

Note that the yd_array_wl loads and the capacitance-only extraction are both fixed
capacitors, so a corner's cap = high or low does not move them: across corners only the
transistor models, the supply, the temperature and the kit's resistor models change. The
review of the first cut found an ss corner with low RC giving ss_cold's access to within
0.01 ns for this reason.

The word line came out three times the first estimate and WK nearly three times. The
word-line driver was grown for it (design note 27), and the WK driver later too (design
note 31): WAKE to far-end WK at 0.9 VDD takes at most 0.94 ns on the drawn load.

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

The macro's own standby bench on the extraction (two arrays with their decoders and
precharge, the standby_reduction row of the datasheet) gives 74.5%: 26.1 nA of array and 15.6 nA of
bitline current asleep against 147.4 and 15.6 nA released.

