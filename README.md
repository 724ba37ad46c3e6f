# yellow-doze

yellow-doze is a 64-word by 4-bit synchronous single-port SRAM hard macro in SKY130
(sky130A, 1.8 V devices, 1.62-1.98 V, -40 to 125 C) for automotive and industrial
microcontrollers. Its cells are sleepy-stack 10T cells: each pull-down of a 6T cell is a
series pair gated by the storage node, with a sleep NMOS across the lower device. In
**fast mode** the sleep devices are on and reads are short; in **low-leakage mode** they
are off, the off pull-down becomes a two-high stack that leaks far less, and reads go
through the full stack with a longer sense-enable tap. Standby (SLEEP high) is the
low-leakage state with accesses blocked. All figures are untrimmed.

This is the first cut: every analog block as transistors, the whole macro working at
every corner in simulation, the array not yet drawn, the real-number model, the
sequencer's logic bench and its OpenROAD flow not yet built (see "Not done yet").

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
Block ports and the cycle: [docs/blocks.md](docs/blocks.md).

Macro port order (every bench and an integrator's deck rely on it):
`.subckt yd_macro CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 SLEEP LL RST_N READY VDD VSS`

## Results

RESULTS_TABLE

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

The project's tests (measurement and generator scripts):

```
make test
```

The whole sign-off, as CI runs it: `bash .ci/run` (installs what it uses, builds, runs
`signoff run -j 6 signoff/yellow_doze.toml`, prints signoff/pending and calls `make test`).

## Repository

| path | what |
|---|---|
| xschem/ | leaf cells: yd_half and yd_cell (the 10T cell), decoder gates and drivers (yd_dec_*), precharge, mux, write driver and sense slices (yd_pre_col, yd_wr_*, yd_sa_slice) |
| spice/ | the levels above: yd_decoder, yd_precharge, yd_write, yd_sense, yd_core, yd_macro, yd_macro_wl |
| scripts/gen_array.py | types out yd_array and yd_array_wl (256 cells, wire loads per cell pitch) |
| scripts/gen_periph_sch.py | types out the periphery's leaf schematics from their device lists |
| scripts/gen_benches.py | types out the macro benches (read, checker, pattern, power, wake, standby, b2b) |
| scripts/snm.py | the read SNM (largest square in each butterfly lobe), post script of the snm bench |
| rtl/yd_seq.sv, flow/ | the sequencer, its Yosys script and the netlist writer to kit cells |
| benches/ | the signoff benches; benches/blocks/ the block benches used while sizing |
| signoff/ | the configuration, the locked limits (an unchanged copy) and the pending list |
| docs/ | block interfaces, review table, design notes; doc/design_review.rst the second review's cases |
| tests/ | pytest tests, planted faults (tests/faults), test inputs (tests/cases) |
