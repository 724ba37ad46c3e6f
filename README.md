# yellow-doze

yellow-doze is a 64-word by 4-bit synchronous single-port SRAM hard macro in SKY130
(sky130A, 1.8 V devices, 1.62 to 1.98 V, -40 to 125 C) for automotive and industrial
microcontrollers. Its cells are sleepy-stack 10T cells: each pull-down of a 6T cell is a
series pair gated by the storage node, with a sleep NMOS across the lower device. In
**fast mode** the sleep devices are on and reads are short. In **low-leakage mode** they
are off, the off pull-down becomes a two-high stack that leaks far less, and reads take
two gate delays longer. Reads are self-timed by a replica column: eight cells that always
read 0 discharge a replica bitline as the word lines rise, a detector on it fires the
sense amplifiers, and the word lines fall soon after. Standby (SLEEP high, or reset) is the low-leakage state with
accesses blocked and the periphery switched off: a header disconnects its supply rail
VDDP, clamps and always-on gates hold the nets the array sees, and the whole macro draws
under a quarter of a microampere at the fast, hot corner. All figures are untrimmed.

The macro is delivered as transistor-level netlists (xschem leaf cells, SPICE levels
above), the cell array drawn in Magic, a real-number SystemVerilog model and the
synthesisable sleep/wake sequencer. [doc/datasheet.md](doc/datasheet.md) is the user guide:
pins, operation, timing, every figure at every corner and the main curves.

## Block diagram

```
 A[5:0] CEN WEN CLK            SLEEP LL RST_N
   |     |   |   |               |  |   |
   v     v   v   v               v  v   v
 +---------------------+      +-----------------+  WAKE, FAST, ACC_EN, ISO
 | yd_decoder (VDDP)   |<-----| yd_seq          |  (kit cells, synthesised
 | input flip-flops,   |      | latches open    |   from rtl/yd_seq.sv)
 | WLEN, PRE_N, 2+2    |      | while CLK low   |--> READY
 | predecode, 16 NAND+ |      +-----------------+
 | INV WL drivers, RWL |        ^ WK_RDY  ^ RAIL_RDY  | PWR_N
 | driver, SAE from    |        |         |           v
 | RDONE, WL reset,    |  +-----------+ +----------------------+
 | column decode, WK   |  | yd_wk_det | | yd_pwr: header VDD ->|
 | latch and driver;   |  | (VDDP)    | | VDDP, rail detector  |
 | CSRB gates on VDD   |  +-----------+ +----------------------+
 +---------------------+        ^ far end of WK (WKF)
   |         | WL[15:0], RWL, WK|
   |         +---------------->+--------------------+   yd_iso: clamps on
   |                           | yd_array 16 x 16   |   WL, RWL, WK, PRE_N,
   |     RDONE                 | yd_cell (10T), and |   SAE, CSW, WK_RDY
   |<-------------+            | replica column of  |   while ISO
   |              |            | 16 yd_rcell        |
   |              |            +--------------------+
   |              |               RBL |
   |      +----------------------------+
   |      | yd_replica: precharge, read|
   +----->| mux and sense load on RBL, |
   |      | detector -> RDONE          |
   |      +----------------------------+
   | PRE_N, SAE, CSRB, CSW       BL[15:0] BLB[15:0]
   |                   +---------------------------+
   +------------------>| yd_precharge (PMOS x3/col)|
   |                   +---------------------------+
   |                   | yd_write: D flip-flops and |<-- D[3:0]
   +------------------>| drivers (VDDP), NMOS write |
   |                   | mux, PMOS read mux         |
   |                   +---------------------------+
   |                     SBL[3:0] SBLB[3:0]
   |                   +---------------------------+
   +------------------>| yd_sense: latch SA/bit,   |--> Q[3:0]
                       | SR output latch, Q driver |
                       +---------------------------+
```

Column c of the array holds bit c/4 at mux position c%4 (A1..A0), and A5..A2 select the
row. The sequencer grants fast-mode sense timing only once the detector at the far end of
the WK trunk reports, so a read launched while WK is still rising waits the low-leakage
mode's two further stages after the replica's detection.
In standby the sequencer raises ISO and PWR_N: the clamps of yd_iso hold the array's
control nets, and yd_pwr opens the header and pulls VDDP to 0. Leaving standby, the rail
detector's RAIL_RDY ends the isolation, raises WAKE and enables accesses.
Block ports and the cycle are in [doc/blocks.md](doc/blocks.md), the sequencer in
[doc/sequencer.md](doc/sequencer.md), the model in [doc/model.md](doc/model.md) and the
drawn array in [doc/layout.md](doc/layout.md).

Macro port order (every bench and an integrator's deck rely on it):
`.subckt yd_macro CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 SLEEP LL RST_N READY VDD VSS`

## Results

Every bench simulates the kit's standard cells (in the decoder, the write block, the
isolation block and the synthesised sequencer) from the kit's plain SPICE netlists, without
junction areas or the wiring inside each cell. The netlists extracted from the kit's
layouts of those cells make every access, the wake delays and the power at 50 MHz larger
than the table below gives (doc/datasheet.md, Results). That part of the simulation is
listed in signoff/pending.

<!-- datasheet_table begin -->
Generated by scripts/datasheet_table.tcl from the signoff reports yellow_doze and yd_array (.ci/run in a clean clone of commit 572f9d8 with an empty HOME, on 8 cores, 8778 s; every row passed and both configurations ended SIGNOFF PASS); do not edit.

| row | limit | source | tt | ss_cold | ff_hot | sf_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|---|
| access_fast (ns) | at most 5 | extraction | 1.569 | 2.492 | 1.228 | 2.123 | 1.443 | met |
| access_lowleak (ns) | at most 10 | extraction | 1.899 | 3.07 | 1.447 | 2.609 | 1.689 | met |
| checkerboard (bits) | at least 256 | schematic with wire loads | 256 | 256 | 256 | 256 | 256 | met |
| read_snm (mV), vdd=1.62 / vdd=1.98 | at least 90 | cell schematic | 303.7 / 339.5 | 319.6 / 387.3 | 264.4 / 290 | 268.6 / 323.7 | 311 / 344.7 | met |
| standby_reduction (%) | at least 30 | extraction |  |  | 71.83 |  |  | met |
| wake_to_read (ns) | at most 10 | schematic with wire loads | 6.098 | 7.027 | 5.765 | 6.669 | 5.973 | met |
| wake_retention (bits) | at least 256 | schematic with wire loads | 256 | 256 | 256 | 256 | 256 | met |
| power_50mhz (mW) | at most 0.5 | schematic with wire loads | 0.1724 |  |  |  |  | met |
| function_typical (bits) | at least 64 | schematic with wire loads | 64 |  |  |  |  | met |
| function_mismatch (bits), sample 1 / sample 2 | at least 64 | schematic with wire loads | 64 / 64 | 64 / 64 | 64 / 64 | 64 / 64 | 64 / 64 | met |
| model_agreement (%) | at most 15 | model against extraction | 2.942 | 1.765 | 3.058 | 3.046 | 3.143 | met |
| logic_bench (checks) | at most 0 | model around the sequencer, RTL and gate-level | 0 |  |  |  |  | met |
| logic_reset (outputs) | at most 0 | sequencer, RTL and gate-level, and the model | 0 |  |  |  |  | met |
| flow_violations (violations) | at most 0 | routed sequencer | 0 |  |  |  |  | met |
| flow_slack_slow (ns) | at least 0 | routed sequencer | 0 |  |  |  |  | met |
| flow_slack_fast (ns) | at least 0 | routed sequencer | 0 |  |  |  |  | met |
| b2b_reads (bits) | at least 24 | schematic with wire loads | 24 | 24 | 24 | 24 | 24 | met |
| modes_bits (bits) | at least 12 | schematic with wire loads | 12 | 12 | 12 | 12 | 12 | met |
| modes_q_hold (bits) | at most 0 | schematic with wire loads | 0 | 0 | 0 | 0 | 0 | met |
| wake_reads (bits) | at least 24 | schematic with wire loads | 24 | 24 | 24 | 24 | 24 | met |
| wake_wk_far (VDD) | at least 0.9 | schematic with wire loads | 1 | 0.9981 | 1 | 0.9992 | 1 | met |
| wake_wk_far_high (VDD) | at least 0.9 | schematic with wire loads | 1 | 1 | 1 | 1 | 1 | met |
| macro_standby (uA) | at most 1 | extraction | 0.007243 | 0.02244 | 0.241 | 0.005251 | 0.1693 | met |
| macro_standby_rail (V) | at most 0.2 | extraction | 3.36667e-05 | 4.05417e-05 | 0.0001236 | 2.96172e-05 | 0.0001195 | met |
| standby_q_hold (bits) | at least 4 | extraction | 4 | 4 | 4 | 4 | 4 | met |
| wake_rail_lead (ns) | at least 0 | schematic with wire loads | 1.27 | 0.6392 | 1.52 | 0.8082 | 1.394 | met |
| sense_split (mV), sample 1 / sample 2 | at least 80 | schematic with wire loads | 430.2 / 501.3 | 330.7 / 413.1 | 454 / 535.4 | 302.1 / 381.7 | 436.1 / 519 | met |
| access_fast_target_tt (ns) | at most 1.6 | extraction | 1.569 |  |  |  |  | met |
| access_fast_target_ss_cold (ns) | at most 2.7 | extraction |  | 2.492 |  |  |  | met |
| access_ratio (ratio) | at most 1.3 | extraction | 1.211 | 1.232 | 1.179 | 1.229 | 1.17 | met |
| standby_reduction_stretch (%) | at least 45 (stretch) | extraction |  |  | 71.83 |  |  | printed |
| array_standby_reduction (%) | at least 30 | extraction, array alone |  |  | 74.61 |  |  | met |
<!-- datasheet_table end -->

The slack rows read 0.000 ns because the FAST latch borrows time for a late WK_RDY, and
OpenSTA gives a borrowing latch zero slack (doc/sequencer.md). In that run every row of
both configurations was met and both ended SIGNOFF PASS. Every planted fault was caught:
the always-on PMOS holding SAEN high (macro_standby, 30.2 to 103.7 uA over the five
corners), the swapped read mux and the replica's detector on the sense node behind the
read pass (access_fast), the drawn array's row 0 off the WK trunk (LVS) and FAST granted
without WK_RDY (logic_bench). `make test` passed 292 tests there. The replica timing's own
figures are in doc/blocks.md (Replica timing) and the datasheet (Timing).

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

Run the project's tests (measurement, generator and report scripts). The command makes its
own Python environment under build/venv with numpy and pytest from PyPI, and first builds
the netlists and the routed sequencer that the tests read (about two minutes on a fresh
clone):

```
make test
```

The whole sign-off as CI runs it is `bash .ci/run`. It installs what it uses, builds,
runs `signoff run` on signoff/yellow_doze.toml and signoff/yd_array.toml, prints each
run's wall time and signoff/pending, and calls `make test`.

Runs outside CI, each recorded in doc/: `make crossings` (doc/crossings.md), `make
wake-setup` (doc/wake_setup.md), `make every-word` (doc/every_word.md), `make
write-margin` with `signoff sim benches/write_margin.toml write_margin --corner ff_hot`
and at fs_hot (doc/design-notes.md), `make model-march` and `make model-random`
(doc/model_records.md), `make logic` and `make seq-flow` (doc/sequencer.md), `make
header-cost` and `make wake-trace` (doc/datasheet.md), and the block benches used while
sizing (`signoff sim benches/blocks/blocks.toml decoder --corner ss_cold`, also cell_leak,
array_leak, periph, periph_offset, vss_drop and snm_vss_drop).

## CI time

A whole-macro cycle at 125 MHz costs 11 to 19 s of ngspice with the accuracy settings of
design note 14 (KLU, trtol=1, bypass). A whole-macro run holds about 3 GB, because the
kit's binned models are copied for each of the 3,300 transistors, so CI runs six at once
on 8 cores, with the drawn array's own configuration beside them. .ci/run prints the wall
time of every run after each configuration, with the macro cycles of each deck
(scripts/bench_times.tcl).

In the clean-clone run of commit 2d983ee (4705 s, 78 minutes, on 8 cores) the macro's rows took
3754 s with about 22,100 s of ngspice and command time in all: the checkerboard 9,130 s
(130 cycles at each corner, 28 to 35 minutes a run), pattern with mismatch 4,950 s, the
model bench 2,190 s (six block and macro decks a corner), wake 2,050 s, read 950 s, b2b
820 s, modes 670 s, gated 640 s, snm 520 s, power 130 s, the flow 55 s, standby 28 s and
the logic bench a second. The four planted faults then took 927 s, and the drawn array's
configuration ran beside the rest in 6 minutes. The replica timing made each macro run
10 to 30% longer and the model bench grew by a deck, so CI misses the 60-minute aim by
18 minutes. A trial with seven macro jobs, after the array's configuration (.ci/run on a
clean clone of dd3b351), passed but took 5407 s against 3880 s for six: seven runs at
once slow each other more than the seventh slot gains (design note 47). On a machine that
runs each bench 1.6 times slower, as the CI run of the gated standby's commit did (design
note 48), this CI would take about two hours.

The run of the results table (.ci/run in a clean clone of commit 572f9d8, 8778 s, 146
minutes, on the same 8 cores) simulated the same circuits and benches as that of 2d983ee
and gave the same results table, but every bench ran 1.3 to 3.1 times slower: the macro's rows
took 7211 s, the checkerboard 15,087 s (47 to 55 minutes a run), pattern 8,027 s, the
model bench 6,633 s, wake 6,338 s and the faults 1528 s. On a host that slow, CI goes past
its 120-minute limit.

The floor of the 30-minute aim is the checkerboard: its 130 cycles are one ngspice run,
which cannot be split across cores, and take 28 to 35 minutes at each corner on this
machine, so no number of cores brings CI under about 45 minutes with the build and the
faults. Above that floor, CI time is the total simulation time over the six runs that fit
in memory.

## Repository

| path | contents |
|---|---|
| xschem/ | leaf cells drawn with wires: yd_half and yd_cell (the 10T cell), yd_rcell (the replica cell), decoder drivers and delay stage (yd_dec_*), WK detector (yd_wk_det), precharge, mux, write driver and sense slices (yd_pre_col, yd_wr_*, yd_sa_slice), header and rail detector (yd_pwr), isolation clamp (yd_clamp) |
| spice/ | the levels above: yd_decoder, yd_precharge, yd_write, yd_sense, yd_replica, yd_iso, yd_core, yd_macro, yd_macro_wl |
| layout/yd_array.tcl | Magic script that paints yd_cell and yd_rcell and places the 16 x 16 array with its replica column (`make layout`, into build/layout) |
| rtl/yd_seq.sv, flow/ | the sequencer, its Yosys script, the netlist writer to kit cells, and its OpenROAD flow script and constraints |
| model/ | the real-number SystemVerilog model and its characterisation |
| verif/ | the sequencer's self-checking testbench around the model and its reset test |
| benches/ | the signoff benches; benches/blocks/ the block benches used while sizing; benches/crossings.toml the crossings; benches/datasheet.toml the datasheet sweeps; benches/every_word.toml and benches/write_margin.toml the every-word run and the write margin deck on the sign-off configuration |
| scripts/gen_array.py | types out yd_array (bare, for LVS) and yd_array_wl (wire loads per cell pitch of the drawn cell) |
| scripts/gen_array_standby.tcl | types out benches/array_standby.sp, the standby bench of the array alone |
| scripts/gen_benches.py | types out the macro benches and the sweep decks |
| scripts/wake_setup.tcl, scripts/crossings.tcl, scripts/every_word.tcl | run the wake setup sweep, the crossings and the every-word run and write their reports |
| scripts/bench_times.tcl | prints the wall time and macro cycles of each run of a signoff run (called by .ci/run) |
| scripts/datasheet_table.tcl | writes the table of every row at every corner into the datasheet and this page from a signoff run |
| scripts/standby_table.tcl, scripts/doc_tables.tcl | writes the datasheet's table of standby and wake figures at every corner from a signoff run; the procedures both table writers share |
| scripts/net_coupling.tcl | sums the extracted coupling between two nets of the drawn array |
| scripts/snm.py, scripts/plot_figures.py | the read SNM (post script of the snm bench) and the PNG figures |
| signoff/ | the configurations, the locked limits (unchanged copies) and the pending list |
| doc/ | datasheet, block interfaces, sequencer, model, layout, review table (doc/design_review.rst), design notes, run reports, figures |
| tests/ | pytest tests, planted faults (tests/faults), test inputs (tests/cases) |
