# yellow-doze datasheet

yellow-doze is a synchronous single-port SRAM hard macro of 64 words by 4 bits in SKY130
(sky130A, 1.8 V devices). You can run it from 1.62 to 1.98 V over -40 to 125 C. Its cells
are sleepy-stack 10T cells, 16 rows by 16 columns with a 4:1 column mux, and the macro has
two operating modes. In fast mode the sleep devices of every cell are on and reads are
short. In low-leakage mode they are off, the off pull-down of each cell becomes a two-high
stack that leaks far less, and reads are a little longer. Reads are self-timed: a replica
column of cells that always read 0 discharges its own bitline as the word line rises, and
a detector on that bitline fires the sense amplifiers, so the sense timing follows the
cells' read current over process, supply, temperature and mode. The word lines of a read
fall soon after the sense amplifiers fire. Standby
blocks every access, keeps the array in its low-leakage state and switches the periphery's
supply off, so the whole macro draws a fraction of a microampere. All figures are
untrimmed.

![yd_cell schematic](img/yd_cell_schematic.png)

The cell (xschem/yd_cell.sch) is two half-cells. Each half has a high-threshold pull-up P,
the pull-down pair Na over Nb gated by the opposite storage node, the sleep device S
across Nb (gate WK) and the access device A. Q, on the BL side, holds the bit.

![yd_sa_slice schematic](img/yd_sa_slice_schematic.png)

Each bit is sensed by a cross-coupled latch on the selected bitline pair with its own
precharge (xschem/yd_sa_slice.sch). SAE-qualified NAND gates set or reset an SR output
latch, which drives Q through a sized inverter. Both pictures are exported from xschem.

## Pins

The port order of `yd_macro` is the order of this table.

| pin | direction | function |
|---|---|---|
| CLK | input | clock; inputs are taken on the rising edge, an access runs in the high phase |
| CEN | input | chip enable, active low |
| WEN | input | write enable, active low (high reads) |
| A5..A0 | input | word address; A5..A2 select the row, A1..A0 the mux position |
| D3..D0 | input | write data |
| Q3..Q0 | output | read data, held until the next read |
| SLEEP | input | standby request, active high |
| LL | input | low-leakage mode when high, fast mode when low |
| RST_N | input | asynchronous reset of the sleep/wake sequencer, active low |
| READY | output | high when accesses are accepted; after a standby, once the periphery's rail is up |
| VDD, VSS | supply | 1.62 to 1.98 V |

Each Q pin is characterised with a load of four sky130_fd_sc_hd__inv_2 inputs.

## Operation

SLEEP and LL are read by latches that are transparent while CLK is low, so a change takes
effect in the next low phase and never during an access.

| RST_N | SLEEP | LL | state | sleep devices (WK) | periphery | sense enable | READY | accesses |
|---|---|---|---|---|---|---|---|---|
| 1 | 0 | 0 | fast mode | on | on | at the replica's detection, once WK is up | 1 | read and write |
| 1 | 0 | 1 | low-leakage mode | off | on | two delay stages after the detection | 1 | read and write |
| 1 | 1 | x | standby | off | off | none | 0 | blocked |
| 0 | x | x | reset | off | off | none | 0 | blocked |

An access is taken on a rising edge of CLK with CEN low and READY high. The first edge
after a standby can take an access while READY is still low at it (see Wake). A read
drives Q before CLK falls. A write leaves Q unchanged. In standby and during reset the bitlines stay
precharged, the stored data is retained and Q keeps its value. Note that neither reset nor
standby sets Q.
After power-up Q holds no defined value until the first read has completed.

## Timing

```
            rising edge                          falling edge
               |<------------- high time -------->|<-- low time -->|
 CLK     ______/``````````````````````````````````\________________/````
 A, D,   ==X=====================================================X=====
 CEN, WEN  |<- hold    (inputs of the next cycle may change after the hold time)
 Q       ==========================X====================================
               |<-- access time -->|
 SLEEP   ````````\___________________________________________________
                 |<- wake setup ->| rising edge of the first fast read
```

| parameter | value | source |
|---|---|---|
| input hold after CLK rises | 0.1 ns or less | every bench launches the next inputs 0.1 ns after the edge, at every corner with mismatch |
| input setup before CLK rises | 6.4 ns exercised | inputs are stable from 0.1 ns after one edge to the next edge; the shortest cycle run is b2b's (5 ns high, 1.5 ns low), and a shorter setup was not simulated |
| high time, fast mode | 5 ns | every read bench; 2.5 ns fails at ss_cold (see below) |
| high time, low-leakage mode | 5 ns | every read bench; 3.1 ns fails at ss_cold (see below) |
| low time | 1.5 ns | b2b bench: back-to-back low-leakage reads of opposite data, 24 of 24 bits at every corner |
| access time, fast mode | 2.502 ns at most | every-word run at ss_cold, word 45 and 63 within 1 ps (doc/every_word.md); results table, access_fast, 2.492 ns (ss_cold, word 63); kit cells from the kit's plain netlists, without junction areas or internal wiring, and longer with their extracted netlists (Results) |
| access time, low-leakage mode | 3.079 ns at most | every-word run at ss_cold, word 48 (doc/every_word.md); results table, access_lowleak, 3.070 ns (ss_cold, word 0); kit cells from the kit's plain netlists, without junction areas or internal wiring, and longer with their extracted netlists (Results) |
| SLEEP rising and LL setup before CLK rises | 1 ns, or change them in the high phase | see below |
| first access after standby | at a rising edge at which READY is already high | a 2.5 ns SLEEP setup leaves it untaken at ss_cold, sf_cold and ss, 1.62 V, 125 C (see Wake) |
| wake setup, SLEEP falling before a first read at fast-mode timing | 4.5 ns with the kit's plain netlists, not enough at ss_cold, sf_cold and ss, 1.62 V, 125 C | with the kit cells' extracted netlists the first read after 4.5 ns is right but at low-leakage timing at those corners (see Wake) |

Every read must finish while CLK is high, because the output latch is set only through
gates qualified by SAE, and SAE falls with CLK. The read bench prints the sense margin,
the time from SAE rising to CLK falling in a 5 ns high phase. Its least value over the five
corners is 3.07 ns in fast mode (read bench) and 2.48 ns in low-leakage mode (checker
bench), both at ss_cold (.ci/run in a clean clone of commit 2d983ee), so SAE rises 1.93 ns
and 2.52 ns after CLK. The output latch and the Q driver then switch within the access
time. Use a high time of 5 ns in either mode, the only high phase the benches run. A
shorter high phase close to the access time fails. With the kit cells simulated from their
extracted netlists and a 1.5 ns low time, back-to-back reads at ss_cold with a high phase
of 2.5 ns in fast mode or 3.1 ns in low-leakage mode update no Q bit (found in a review of
this design, not run in this project).

The replica times SAE from the word line's own rise, so the split at the sense
amplifiers when SAE fires is large at every corner: the least over the read bench's reads
is 306 mV (sf_cold), and the pattern bench's reads with two mismatch samples give at
least 302 mV (sense_split, sf_cold), against the 78 mV that the sense amplifier's 3-sigma
offset plus 50 mV asks.

The every-word run reads each of the 64 words once in each mode at ss_cold on the
extracted array (`make every-word`, doc/every_word.md, commit a721eec, after the replica
timing). The access follows the direction of Q and not the word's place: in fast mode
2.487 to 2.502 ns where Q falls and 2.453 to 2.465 ns where it rises, in low-leakage mode
3.066 to 3.079 ns where Q falls and 3.028 to 3.038 ns where it rises. The read bench reads
word 63 in fast mode, the slowest of the run, and word 0 in low-leakage mode, 3 ps below
the slowest (word 48), within the solver's spread of about 40 ps that an earlier rerun of
the every-word decks with tighter settings showed. Each word was read in one direction
only, so a word read with Q rising was not read with Q falling.

### Wake

In standby the periphery runs from a switched rail, VDDP, which a header connects to VDD.
When SLEEP falls in a low phase, the sequencer closes the header, VDDP rises, and a rail
detector raises RAIL_RDY, at most 1.89 ns after SLEEP (ss_cold; 1.02 ns at ff_hot). RAIL_RDY
ends the isolation of the periphery, raises WAKE, so that the WK driver turns the sleep
devices of all 256 cells on, and lets READY rise. A detector at the
far end of the WK trunk reports when WK is up, and the sequencer raises FAST, which fires
the sense amplifiers at the replica's detection, in the low phase in which that report
arrives. A read launched before the report waits the low-leakage mode's two further delay
stages after the detection, so it reads right with the low-leakage access time. The wake
delays in this section come from the kit's plain netlists of the sequencer and decoder
cells, and the cells' extracted netlists make them longer (Results).

Present the first access after a standby at a rising edge at which READY is already high.
Do not time it from SLEEP. The wake bench releases SLEEP 2.5 ns before the first access
(the SLEEP setup) and 4.5 ns before a first read (the wake setup), at every corner after a
standby that has brought the rail to 0 V. There, with the kit's plain netlists, the access
at the SLEEP setup is taken with RAIL_RDY 0.64 ns ahead of the edge at ss_cold (1.40 ns at
fs_hot), and the read at the wake setup has fast-mode timing with far-end WK at least 0.994
VDD at the edge (ss_cold; signoff sim of the wake bench on commit 4698358 at ss_cold and
fs_hot, every corner in the results run). Neither setup holds with the kit cells'
extracted netlists (found in a review of this design, not run in this project):

- A 2.5 ns SLEEP setup leaves the first access untaken (READY low, nothing written) at
  ss_cold, sf_cold and ss, 1.62 V, 125 C.
- A slightly longer SLEEP setup at ss_cold brings RAIL_RDY to the latch of the access
  enable as it closes. The latch can then resolve late, so the access is taken while READY
  is still low at its edge and READY rises after the rising edge.
- After a 4.5 ns wake setup, the first read at ss_cold, sf_cold and ss, 1.62 V, 125 C is
  right but has low-leakage timing, and FAST rises only in the next low phase. At ss_cold
  this also holds for a release in the high phase before the edge when the low phase is
  5 ns.

The review found every stored bit whole in these cases. A release in the high phase takes
effect at the next falling edge.

An edge that comes before RAIL_RDY takes no access: READY stays low for that cycle and the
access must be presented again at a later edge. The wake bench presents a write of the
complement of a stored word at an edge 1 ns after SLEEP falls; it is ignored, no word line
rises above 2.1% of VDD and all 256 bits are retained.

SLEEP and LL are taken by latches that close at the rising edge. A change that arrives
within a fraction of a picosecond of that edge can leave a latch undecided for most of
the high phase (about 0.3 ns before the edge at ss_cold, found in a review of this
design with a deck of the synthesised sequencer), so READY and the access it gates would
be undefined for that cycle. Enter standby and change LL either in the high phase or at
least 1 ns before the rising edge. The wake setup sweep (doc/wake_setup.md, commit d436ca5)
was run before the periphery was gated, and its setups below 4.5 ns no longer apply.

| SLEEP falling before the first access | first access | source |
|---|---|---|
| READY already high at the edge | taken; a read is right, at fast-mode timing once FAST is up | wake bench, every corner; the review above |
| 4.5 ns or more (wake setup) | taken; fast-mode timing with the kit's plain netlists (SLEEP to Q 7.73 ns at ss_cold, 6.34 ns at fs_hot, commit 4698358); a right read at low-leakage timing at ss_cold, sf_cold and ss, 1.62 V, 125 C with the kit cells' extracted netlists | wake bench, every corner; the review above |
| 2.5 ns or more (SLEEP setup) | taken with the kit's plain netlists; not taken (READY low) at ss_cold, sf_cold and ss, 1.62 V, 125 C with the kit cells' extracted netlists, and at ss_cold a slightly longer setup can be taken with READY still low at its edge | wake bench, every corner; the review above |
| in the high phase before it | taken; fast-mode timing with the kit's plain netlists; a right read at low-leakage timing at ss_cold with the kit cells' extracted netlists and a 5 ns low phase | wake bench, every corner; the review above |
| less than the rail's restore (1 ns in the bench) | not taken, READY low, data retained | wake bench, every corner |

## Standby and wake

In standby the periphery's supply rail VDDP is switched off by a header of high-threshold
PMOS and pulled to 0 V, while the array, the sequencer, the bitline precharge, the sense
slices' output latches and Q drivers and a few isolation gates stay on VDD. Clamps hold the
word lines, WK, PRE_N, SAE and the write mux low, and the read mux is held off, so the
array sees exactly the idle state of an active macro with its sleep devices off. Q keeps
its last read value. The whole macro then draws what its array, its sequencer and the
leakage of those always-on circuits draw.

Stop CLK (low) in standby for the least current. With the clock running, the sequencer's
latches switch on every edge: at 50 MHz the standby current grows to about 1.4 uA at tt
and 2.0 uA at ff_hot, 125 C (gated bench, i_clocked_ua).

A wake draws the charge of VDDP through the header. Its peak supply current is printed by
the wake and gated benches and given in the table below; the header's gate falls in about
0.5 ns at ss_cold, which bounds it. When awake, the header's resistance costs 0.05% of the
fast access and 0.6% of the low-leakage access at ss_cold (3.197 ns against 3.195 ns and
4.060 ns against 4.037 ns, read bench on the array with wire loads with the header and
with VDDP shorted to VDD, `make header-cost` on the netlists of commit e46b2fd, before
the replica timing; not run again since).

![Whole-macro supply current against temperature](img/macro_standby_temperature.png)

The whole macro's supply current in gated standby (SLEEP high, CLK low, inputs static,
Q = 0101) and awake with the clock stopped, at tt, 1.8 V and at ff, 1.98 V, against
temperature (`signoff sim signoff/yellow_doze.toml gated --corner tt,ff_hot --at
temp=-40,27,85,125`, extracted array, commit 8898fb4, before the replica timing; at
ff_hot the results table now gives 0.241 against 17.07 uA). Gating saves a factor of 3 to 68,
and most at high temperature, where the periphery's leakage dominates an awake macro.

| temperature (C) | tt standby (uA) | tt awake (uA) | ff, 1.98 V standby (uA) | ff, 1.98 V awake (uA) |
|---|---|---|---|---|
| -40 | 0.0054 | 0.0166 | 0.0068 | 0.0262 |
| 27 | 0.0066 | 0.0486 | 0.0143 | 0.454 |
| 85 | 0.0286 | 0.505 | 0.0610 | 4.41 |
| 125 | 0.0968 | 2.12 | 0.232 | 15.8 |

![A wake from gated standby at tt](img/wake_trace_tt.png)

A wake from gated standby at tt, 1.8 V, 27 C, with SLEEP falling 4.5 ns before the edge of
a fast read (`make wake-trace`, then `scripts/plot_figures.py wake_trace`, array with
estimated wire loads, commit 31a390b). The header's gate falls, VDDP rises within
0.2 ns once the header conducts, RAIL_RDY follows and ISO falls; WK's far end is up
1.6 ns later and FAST rises in the same low phase, so the read at the edge is at
fast-mode timing. The supply current peaks at 5 mA while VDDP charges.

This table gives, at each corner of the sign-off run, the macro's supply current awake and
in gated standby, the switched periphery supply VDDP in standby, and the delays and the
peak supply current of a wake from gated standby, as the gated and wake benches print them.

<!-- standby_table begin -->
Generated by scripts/standby_table.tcl from the gated and wake benches of the signoff report yellow_doze (.ci/run in a clean clone of commit 572f9d8 with an empty HOME, on 8 cores, 8778 s); do not edit.

| corner | standby, CLK low (uA) | awake, clock stopped (uA) | awake / standby | standby, CLK at 50 MHz (uA) | VDDP in standby (mV) | SLEEP to RAIL_RDY (ns) | peak supply current at the wake (mA) | RAIL_RDY before the first access edge (ns) | SLEEP to the last Q bit of the first read (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.007243 | 0.04463 | 6.162 | 1.394 | 0.03367 | 1.257 | 7.518 | 1.27 | 6.098 |
| ss_cold | 0.02244 | 0.02953 | 1.316 | 1.106 | 0.04054 | 1.891 | 4.087 | 0.6392 | 7.027 |
| ff_hot | 0.241 | 17.07 | 70.85 | 2 | 0.1236 | 1.021 | 9.474 | 1.52 | 5.765 |
| sf_cold | 0.005251 | 0.01435 | 2.734 | 1.187 | 0.02962 | 1.731 | 4.668 | 0.8082 | 6.669 |
| fs_hot | 0.1693 | 9.811 | 57.95 | 1.827 | 0.1195 | 1.131 | 8.601 | 1.394 | 5.973 |
<!-- standby_table end -->

To write the table again after a sign-off run, run
`tclsh scripts/standby_table.tcl --run "RUN"`, where RUN names the run and its commit.

## Results

Every row of the yellow-doze specification and of the project, at every corner of the
sign-off run. The source column names what the row simulates: the capacitance-only
extraction of the drawn array, the array schematic with wire loads estimated from the
drawn cell, the cell schematic, the real-number model (its access time against the
extraction's, and the sequencer's testbench around it), or the sequencer's RTL, its
synthesised netlist and its routed layout.

Every bench simulates the kit's standard cells (the gates and flip-flops of the decoder,
the write flip-flops, the isolation block's inverter and the synthesised sequencer) from
the kit's plain SPICE netlists, which carry no junction areas and none of the wiring inside
a cell. The netlists extracted from the kit's layouts of those cells make every access, the
wake delays and the power at 50 MHz larger than this page gives. A review of this design
ran them (not run in this project) and found every limit still met. The kit cells' junction
areas and internal wiring are listed in signoff/pending as not simulated yet.

| corner | process | VDD (V) | temperature (C) |
|---|---|---|---|
| tt | tt | 1.80 | 27 |
| ss_cold | ss | 1.62 | -40 |
| ff_hot | ff | 1.98 | 125 |
| sf_cold | sf | 1.62 | -40 |
| fs_hot | fs | 1.98 | 125 |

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

To write the table again after a sign-off run, run
`tclsh scripts/datasheet_table.tcl --run "RUN"`, where RUN names the run and its commit.

Beyond the five corners, the read and back-to-back benches ran at six crossings of
process, supply, temperature and the kit's resistor and capacitor corners (doc/crossings.md,
`make crossings` with the read and b2b benches alone, on the sources of commit d1a8a3e).
Every read there was right: fast access at most 2.497 ns (ss, 1.62 V, -40 C, low R and C),
low-leakage over fast access at most 1.228, the split at SAE at least 363 mV. The
checkerboard (`make crossings-checker`, same sources) read 256 of 256 bits at ss, 1.62 V,
125 C with high R and C and at ff, 1.98 V, -40 C with low R and C, with a low-leakage sense
margin of 2.64 and 3.85 ns; each run took 1740 and 1971 s beside other runs. The pattern
and block benches were not run again at the crossings after the replica timing.

## Curves

![Access time against supply at tt, transistors and model](img/model_supply_tt.png)

Access time at tt against the supply, from the read bench on the extraction (word 63 in
fast mode, word 0 in low-leakage mode; `make model-supply`, which runs `signoff sim
signoff/yellow_doze.toml read --corner tt --at vdd=1.62,1.71,1.8,1.89,1.98`, commit
f0cfdce, with the replica timing) beside the real-number model driven by its supply input.
The model stays within 4.4% of the transistors over the supply range (doc/model.md).

| VDD (V), 27 C | fast (ns) | low-leakage (ns) |
|---|---|---|
| 1.62 | 1.931 | 2.341 |
| 1.71 | 1.727 | 2.091 |
| 1.80 | 1.569 | 1.899 |
| 1.89 | 1.441 | 1.742 |
| 1.98 | 1.339 | 1.623 |

The curves below were run before the replica timing and the gated periphery, with fixed
sense-enable taps; they still show how the access moves with temperature, but not its
present values.

![Access time against supply and temperature](img/access_supply_temperature.png)

Access time of word 63 (row 15, mux position 3) at tt in both modes, against the
supply at 27 C and against temperature at 1.8 V (read bench on the array with estimated
wire loads: `signoff sim benches/datasheet.toml read_wl --corner tt --at vdd=1.62,1.8,1.98`
on commit d436ca5 and `--at temp=-40,27,85,125` on commit 5e062fe, after `make read-wl`).
The access time falls by 30% from 1.62 to 1.98 V and moves by less than 2% over the
temperature range at 1.8 V, because the lower threshold voltage at 125 C makes up for the
lower mobility. The slowest corner is therefore cold and at low supply (ss_cold, 3.203 ns
in fast mode on the extraction). These curves were run before the periphery was gated;
the header's drop adds under 1% to either access (Standby and wake).

| VDD (V), 27 C | fast (ns) | low-leakage (ns) | temperature (C), 1.8 V | fast (ns) | low-leakage (ns) |
|---|---|---|---|---|---|
| 1.62 | 2.409 | 3.045 | -40 | 1.946 | 2.457 |
| 1.80 | 1.960 | 2.469 | 27 | 1.960 | 2.469 |
| 1.98 | 1.679 | 2.106 | 85 | 1.974 | 2.469 |
| | | | 125 | 1.981 | 2.448 |

![Array standby current against temperature](img/standby_temperature.png)

Standby current of the array alone (cell supply, word lines low, bitlines precharged,
checkerboard stored), asleep and released, at tt and 1.8 V and at ff and 1.98 V
(`signoff sim benches/datasheet.toml array_standby --corner tt --at temp=-40,27,85,125`
on commit c302432, and `--corner ff_hot` on commit 7c9721a; bare array schematic, which
gives the same standby current as its extraction within 20%, doc/layout.md). Below
about 30 C the array draws about 2 to 3 nA in either state, and sleep saves little. The
saving grows with temperature: at 125 C sleep cuts the array's current from 51.5 to
22.1 nA at tt and from 149 to 30.6 nA at ff, 1.98 V.

| temperature (C) | tt asleep (nA) | tt released (nA) | ff, 1.98 V asleep (nA) | ff, 1.98 V released (nA) |
|---|---|---|---|---|
| -40 | 1.84 | 1.84 | 2.74 | 2.74 |
| 27 | 1.89 | 2.10 | 2.84 | 4.10 |
| 85 | 2.96 | 9.30 | 4.96 | 31.4 |
| 125 | 22.1 | 51.5 | 30.6 | 149.1 |

![Read butterfly at tt, 1.62 V](img/snm_butterfly_tt_1v62.png)

The read butterfly of one mismatch sample at tt and 1.62 V (`signoff sim
signoff/yellow_doze.toml snm --corner tt`, sample 1, schematic, cell as committed in
d992ca3). The margin is nearly the same in both modes because the access device, not the
stack, sets it.

![yd_cell layout](img/yd_cell_layout.png)

![yd_array layout](img/yd_array_layout.png)

The drawn cell measures 8.6 um by 2.1 um, and the 16 by 16 array with its WK and VSS
trunks and the replica column 5997.5 um^2 (drawn by layout/yd_array.tcl, pictures by `scripts/plot_figures.py
layout`; the array's picture shows its row-0, column-0 corner).

![Replica column, upper rows](img/yd_replica_layout.png)

The replica column (column 16) stands beyond column 15 with the same cell and pitch.
Rows 8 to 15 have their word-line straps on RWL, which comes down in metal 2 beside the
right VSS trunk from its run in metal 1 along the top of the array; rows 0 to 7 (below
the picture) have theirs on VSS. The picture is drawn from the layout of commit d1a8a3e
by the same script.
