# yellow-doze

yellow-doze is a 64-word by 4-bit synchronous single-port SRAM hard macro in SKY130
(sky130A, 1.8 V devices, 1.62 to 1.98 V, -40 to 125 C) for automotive and industrial
microcontrollers. Its cells are sleepy-stack 10T cells: each pull-down of a 6T cell is a
series pair gated by the storage node, with a sleep NMOS across the lower device. In
**fast mode** the sleep devices are on and reads are short. In **low-leakage mode** they
are off, the off pull-down becomes a two-high stack that leaks far less, and reads use a
longer sense-enable tap. Standby (SLEEP high) is the low-leakage state with accesses
blocked. All figures are untrimmed.

The macro is delivered as transistor-level netlists (xschem leaf cells, SPICE levels
above), the cell array drawn in Magic, a real-number SystemVerilog model and the
synthesisable sleep/wake sequencer. [doc/datasheet.md](doc/datasheet.md) is the user guide:
pins, operation, timing, every figure at every corner and the main curves.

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
 | INV WL drivers,     |               ^ WK_RDY
 | gated SAE chain     |        +-------------+
 | (fast / long tap),  |        | yd_wk_det   |<-- far end of WK (WKF)
 | column decode,      |        +-------------+
 | WK driver           |  WL[15:0], WK
 |                     |=================>+--------------------+
 +---------------------+                  | yd_array 16 x 16   |
   | PRE_N  | SAE, CSRB, CSW              | yd_cell (10T)      |
   |        |                             +--------------------+
   |        |                               BL[15:0] BLB[15:0]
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

Column c of the array holds bit c/4 at mux position c%4 (A1..A0), and A5..A2 select the
row. The sequencer grants the fast sense tap only once the detector at the far end of the
WK trunk reports, so a read launched while WK is still rising is timed with the long tap.
Block ports and the cycle are in [doc/blocks.md](doc/blocks.md), the sequencer in
[doc/sequencer.md](doc/sequencer.md), the model in [doc/model.md](doc/model.md) and the
drawn array in [doc/layout.md](doc/layout.md).

Macro port order (every bench and an integrator's deck rely on it):
`.subckt yd_macro CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 SLEEP LL RST_N READY VDD VSS`

## Results

<!-- datasheet_table begin -->
<!-- datasheet_table end -->

## Set up and run

The project needs the machine's EDA image (ngspice, xschem, Yosys, Magic, KLayout, Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A kit under
`$PDK_ROOT`, tcllib) and **signoff**, the project's sign-off command, a tool that this
project needs and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off. `SIGNOFF OPEN` means that everything that failed is on
[signoff/pending](signoff/pending).

Build every netlist from source and run the main job, the whole macro writing and reading
its pattern at typical:

```
make all
signoff sim signoff/yellow_doze.toml pattern --corner tt
```

Run the project's tests (measurement, generator and report scripts; the command makes its
own Python environment under build/venv with numpy and pytest from PyPI):

```
make test
```

The whole sign-off as CI runs it is `bash .ci/run`. It installs what it uses, builds,
runs `signoff run` on signoff/yellow_doze.toml and signoff/yd_array.toml, prints each
run's wall time and signoff/pending, and calls `make test`.

Runs outside CI, each recorded in doc/: `make crossings` (doc/crossings.md), `make
wake-setup` (doc/wake_setup.md), `make model-march` and `make model-random`
(doc/model_records.md), `make logic` and `make seq-flow` (doc/sequencer.md), and the
block benches used while sizing (`signoff sim benches/blocks/blocks.toml decoder --corner
ss_cold`, also cell_leak, array_leak, periph and periph_offset).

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

## Repository

| path | contents |
|---|---|
| xschem/ | leaf cells drawn with wires: yd_half and yd_cell (the 10T cell), decoder drivers and delay stage (yd_dec_*), WK detector (yd_wk_det), precharge, mux, write driver and sense slices (yd_pre_col, yd_wr_*, yd_sa_slice) |
| spice/ | the levels above: yd_decoder, yd_precharge, yd_write, yd_sense, yd_core, yd_macro, yd_macro_wl |
| layout/yd_array.tcl | Magic script that paints yd_cell and places the 16 x 16 array (`make layout`, into build/layout) |
| rtl/yd_seq.sv, flow/ | the sequencer, its Yosys script, the netlist writer to kit cells, and its OpenROAD flow script and constraints |
| model/ | the real-number SystemVerilog model and its characterisation |
| verif/ | the sequencer's self-checking testbench around the model and its reset test |
| benches/ | the signoff benches; benches/blocks/ the block benches used while sizing; benches/crossings.toml the crossings; benches/datasheet.toml the datasheet sweeps |
| scripts/gen_array.py | types out yd_array (bare, for LVS) and yd_array_wl (wire loads per cell pitch of the drawn cell) |
| scripts/gen_array_standby.tcl | types out benches/array_standby.sp, the standby bench of the array alone |
| scripts/gen_benches.py | types out the macro benches and the sweep decks |
| scripts/wake_setup.tcl, scripts/crossings.tcl | run the wake setup sweep and the crossings and write their reports |
| scripts/bench_times.tcl | prints the wall time and macro cycles of each run of a signoff run (called by .ci/run) |
| scripts/datasheet_table.tcl | writes the table of every row at every corner into the datasheet and this page from a signoff run |
| scripts/snm.py, scripts/plot_figures.py | the read SNM (post script of the snm bench) and the PNG figures |
| signoff/ | the configurations, the locked limits (unchanged copies) and the pending list |
| doc/ | datasheet, block interfaces, sequencer, model, layout, review table (doc/design_review.rst), design notes, run reports, figures |
| tests/ | pytest tests, planted faults (tests/faults), test inputs (tests/cases) |
