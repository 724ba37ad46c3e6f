# yellow-doze sequencer

The sequencer yd_seq (rtl/yd_seq.sv) turns the SLEEP, LL and RST_N pins into the controls
of the periphery and of its switched supply. Its state is held by four latches that are
transparent while CLK is low, so a pin change reaches the decoder only when no word line,
sense enable or write drive is up. RST_N sets or clears the latches asynchronously.
RAIL_RDY, from the rail detector, enters only the latch of the access enable. A release
in one range of times before a rising edge brings it to that latch as the latch closes
(at ss_cold, a little more than the datasheet's 2.5 ns SLEEP setup), so the first access
after a standby waits for READY. Yosys maps the sequencer to the kit's
sky130_fd_sc_hd cells (flow/synth.tcl), and every transistor-level bench of the macro
simulates that netlist. The synthesised subcircuit's ports are, in order, `CLK SLEEP LL
RST_N WK_RDY RAIL_RDY WAKE FAST ACC_EN READY ISO PWR_N VDD VSS`.

| port | direction | meaning |
|---|---|---|
| CLK | in | macro clock; the latches are open while it is low |
| SLEEP | in | standby request |
| LL | in | low-leakage mode when 1, fast mode when 0 |
| RST_N | in | asynchronous reset, active low |
| WK_RDY | in | far end of the WK trunk is up (yd_wk_det) |
| RAIL_RDY | in | the switched supply VDDP is up (rail detector in yd_pwr) |
| WAKE | out | sleep gates on, to the WK driver |
| FAST | out | fast-mode sense timing: SAE at the replica's detection |
| ACC_EN | out | accesses are taken |
| READY | out | pin copy of ACC_EN |
| ISO | out | isolation clamps on, to yd_iso |
| PWR_N | out | header open (VDDP off), to yd_pwr |

| signal | function |
|---|---|
| stby (latch) | SLEEP, taken while CLK is low; set while RST_N is low |
| wake (latch) | not SLEEP and not LL, taken while CLK is low; cleared while RST_N is low |
| fast (latch) | not SLEEP and not LL and WK_RDY, taken while CLK is low; cleared while RST_N is low |
| acc (latch) | not SLEEP and RAIL_RDY, taken while CLK is low; cleared while RST_N is low |
| ACC_EN = READY | acc |
| PWR_N | stby |
| ISO | stby or not RAIL_RDY |
| WAKE | wake and RAIL_RDY |
| FAST | fast |

| RST_N, SLEEP, LL | PWR_N | ISO | WAKE | FAST | ACC_EN = READY |
|---|---|---|---|---|---|
| 0, x, x | 1 | 1 | 0 | 0 | 0 |
| 1, 1, x (standby) | 1 | 1 | 0 | 0 | 0 |
| 1, 0, 1 (low-leakage) | 0 | not RAIL_RDY | 0 | 0 | RAIL_RDY |
| 1, 0, 0 (fast) | 0 | not RAIL_RDY | RAIL_RDY | WK_RDY | RAIL_RDY |

FAST waits for WK_RDY. An access launched before the detector reports waits the
low-leakage mode's two further stages after the replica's detection, which reads correctly
whatever the state of WK. The WK detector is on VDDP and
ISO holds WK_RDY low, so FAST also waits for the rail.

RST_N reaches the latches through a delay cell that synthesis puts on the net reset_n, so
a release 0.1 ns after the rising edge meets the latches' removal time (see Place and
route).

### Entry and exit order

Entering standby, the stby latch takes SLEEP in a low phase. ACC_EN, READY and WAKE fall,
and ISO and PWR_N rise, all in that low phase and within a gate of each other. The clamps
hold every isolated net before the header opens and VDDP sags. PWR_N high holds the rail
detector's output low, so RAIL_RDY falls at once.

Leaving standby, the stby latch takes SLEEP low and PWR_N falls in that low phase. The
header closes, VDDP rises, and the rail detector raises RAIL_RDY. ISO then falls and, in
fast mode, WAKE rises, whatever the phase of CLK; ACC_EN and READY rise if CLK is still
low, or else in the next low phase. FAST follows once WK_RDY reports. An edge that comes
before RAIL_RDY therefore takes no access. SLEEP to RAIL_RDY takes at most 1.89 ns
(ss_cold, whole macro, kit cells from their plain netlists) and longer with the cells'
extracted netlists. With those, the 2.5 ns SLEEP setup leaves the first access untaken at
ss_cold, and a slightly longer setup brings RAIL_RDY to the closing edge of the access
latch. The latch can then resolve late and READY can rise after the edge with the access
taken. The first access after a standby must wait for READY high at its edge.

## Testbench

verif/yd_macro_tb.sv drives the macro model (model/yd_macro.sv, module yd_macro_model),
which holds the sequencer and models the WK trunk and its detector. The clock runs at the
macro's fastest rate (10 ns, 50% duty). CEN, WEN, A and D are launched 0.1 ns after each
rising edge, and SLEEP, LL and RST_N change at chosen or random times in either phase.
The bench checks the following on every cycle:

- WAKE, FAST and ACC_EN at each rising edge and late in each low phase match the table
  above for the pins as the latches saw them and for RAIL_RDY, and READY equals ACC_EN.
  ISO and PWR_N at each rising edge match it too.
- FAST, ACC_EN and PWR_N change only while CLK is low, except when RST_N sets the
  latches. WAKE and ISO change only while CLK is low or together with RAIL_RDY.
- The power order holds at every change: ISO is high whenever PWR_N is high, WAKE is low
  whenever ISO is high, WAKE never rises while RAIL_RDY is low, and ACC_EN is high only
  with PWR_N and ISO low.
- FAST is never high unless WAKE and WK_RDY are both high.
- FAST follows a wake: while WAKE is high, FAST must be high by the second rising edge
  after WAKE rose. In fast mode WAKE rises with RAIL_RDY, so the count starts at the rail
  (or at the falling edge that takes the release, if the rail is already up). WK_RDY follows WAKE within 3.7 ns at the slow corner (the bound in
  flow/yd_seq.sdc), less than a cycle. If WAKE rises in a low phase, WK_RDY arrives in
  that low phase or in the high phase after it, and the FAST latch takes it in the same
  low phase or at the next falling edge. FAST is therefore high by the second rising
  edge. A detector that never reports fails this check alone, since every other check
  judges FAST against WK_RDY. The bench prints the latest edge at which FAST rose (1 on
  the model's tt parameters).
- Writes land in a reference memory only when the access is taken, and Q just before each
  falling edge shows the word of the last taken read. Writes under SLEEP or reset must
  leave the memory as it was, and Q must hold through them.

The model's switched rail raises RAIL_RDY T_RAIL_NS after PWR_N falls and drops it at
once when PWR_N rises (doc/model.md). A release less than T_RAIL_NS before a rising edge,
which the release sweep below makes, must leave that edge without an access: the expected
ACC_EN follows RAIL_RDY at the edge, and a write at that edge must not land.

The stimulus covers every ordered pair of (RST_N, SLEEP, LL) states with the change in
each phase, accesses under SLEEP and reset, a release from SLEEP at every 0.5 ns of the
cycle followed by reads, mode changes at every 0.5 ns of the cycle, and 600 random cycles
from a fixed-seed xorshift sequence. The same bench is run twice: on rtl/yd_seq.sv and on
the synthesised netlist build/seq/yd_seq.v with the kit's functional cell models
(`-DFUNCTIONAL -DUNIT_DELAY=`).

## Reset test

verif/yd_reset_tb.sv holds the sequencer alone and the model. For each of the 729
combinations of 0, 1 and unknown on CLK, SLEEP, LL, WK_RDY, RAIL_RDY and the model's
other inputs, it first makes the latches unknown, then asserts RST_N and counts every
output of the sequencer and the model's READY that is not 0 or 1 (reset_unknowns). It
then holds RST_N low and steps through every combination again. A sequencer output that
reset leaves at the wrong value counts as a failure of the logic bench: WAKE, FAST,
ACC_EN and READY must be 0, ISO and PWR_N must be 1. Q is counted apart (reset_q_unknowns) and judged by
no row: the output latch has no reset, so Q holds no defined word until the first read
after power-up, as the datasheet states, and the logic bench checks Q after every read.

## Running the benches

`make logic` (or `tclsh verif/run_logic.tcl` after `make seq`) compiles and runs both
benches on both sequencers with Icarus, shows the first misses of each run, and prints
`failures`, `checks` and `reset_unknowns` with the figures of each run. It fails when a
compile or a simulation fails, a figure is missing or garbled, or a run made no checks.
signoff runs it as the command bench `logic`.

## Place and route

flow/yd_seq_flow.tcl runs the stock OpenROAD flow (platform sky130hd) on the synthesised
netlist in build/flow, with flow/config.mk and the constraints in flow/yd_seq.sdc. It
then times the routed design with the extracted parasitics, one Liberty corner at a time,
and prints the router's violations, the antenna violations, and the worst setup and hold
slack at each corner. Run it with `make seq-flow`. It takes about a minute on two cores.

The flow routes exactly the netlist that the benches simulate. flow/config.mk sets the
stock flow's own switches for that:

| setting | what the stock flow would do otherwise |
|---|---|
| DONT_BUFFER_PORTS = 1 | a buffer on every input and output port |
| GPL_TIMING_DRIVEN = 0 | remove the synthesised output buffers before timing-driven placement |
| PRE_CTS_TCL = flow/yd_seq_cts.tcl (`set_cts_config -skip_nets CLK`) | a clock tree and a dummy load on CLK |
| SKIP_CTS_REPAIR_TIMING = 1 | upsizing and hold buffers after CTS |
| SKIP_INCREMENTAL_REPAIR = 1 | repair of design rules and timing after global routing |
| SKIP_ANTENNA_REPAIR = 1, SKIP_ANTENNA_REPAIR_POST_DRT = 1 | antenna diodes |
| SETUP_SLACK_MARGIN = -10.0 | the floorplan's setup repair, which every flow runs, would size cells on a path within its margin |

The final antenna check still runs and its violations count in the figures. The
placement step's repair_design has no switch. It found nothing to repair, and the
comparison below would show any cell it changed.

After routing, the script compares the routed design (6_final.def) with
build/seq/yd_seq.v: every logic cell must be there under the same name, of the same type
and with the same net on each pin. Fill, tap and decap cells are counted by kind and
simulated by no bench. It prints `simulated_cells`, `routed_logic_cells`, the counts of
each kind and `netlist_differences`, and lists every difference.
tests/test_flow_netlist.py checks the comparison on small netlists in tests/cases/flow and
then on the build, and fails when build/flow holds no routed design.

Two fixes that the stock flow used to make in the layout alone are now in the synthesised
netlist, so the benches simulate them. RST_N reaches the latches through a
sky130_fd_sc_hd__dlygate4sd3_1, so a release 0.1 ns after the rising edge meets the
latches' removal time. The FAST gate is a nor3b_2: the nor3b_1 rose through its three
stacked PMOS in 0.62 ns at the slow corner and left FAST 0.22 ns late.

| corner | Liberty | use |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | setup and hold |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | setup and hold |

The clock has a 10 ns period, 0.1 ns uncertainty and a 5% derate on every delay in both
directions. The latch enable is CLK itself, so STA checks each latch input against the
rising edge that closes it and lets a late input borrow time from the path behind the
latch.

| port | constraint |
|---|---|
| SLEEP, LL, RST_N | input, 0.1 to 3.0 ns after the rising edge, from a buf_2 |
| WK_RDY | input, 0.3 to 3.7 ns after the falling edge |
| RAIL_RDY | asynchronous to CLK: a false path, not timed |
| ACC_EN, ISO, PWR_N | output, settled by the rising edge (ISO 30 fF) |
| READY | output, settled 1.0 ns before the rising edge, 30 fF |
| WAKE | output, settled 2.5 ns before the rising edge (from the latch; from RAIL_RDY not timed) |
| FAST | output, settled 0.5 ns after the rising edge |

WK_RDY is the slowest input. At the slow corner WAKE leaves about 2.0 ns after the falling
edge, the far end of WK crosses the detector's threshold (at most 0.79 VDD) in 68% of its
time to 0.9 VDD (at most 0.94 ns with the grown WK driver, decoder block bench at the five
corners), and the detector adds about 0.2 ns, 2.8 ns in all, which the 3.7 ns bound
covers. FAST only gates the replica's detection into SAE, which the decoder first uses
0.82 ns after the rising edge at ff_hot (0.49 ns to WLEN, 0.33 ns from WLEN to RDONE, from
the decoder block bench with the replica), so FAST may settle just after the rising edge.
These figures were 0.94, 0.61 and 0.33 ns (to the old fixed fast tap) when the flow's
0.5 ns bound was set.

These input delays describe SLEEP and LL changing in the high phase. A release in the low
phase raises WAKE at once, and WK_RDY can then reach the FAST latch just as CLK closes it.
The latch may then take most of the high phase to settle: in a review of this design, a
deck of the synthesised sequencer driving the decoder's tap multiplexer and SAE gate at
ss_cold (tap and WLEN times from the model's parameters) gave FAST settling up to 4.6 ns
after the rising edge as WK_RDY neared the balance point. In every case FAST settled
monotonically and SAE rose at the fast tap, at the long tap or between them, never
earlier than the fast tap and with a clean edge, so such a read is timed between the two
modes. That deck predates the replica timing; with it, FAST gates RDONE into the same SAE
gate as the low-leakage stages, so the same argument holds between RDONE and its delayed
copy, but the deck was not run again. The same holds for SLEEP near the rising edge, where the ACC_EN latch can settle
late. The datasheet therefore asks for SLEEP and LL to change either in the high phase or
at least 1 ns before the rising edge.

The script checks that setup on the routed design at each corner. It times SLEEP and LL
arriving 1 ns before the rising edge and prints, as `sleep_setup_margin_<corner>_ns`, the
least time borrow that any latch fed by them has left before its closing edge. The figure
counts in the corner's slack. The outputs behind the latches then settle after the rising
edge, as the paragraph above describes, and are not judged in that check.

## Planted fault

tests/faults/fast_without_wk_rdy.patch removes WK_RDY from the FAST latch, so FAST rises
with WAKE. signoff plants it in a copy, remakes the netlist (`make seq`) and expects the
row logic_bench to fail. Applied with `patch -p1` to a copy of commit c7b8e29 and run
with `make seq` and `tclsh verif/run_logic.tcl`, the bench printed `failures = 254` (127
on each sequencer). Each run lists its first 40 misses, and all 80 were FAST high while
WK_RDY was low.

tests/faults/wk_rdy_stuck_low.patch raises the model's WK detector trip above VDD, so
WK_RDY never rises. tests/test_logic_liveness.py plants it in a copy of the tree, runs
`make seq` and the logic bench there, and requires failures on both sequencers, each of
them a FAST that did not follow WAKE. Run on commit 391b3a8, the bench printed
`failures = 1086` (543 on each sequencer), and on commit 18f60d8, with the gated-standby
ports, `failures = 1064` (532 on each). With the limit of two rising edges raised out of
reach in the same copy, both commits gave `failures = 0`: no other check finds that
fault. On commit 18f60d8, tests/faults/fast_without_wk_rdy.patch gave `failures = 502`.

## Results

| figure | value | run |
|---|---|---|
| logic.failures | 0 of 50,731 checks | .ci/run in a clean clone of commit 0100b94 |
| logic.reset_unknowns | 0 (Q apart: 5,832 unknown bits on each sequencer, none judged) | same run |
| flow.violations | 0 (router 0, antenna 0) | same run |
| flow.netlist_differences | 0 (15 routed logic cells, 15 simulated; 183 fill and 16 tap cells) | same run |
| flow.slack_slow_ns | 0.000 setup, 0.248 hold, 0.085 SLEEP setup margin | same run |
| flow.slack_fast_ns | 0.000 setup, 0.078 hold, 0.679 SLEEP setup margin | same run |

The setup figure is 0.000 at both corners because the FAST latch borrows time for WK_RDY,
and STA gives a borrowing latch zero slack. The borrowed time is charged to the FAST
output, which kept 0.22 ns at the slow corner and 1.28 ns at the fast corner before the
access latch took RAIL_RDY (commit 18f60d8, build/flow/sta_slow.log and sta_fast.log;
not read again since). The worst hold is that of LL at the WAKE and FAST latches. The
least SLEEP setup margin is at the slow corner: SLEEP may arrive 0.915 ns before the
rising edge there, against the datasheet's 1 ns. The figures of the sequencer before the
gated-standby ports (commit 02933be) were 11 cells, 0.290 and 0.090 ns of hold and 0.068
and 0.675 ns of SLEEP setup margin; with the ports and before the access latch took
RAIL_RDY (commit 18f60d8), 13 cells, 0.276 and 0.086 ns of hold and 0.102 and 0.684 ns.

Every output of the sequencer, on the RTL and on the netlist, and the model's READY are
known after every reset.
