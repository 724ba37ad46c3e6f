# yellow-doze

yellow-doze is a 64-word by 4-bit synchronous single-port SRAM hard macro in SKY130
(sky130A, 1.8 V devices, 1.62-1.98 V, -40 to 125 C) for automotive and industrial
microcontrollers. Its cells are sleepy-stack 10T cells: each pull-down of a 6T cell is a
series pair gated by the storage node, with a sleep NMOS across the lower device. In
**fast mode** the sleep devices are on and reads are short; in **low-leakage mode** they
are off, the off pull-down becomes a two-high stack that leaks far less, and reads go
through the full stack with a longer sense-enable tap. Standby (SLEEP high) is the
low-leakage state with accesses blocked. All figures are untrimmed.

The analog macro is complete: every block as transistors, the whole macro meeting every
locked row at the five corners on the schematic, and the cell array drawn in Magic,
extracted and put back into the rows that the specification sets on the extracted array.
The real-number model, the sequencer's logic bench, reset test and OpenROAD flow, and the
datasheet are not built yet (see "Not done yet").

## Block diagram

```
 A[5:0] CEN WEN CLK            SLEEP LL RST_N
   |     |   |   |               |  |   |
   v     v   v   v               v  v   v
 +---------------------+      +-----------------+  WAKE, FAST, ACC_EN
 | yd_decoder          |<-----| yd_seq          |  (kit cells, synthesised
 | input flip-flops,   |      | latches open    |   from rtl/yd_seq.sv)
 | WLEN, PRE_N, 2+2    |      | while CLK low   |--> READY
 | predecode, 16 NAND+ |      +-----------------+
 | INV WL drivers,     |  WL[15:0], WK
 | gated SAE chain     |=================>+--------------------+
 | (fast / long tap),  |                  | yd_array 16 x 16   |
 | column decode,      |                  | yd_cell (10T)      |
 | WK driver           |                  +--------------------+
 +---------------------+                    BL[15:0] BLB[15:0]
   | PRE_N  | SAE, CSRB, CSW               |          |
   |        |                   +--------------------------+
   +------->|------------------>| yd_precharge (PMOS x3/col)|
            |                   +--------------------------+
            |                   | yd_write: D flip-flops,   |<-- D[3:0]
            +------------------>| drivers, NMOS write mux,  |
            |                   | PMOS read mux             |
            |                   +--------------------------+
            |                     SBL[3:0] SBLB[3:0]
            |                   +--------------------------+
            +------------------>| yd_sense: latch SA/bit,   |--> Q[3:0]
                                | SR output latch, Q driver |
                                +--------------------------+
```

Column c of the array holds bit c/4 at mux position c%4 (A1..A0); A5..A2 select the row.
Block ports and the cycle: [doc/blocks.md](doc/blocks.md).

Macro port order (every bench and an integrator's deck rely on it):
`.subckt yd_macro CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 SLEEP LL RST_N READY VDD VSS`

## Results

Source of every figure in this table: .ci/run in a clean clone of commit fc5826a with an
empty HOME, on 8 cores (3384 s; `signoff run` of signoff/yellow_doze.toml ended SIGNOFF
OPEN, every failure on the pending list, and of signoff/yd_array.toml SIGNOFF PASS; 111 of
112 tests passed, the one failure being the repository test's own false match of "the
planted" for a name it looks for, fixed in the next commit). An earlier clean-clone run of
commit 5c663e0 gave the same figures. Later commits change only documents and that test.
The source column says which netlist
of the array each row simulates: the capacitance-only **extraction** of the drawn array,
the array **schematic with wire loads** estimated from the drawn cell (yd_array_wl), or
the cell schematic alone.

| row (specification) | limit | source | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| access_fast: fast-mode read, CLK to Q, worst word (ns) | <= 5.0 | extraction | 1.958 | 3.151 | 1.489 | 2.650 | 1.781 |
| access_lowleak: low-leakage read, CLK to Q (ns) | <= 10 | extraction | 2.469 | 4.020 | 1.820 | 3.294 | 2.248 |
| checkerboard: bits correct (fast writes, low-leakage reads) | 256 | schematic with wire loads | 256 | 256 | 256 | 256 | 256 |
| read_snm: mean - 3 sigma of 30 samples, worse mode, at 1.62 / 1.98 V (mV) | >= 90 | cell schematic | 303.7 / 339.5 | 319.6 / 387.3 | 264.4 / 290.0 | 268.6 / 323.7 | 311.0 / 344.7 |
| standby_reduction: array standby current, sleep against released (%) | >= 30 (stretch 45) | extraction | | | 74.5 | | |
| wake_to_read: SLEEP falling to Q valid, 50 MHz clock (ns) | <= 10 | schematic with wire loads | 4.99 | 6.19 | 4.54 | 5.68 | 4.83 |
| wake_retention: bits retained through sleep and wake | 256 | schematic with wire loads | 256 | 256 | 256 | 256 | 256 |
| power_50mhz: alternating read and write, fast mode (mW) | <= 0.5 | schematic with wire loads | 0.160 | | | | |
| function_typical: pattern bits correct | 64 | schematic with wire loads | 64 | | | | |
| function_mismatch: pattern bits correct, 2 mismatch samples | 64 | schematic with wire loads | 64, 64 | 64, 64 | 64, 64 | 64, 64 | 64, 64 |
| model_agreement, logic_bench, logic_reset, flow_* | | | | | | | not built, pending |

Every locked row that is built is met at every corner. The project's own rows, from the
same run:

| row (project) | limit | source | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| b2b_reads: back-to-back low-leakage reads, 1.5 ns low time (bits) | 24 | schematic with wire loads | 24 | 24 | 24 | 24 | 24 |
| modes_bits: SLEEP rising and LL changing in the high phase (bits) | 12 | schematic with wire loads | 12 | 12 | 12 | 12 | 12 |
| modes_q_hold: Q changed through the write during which SLEEP rises (bits) | 0 | schematic with wire loads | 0 | 0 | 0 | 0 | 0 |
| wake_reads: reads of the wake bench, both releases (bits) | 16 | schematic with wire loads | 16 | 16 | 16 | 16 | 16 |
| wake_wk_far: far-end WK at the first read's edge, release in the low phase (VDD) | >= 0.9 | schematic with wire loads | 0.995 | 0.939 | 0.999 | 0.935 | 0.999 |
| wake_wk_far_high: the same, release in the high phase (VDD) | >= 0.9 | schematic with wire loads | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |

Other figures from the same runs: at ff_hot the asleep array draws 26.1 nA and its
bitlines 15.6 nA, against 147.4 + 15.6 nA released, while one decoder draws 11.4 to
12.5 uA (the periphery is not gated in standby); the low-leakage sense margin (SAE rise to
CLK fall, 5 ns high phase) is at least 1.53 ns (read and checker at ss_cold); Q is
unchanged through every write in every bench (q_hold_errors = 0). The wake_wk_far rows are
the tightest: with the drawn array's 529 fF of WK wiring, the far end reaches 0.94 VDD at
the read's edge at ss_cold and sf_cold with the benches' 3 ns wake setup.

At the six crossings beyond the locked corners (`make crossings` on commit e792d25,
[doc/crossings.md](doc/crossings.md)) the read, b2b and pattern benches read every bit
right and the block benches met their design targets; the slowest fast access was
3.15 ns and the slowest low-leakage access 4.02 ns, both at ss, 1.62 V, -40 C with low RC,
the same as ss_cold because the extracted capacitors do not follow the RC corner.

![Read butterfly at tt, 1.62 V](doc/img/snm_butterfly_tt_1v62.png)

The read butterfly of one mismatch sample at tt and 1.62 V (`signoff sim
signoff/yellow_doze.toml snm --corner tt`, sample 1, schematic, run on the cell as
committed in d992ca3 and unchanged since; drawn by scripts/plot_figures.py). The margin is
nearly the same in both modes because the read current differs by only about 6% between
them (i_read_fast_ua 106-122 uA against i_read_ll_ua 100-114 uA over the 30 samples of the
same run): the access device, not the stack, sets it.

## The drawn array

![yd_cell layout](doc/img/yd_cell_layout.png)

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

![yd_array layout](doc/img/yd_array_layout.png)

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

### Extracted against schematic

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
word-line driver was grown for it (design note 27); the WK driver was left as it was, and
the far-end WK rows above show what that leaves. With the drawn WK load the decoder
block bench misses its own 1.5 ns WK settle budget (1.73 to 2.34 ns, design note 29,
listed in signoff/pending).

Access through the read bench at each corner: with the array as its extraction (.ci/run
of commit 5c663e0, whose figures the run of the results table repeats) and as the schematic with estimated wire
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
precharge, the standby_reduction row above) gives 74.5%: 26.1 nA of array and 15.6 nA of
bitline current asleep against 147.4 and 15.6 nA released.

## Operating conditions used by the benches

These are the conditions under which the figures above were simulated; the datasheet that
will state them as guarantees is not written yet.

| condition | value |
|---|---|
| clock, fast and low-leakage accesses | 125 MHz: 5 ns high, 3 ns low (pattern, checker, read); power and wake at 50 MHz (10 ns / 10 ns) |
| shortest low time exercised | 1.5 ns, back-to-back low-leakage reads (b2b) |
| input launch | 0.1 ns after the rising edge at the pins (hold-side worst case), 100 ps edges, kit buf_2 drivers |
| wake setup | SLEEP falls 3 ns before the rising edge of the first fast read (wake); a second release in the high phase (wake); the sweep of doc/wake_setup.md |
| mode changes | SLEEP rising and LL changing in the high phase (modes) |
| load | each Q drives four sky130_fd_sc_hd__inv_2 inputs |

## CI time

A whole-macro cycle at 125 MHz costs 12 to 20 s of ngspice with the accuracy settings of
design note 14 (KLU, trtol=1, bypass), and a 50 MHz cycle of the wake bench 43 to 63 s. A
whole-macro run holds 2.8 GB, because the kit's binned models are copied for each of the
3,300 transistors, and the standby bench about 5 GB, so CI runs six at once on 8 cores,
with the drawn array's own configuration beside them on a seventh. .ci/run prints the
wall time and macro cycles of every run after each configuration
(scripts/bench_times.tcl).

In the run of the results table (.ci/run of commit fc5826a on 8 cores, 3384 s, 56
minutes) the six slots were busy from start to end of the macro's rows (53 minutes), with
18,700 s of ngspice in all: the checkerboard 8,220 s (130 cycles at each corner, 25 to 30
minutes a run), pattern with mismatch 3,900 s, wake 1,960 s, standby 1,960 s (one run of
33 minutes, mostly its operating point on two extracted arrays), read 800 s, b2b 710 s,
modes 570 s, snm 440 s and power 120 s. The planted fault then re-ran the read bench at
the five corners in 199 s. The drawn array's configuration ran beside them in 8.7 minutes.

The floor of the 30-minute aim is the checkerboard: its 130 cycles are one ngspice run,
which cannot be split across cores, and take 26 to 32 minutes at each corner on this
machine, so no number of cores brings CI under about 35 minutes with the build and the
fault. Above that floor, CI time is the total ngspice time over the six runs that fit in
memory.

## Set up and run

The project needs the machine's EDA image: ngspice, xschem, Yosys, the sky130A kit under
`$PDK_ROOT`, and **signoff**, the project's sign-off command (a tool this project needs,
not part of it). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that everything that failed is on [signoff/pending](signoff/pending).

Build every netlist from source (xschem leaf cells, the typed-out array, the synthesised
sequencer), then run the main job, the whole macro writing and reading its pattern at
typical:

```
make all
signoff sim signoff/yellow_doze.toml pattern --corner tt
```

The project's tests (measurement and generator scripts). The command makes its own Python
environment under build/venv, with numpy and pytest from PyPI, the same one that CI uses:

```
make test
```

The whole sign-off, as CI runs it: `bash .ci/run` (installs what it uses, builds, runs
`signoff run` on signoff/yellow_doze.toml and signoff/yd_array.toml, prints each run's
wall time and signoff/pending, and calls `make test`).

The block benches used while sizing (each block alone, held to its design targets)
have a configuration of their own, outside CI:
`signoff sim benches/blocks/blocks.toml decoder --corner ss_cold` (also cell_leak,
array_leak, periph, periph_offset).

The crossings beyond the five locked corners (slow at 125 C, fast at -40 C and at 1.62 V,
fs cold, and the RC extremes against the transistors, in benches/crossings.toml) are run
once, outside CI, by `make crossings`. It runs the read, b2b and pattern benches and the
decoder, periph and periph_offset block benches at each of them and writes every figure,
wall time and failure to [doc/crossings.md](doc/crossings.md).

Two sweeps for the datasheet run outside CI: `make wake-setup` sweeps the wake setup at
the five corners and writes [doc/wake_setup.md](doc/wake_setup.md), and `make read-wl`
writes the read bench on the array with estimated wire loads, for the comparison with the
extraction above.

## Not done yet

Listed in [signoff/pending](signoff/pending), each with its reason: the real-number
SystemVerilog model and its agreement row, the sequencer's self-checking bench, reset test and OpenROAD flow,
the faults that come with those parts, and the datasheet.

## Repository

| path | what |
|---|---|
| xschem/ | leaf cells: yd_half and yd_cell (the 10T cell), decoder gates and drivers (yd_dec_*), precharge, mux, write driver and sense slices (yd_pre_col, yd_wr_*, yd_sa_slice) |
| spice/ | the levels above: yd_decoder, yd_precharge, yd_write, yd_sense, yd_core, yd_macro, yd_macro_wl |
| layout/yd_array.tcl | Magic script that paints yd_cell and places the 16 x 16 array (`make layout`, into build/layout) |
| scripts/gen_array.py | types out yd_array (bare, for LVS) and yd_array_wl (wire loads per cell pitch of the drawn cell) |
| scripts/gen_array_standby.tcl | types out benches/array_standby.sp, the standby bench of the array alone |
| scripts/gen_periph_sch.py | types out the periphery's leaf schematics from their device lists |
| scripts/gen_benches.py | types out the macro benches (read, checker, pattern, power, wake, standby, b2b, modes) and the sweep decks |
| scripts/wake_setup.tcl | runs the wake setup sweep (`make wake-setup`) and writes doc/wake_setup.md |
| scripts/bench_times.tcl | prints the wall time and macro cycles of each run of a signoff run (called by .ci/run) |
| scripts/snm.py | the read SNM (largest square in each butterfly lobe), post script of the snm bench |
| rtl/yd_seq.sv, flow/ | the sequencer, its Yosys script and the netlist writer to kit cells |
| benches/ | the signoff benches; benches/blocks/ the block benches used while sizing; benches/crossings.toml the crossings run; benches/datasheet.toml the sweeps |
| scripts/crossings.tcl | runs the crossings (`make crossings`) and writes doc/crossings.md |
| signoff/ | the configuration, the locked limits (an unchanged copy) and the pending list |
| doc/ | block interfaces, the review table (doc/design_review.rst), design notes, the crossings and wake setup reports, figures |
| tests/ | pytest tests, planted faults (tests/faults), test inputs (tests/cases) |
