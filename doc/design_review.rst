yellow-doze design review
=========================

The design was reviewed four times: the block architecture before any circuit existed
(R1 to R8, by reading, with estimates from the kit's model parameters), the same
architecture again for cases the first round left out (S1 to S3, by reading), the
first cut of the whole macro on the schematic (F1 to F10: netlists, benches and
measurement scripts read, the read, b2b and pattern benches run at six crossings), and
the change that made the order of wake and the first fast read the circuit's own (W1 to
W6: the sequencer, the WK detector and driver, the flow constraints and the wake benches
read; the detector and the synthesised sequencer driving the decoder's tap multiplexer
and SAE gate simulated alone at the corners, no whole-macro run), and the gated standby
before it was built (H1 to H8: its design as first written in doc/blocks.md, the netlists, the sequencer and
the benches read; single devices, the sense slice, the synthesised sequencer and the
header, rail and detector chain simulated alone, no whole-macro run). The findings of the
review of the built macro (B1 to B9, G1 to G3) follow with their fixes, and the review of
the replica timing before it was built (P1 to P6: its plan in doc/blocks.md and the
netlists read; one real column against a 4-cell replica column with the decoder's clock
chain and the planned SAE and reset gates simulated at 13 process, supply and temperature
points, cell read current over 40 mismatch samples, no whole-macro run) closes the page
with G4 and G5. Each
row gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it with its result.

Severity: **high**, wrong data or a limit missed in use; **medium**, a figure that could
pass when the circuit fails, or a run that cannot be repeated; **low**, a document or
a cost.

The whole-macro figures are in the README's results table, which names its run (.ci/run
in a clean clone, named there). "Every corner" means the five locked corners tt, ss_cold,
ff_hot, sf_cold and fs_hot.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 28 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Back-to-back writes to adjacent words at sf_cold: input latches that reopen at the
       falling edge write D(k+1) into word k while its word line and write drive are
       still up.
     - high
     - A, CEN, WEN and D in rising-edge flip-flops; WLEN is CLK and a delayed CLK, gated
       by the access enable, so it rises after clock-to-Q and predecode; CSW and the
       predecode gated by WLEN.
     - pattern bench (function_typical, function_mismatch) and checker (the whole array
       written and read back), every corner: all bits right (README results run). Two hold failures
       at the pins were found on the way and fixed (design notes 10 and 16).
   * - R2
     - SAE as a delayed copy of WLEN fell late: after a write it fired the sense
       amplifier on write-level nodes, and a change to the long tap stretched it.
     - high
     - SAE = WLEN and tap(WLEN) and RD_q, every stage of the tap chain gated by WLEN; the
       tap select changes only while CLK is low (latch sequencer).
     - pattern bench, write then read and reads across the mode change, Q checked, every
       corner (README results run). Decoder block bench: SAE falls 0.56 ns after CLK falls at tt,
       0.90 ns at ss_cold.
   * - R3
     - Read word 5 (0000), write word 9 (1111): Q shows 1111 during the write, because
       the write driver drove the sense amplifier's own nodes.
     - high
     - NMOS write pass devices onto the bitlines only, a PMOS read pass isolated at SAE,
       the output latch set and reset only through SAE-qualified gates.
     - q_hold_errors (Q checked at the end of every write) in the read, pattern, b2b,
       power, wake and modes benches: 0 at every corner (README results run).
   * - R4
     - Once the array is drawn, access_fast, access_lowleak and standby_reduction would
       still simulate the bare array schematic.
     - medium
     - yd_array has its layout key in signoff/yellow_doze.toml and its own kind analog
       configuration, signoff/yd_array.toml.
     - signoff run of both configurations: the read, standby and array_standby benches
       simulate the capacitance-only extraction (README results run). The model_agreement row, which
       also names the extraction, is not built yet (signoff/pending).
   * - R5
     - A low-leakage read at ss_cold with a 100 MHz, 50% duty clock: the falling edge
       cuts SAE off before the latch resolves, a wrong bit under the 10 ns limit.
     - high
     - Low-leakage reads run with a 5 ns high phase; the datasheet will give the least
       high time per mode.
     - read and checker benches print ll_sense_margin_ns (SAE rise to CLK fall), every
       corner (README results run): at least 1.53 ns, at ss_cold. The datasheet is not written yet
       (signoff/pending).
   * - R6
     - standby_reduction at ff_hot about 25 to 30% with equal stack devices, because
       nfet_01v8 at L = 0.15 has almost no DIBL: under the 30% limit.
     - high
     - Na 2.0/0.15 over Nb 1.0/0.15, S 0.42/0.15, access 0.6/0.25, pull-up
       pfet_01v8_hvt 0.42/0.25.
     - cell_leak block bench at ff_hot: 71.7% less per cell. standby (macro) and
       array_standby (array alone) benches on the extraction at ff_hot (README results run):
       74.5% and 74.6% (limit 30%, stretch 45%).
   * - R7
     - Read SNM in low-leakage mode at fs, 1.62 V, the worst point, was not locked, with
       mean - 3 sigma near 90 mV.
     - high
     - read_snm locked at 1.62 and 1.98 V at every corner; access 0.6/0.25 and the wide
       Na raise the cell ratio and cut mismatch.
     - snm bench, 30 samples, every corner at both supplies (README results run): lowest
       mean - 3 sigma 264.4 mV, at ff_hot and 1.62 V (limit 90 mV).
   * - R8
     - About 1,100 macro cycles at 10 to 15 s each: CI at 45 to 95 minutes against the
       30-minute aim, and a checker run near signoff's default time-out.
     - low
     - Data preloaded with .ic where the write is not under test, retention checked on
       the storage nodes, pattern cut to 8 words, minutes set on long benches, only
       measured nodes saved, KLU and a 0.5 ns largest step.
     - .ci/run prints each bench's wall time and macro cycles and its own time; the
       README gives the cost per cycle and what sets the floor.

Second review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 28 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - S1
     - A 1.5 ns low time between two low-leakage reads: a plain inverter chain keeps its
       taps high for the chain delay after WLEN falls, so the next SAE fires at once on
       an unsplit bitline.
     - high
     - Every stage of the SAE chain (yd_dec_dly2, NAND2 and NOR2) takes WLEN and its
       complement, so every tap falls within about two gate delays of WLEN.
     - b2b bench, row b2b_reads (24 bits right), every corner (README results run) and at the six
       crossings (doc/crossings.md). Decoder block bench: the second SAE of the pair
       within 2 ps of the first at every corner.
   * - S2
     - With the sequencer on the falling edge, a release waits for a falling edge and a
       whole low phase: at least 13.9 ns from release to data at 50 MHz.
     - high
     - yd_seq holds its state in latches that are transparent while CLK is low, so a
       release in the low phase raises WAKE at once.
     - wake bench, row wake_to_read, every corner (README results run): at most 6.19 ns, at
       ss_cold (limit 10 ns).
   * - S3
     - Once the array is drawn, the pattern and power benches, which hold yd_macro,
       would run without wire loads where the specification asks for them.
     - medium
     - pattern, power, checker, wake, modes and b2b hold yd_macro_wl (the array with
       estimated wire loads); only the benches whose rows name the extraction hold
       yd_macro.
     - tests/test_gen_benches.py checks which macro each deck holds.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 28 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - F1
     - The decks wrote times with four significant digits: after 1,000 ns the checker's
       clock edges had zero rise time, A0 moved at the clock edge and Q was checked at
       the next edge. Word 62 at fs_hot read wrong there.
     - high
     - Times in fixed point to 0.1 ps (scripts/gen_benches.py); design note 17 rewritten
       from the repaired run. No input delay was lengthened: no deck shows a hold failure.
     - tests/test_bench_timing.py reads every committed deck (PWL times increase, inputs
       launched 0.1 ns after a rising edge, Q checked before the next). checker at
       fs_hot: 256 of 256 (signoff sim on commit 822c0af, and the README results run).
   * - F2
     - The benches' own measurements had no tests: a swapped edge or a worst-of with a
       crossing missing would pass unseen.
     - medium
     - Every crossing searched in its own cycle and direction; worsts taken by pairs so
       that a missing term voids the figure; the measurement lines written by one
       function that the bench and its test share.
     - tests/test_bench_measures.py: t_fast_ns, t_lowleak_ns, p_avg_mw, reduction_pct,
       t_wake_read_ns, wk_far_frac, bits_retained and bits_correct against PWL stand-ins
       (known answer, both orders of a worst, a missing input fails).
   * - F3
     - The fast and low-leakage read currents differ by about 6%, so a read with WK still
       low passes the wake row.
     - medium
     - The far-end WK at the first read's rising edge is printed and held to 0.9 VDD
       (project rows wake_wk_far and wake_wk_far_high); a second release in the high
       phase; the least wake setup measured for the datasheet (make wake-setup).
     - wake bench, every corner (README results run): far-end WK at least 0.935 VDD (sf_cold)
       after a release in the low phase and 1.00 VDD in the high phase, 16 of 16 bits. The
       wake setup sweep, doc/wake_setup.md: reads right from 0.5 ns at every corner, WK at
       0.9 VDD from 3 ns at ss_cold and sf_cold.
   * - F4
     - p_avg_mw averaged R W R W R: three reads and two writes.
     - low
     - Two whole read-write pairs after a warm-up pair.
     - power bench at tt (README results run): 0.160 mW (limit 0.5 mW).
   * - F5
     - No bench changed SLEEP or LL in the high phase; ACC_EN falling mid-cycle races
       PRE_N against the far-end word line (0.09 ns at ff_hot).
     - medium
     - modes bench: SLEEP rising in the high phase of a write, LL changing in the high
       phase before a read, Q and the written word checked. The decoder block bench's
       PRE_N minimum includes its cycle c6, where it came out negative (-0.09 ns at ff_hot
       with the extracted word-line wiring): PRE_N is now held by the delayed WLEN alone,
       and the word-line driver was grown for the extracted load.
     - modes bench, rows modes_bits and modes_q_hold, every corner (README results run): 12
       of 12 bits, Q held. Decoder bench
       with the extracted word-line load at the five corners
       (design note 27): at least 0.062 ns from the far-end word line to PRE_N, at ff_hot.
   * - F6
     - Source files cited documents outside the repository, so a clone with nothing
       beside it had dangling references.
     - low
     - References removed; every source file begins with a short title.
     - tests/test_repository.py searches the tree for those names.
   * - F7
     - The estimated wire loads are fixed capacitors, so the cap corners move nothing
       (ss with low RC gave ss_cold's access to 0.01 ns).
     - low
     - Stated in the README beside the wire-load estimate; the loads derived again from
       the drawn cell's extraction. The rows that name the extraction simulate the
       extracted array, whose capacitors are the same at every corner too.
     - README, "Extracted against schematic".
   * - F8
     - The leaf schematics are grids of device symbols joined by labels, so the cell and
       the sense amplifier cannot be read at a glance.
     - low
     - Every leaf cell is drawn in xschem with wires (the 10T cell from two half-cells
       whose symbol shows P, A, Na over Nb and S; sense amplifier, precharge, write
       column and driver, word-line driver, delay stage, WK driver and detector), each
       size with its reason beside it; the periphery's schematic generator was removed.
     - tests/test_leaf_schematics.py (devices and nets of each netlist against those
       before the redraw); LVS of the array and the read bench at tt unchanged; the cell
       and the sense amplifier exported into the datasheet.
   * - F9
     - In a fresh clone, ``make test`` stopped with "No module named pytest", because
       only .ci/run made the Python environment.
     - low
     - ``make test`` makes the environment (build/venv, numpy and pytest) and .ci/run
       calls the same command.
     - .ci/run in a clean clone with an empty HOME (README results run).
   * - F10
     - With the drawn array's WK wiring (three times the first estimate), WAKE to far-end
       WK at 0.9 VDD takes 1.73 to 2.34 ns in the decoder block bench, against its 1.5 ns
       budget.
     - medium
     - The bench's WK load follows the drawn topology (a trunk feeding the row straps),
       the WK driver was grown to 16/6.0 um, and a detector at the far end of WK makes
       the sequencer time any read launched before WK is up with the long tap (design
       notes 31 and 32).
     - Decoder block bench at the five corners: 0.56 to 0.94 ns. Wake bench with releases
       3 ns before the edge, in the high phase and 1 ns before the edge: every read right
       at ss_cold and sf_cold, far-end WK 0.30 to 0.37 VDD and FAST low at the late
       release.

Review of the wake ordering
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 28 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - W1
     - SLEEP falling about 0.31 ns before the rising edge at ss_cold leaves the ACC_EN
       latch undecided: ACC_EN rises up to 4.7 ns after the edge, so READY and the
       access it gates are undefined for that cycle. The datasheet called any wake setup
       from 0.25 ns safe, from a sweep whose steps cannot land in so narrow a window.
     - medium
     - The datasheet asks for SLEEP and LL to change in the high phase or at least 1 ns
       before the rising edge, and no longer calls shorter setups safe. A synchroniser
       on SLEEP and LL was not added.
     - Review deck of the synthesised sequencer at ss_cold (bisection on the release
       time). Whether a write in that cycle corrupts a word was not simulated.
   * - W2
     - A release in the low phase can bring WK_RDY to the FAST latch as it closes: FAST
       settled up to 4.6 ns after the rising edge at ss_cold, against the flow's
       constraint of 0.5 ns, which assumes SLEEP and LL change in the high phase.
     - low
     - Stated in doc/sequencer.md and the constraints. In every case of the review FAST
       settled monotonically and SAE rose at or between the two taps, never before the
       fast tap, so such a read is timed between the two modes.
     - Review deck: the sequencer, the decoder's tap multiplexer and SAE gate, at ss_cold
       and ff_hot (latest FAST 0.26 ns after the edge at ff_hot).
   * - W3
     - The wake benches read FAST at the rising edge, but FAST may rise just after it, so
       a read can be listed with the long tap when it used the fast one.
     - medium
     - Not changed in the benches yet: the datasheet says so and points to the access
       times, which tell the two taps apart. No row judges the tap.
     - doc/wake_setup.md (commit d436ca5): every read listed with the long tap has an
       access time of the long tap.
   * - W4
     - The review read the row wake_wk_far_high as a stretch row judged at ff_hot alone.
     - none
     - No fault: the row gates at every corner with a limit of 0.9 VDD
       (signoff/yellow_doze.toml); the stretch row above it in the file is
       standby_reduction_stretch.
     - The results table gives it at the five corners.
   * - W5
     - The detector's switching point at fs_hot is 0.79 VDD, not the 0.76 VDD written.
     - low
     - The range is now 0.53 to 0.79 VDD wherever it is stated; the 3.7 ns bound on
       WK_RDY in the constraints still covers it with the grown WK driver (2.8 ns).
     - Review DC sweeps of yd_wk_det at the five corners: tt 0.649, ss_cold 0.607,
       ff_hot 0.690, sf_cold 0.530, fs_hot 0.786 VDD. With WKF low the detector draws
       leakage only (0.72 uA at fs_hot, 0.27 uA at ff_hot).
   * - W6
     - The detector sits at the far end of the WK trunk, but no schematic carries the
       wire that returns WK_RDY from there to the sequencer beside the decoder (about
       140 um along the array and 34 um across it, some 20 fF and 150 ohm of metal 2).
     - low
     - Not mended: its load on the detector's output inverter (MP2 1.0/0.15, MN3
       0.5/0.15) would delay WK_RDY by tens of picoseconds and so only make FAST later,
       which the 3.7 ns bound on WK_RDY in the flow's constraints covers (2.8 ns
       estimated). The wire is to be added to yd_core with the next change to the
       circuits, and the wake rows run again.
     - None yet; the estimate is from the drawn pitch (8.6 by 2.1 um) and no run.

Review of the gated standby
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 28 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - H1
     - A release later than the rail's restore before an edge: READY and ACC_EN rose with
       the SLEEP latch, so at ss_cold the input flip-flops were clocked on a rail still
       near 0 V and ISO fell 1 to 1.5 ns into the high phase, releasing WL, CSW, PRE_N and
       SAE mid-cycle with undefined address and WEN. ISO acted as an access gate.
     - high
     - The access enable (and READY) is latched while CLK is low from SLEEP low and
       RAIL_RDY, so an edge that comes before the rail is up takes no access. The
       datasheet's SLEEP setup before the first access is 2.5 ns and covers the worst
       restore; the "1 ns is still right" statement is withdrawn.
     - Wake bench, release 1 ns before an edge at which a write of the complement is
       presented: the write is ignored (no word line above 2.4% of VDD), the next read is
       right and all 256 bits are retained (signoff sim at tt, ss_cold, sf_cold and
       fs_hot; every corner in the README results run). The logic bench checks that ACC_EN is high only
       with the header closed and ISO low (0 failures).
   * - H2
     - The sense slices' always-on output stage leaked 0.35 to 1.45 uA at ff_hot and up
       to 3.46 uA at fs_hot (standard-threshold PMOS of the Q driver and SR latch off with
       VDD across them), over the whole macro's 1.0 uA budget.
     - high
     - The SR latch's PMOS and the Q driver's PMOS are pfet_01v8_hvt (MPQ 3.0/0.15,
       MPL1 and MPL3 0.64/0.15, MPL2 and MPL4 0.42/0.15).
     - gated bench with Q = 0101 (both states of the output stage): 0.232 uA at ff_hot
       (signoff sim), every corner in the README results run.
   * - H3
     - A clock running through standby is not in the budget: the sequencer's three latches
       draw 2.6 uA at 100 MHz at ff_hot.
     - medium
     - macro_standby is stated with CLK low. The gated bench also prints the standby
       current with the clock running at 50 MHz (i_clocked_ua), and the datasheet gives
       both.
     - gated bench: 1.99 uA at ff_hot with the clock running, 0.23 uA with CLK low
       (signoff sim).
   * - H4
     - The rail sags only through leakage: milliseconds at ss_cold, so no bench would wake
       from a collapsed rail, and a standby current taken soon after entry would show the
       periphery running on VDDP's charge.
     - medium
     - A discharge NMOS (MD 1.0/0.15, gate PWR_G) pulls VDDP to 0 whenever the header is
       open, so every standby collapses the rail within nanoseconds. The wake bench holds
       200 ns of standby before its first release and prints VDDP at each release.
     - Wake bench: VDDP at the first release 35 uV at ss_cold, 44 uV at tt; the gated
       bench prints VDDP over its standby window (macro_standby_rail, under 0.2 mV).
   * - H5
     - With WAKE waiting for RAIL_RDY, far-end WK at the edge 3 ns after the release drops
       under 0.9 VDD at ss_cold, and the 1 ns case of wake_reads fails.
     - medium
     - The datasheet's wake setup for a first read at fast-mode timing becomes 4.5 ns
       and its SLEEP setup for the first access 2.5 ns; the wake bench releases at both,
       and its 1 ns case now expects its access to be ignored. No limit moves.
     - Wake bench at ss_cold with the release at 4.5 ns: far-end WK at 0.994 VDD at the
       edge, wake_to_read 7.73 ns, 20 of 20 bits (commit e46b2fd, before the release at
       the SLEEP setup was added); every corner in the README results run.
   * - H6
     - The header's inrush is printed but not bounded, and the benches' VDD is ideal.
     - medium
     - The header's gate falls through a sized driver (MNB 4.0/0.15, about 0.5 ns at
       ss_cold), which bounds the inrush; the figure is printed by the wake and gated
       benches and given in the datasheet. A supply with series R and L was not added to
       the benches.
     - Peak supply current at a wake from a collapsed rail: 9.1 mA at ff_hot, 3.9 mA at
       ss_cold (gated bench, signoff sim).
   * - H7
     - The header's off current per micrometre grows several times for narrow fingers
       (fs_hot: 3.5 nA/um at 3 um, 0.06 nA/um at 20 um), and the kit refused one wide
       device with many fingers.
     - low
     - The header is 50 repeated instances of 20 um (1000 um), about 22 nA off at ff_hot
       and 61 nA at fs_hot.
     - The whole macro's standby figure contains it (gated bench).
   * - H8
     - The wells of the two domains were not stated; an always-on PMOS in a well tied to
       VDDP would clamp VDDP about a diode below VDD, invisible in the schematic. The
       comment on fs and sf in the locked limits file has the two skews swapped.
     - low
     - doc/blocks.md gives the body of every PMOS by domain (the kit cells on VDDP have
       their n-well on VDDP; the always-on gates, the slice's always-on PMOS and the header
       on VDD). In this kit fs is slow NMOS with fast PMOS; the project's documents say so,
       and the locked file is left as it is.
     - By reading; the periphery is not drawn yet, so no layout check covers the wells.

Findings of the review of the built macro
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 28 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - B1
     - The periphery dominated standby: at ff_hot the decoder with its WK driver drew
       13.8 uA, the write path 0.66 uA, the sense amplifiers 0.25 uA and the sequencer
       0.22 uA, against 42 nA for the asleep array with its bitlines.
     - high
     - Gated standby: the periphery on the switched rail VDDP behind a header, clamps and
       always-on isolation gates (doc/blocks.md).
     - gated bench, every corner (macro_standby, macro_standby_rail, standby_q_hold):
       README results run. By signoff sim: 0.232 uA at ff_hot against 15.8 uA awake with
       the clock stopped.
   * - B2
     - The routed sequencer held 21 cells against the 10 simulated, and missed the 1 ns
       SLEEP setup at the slow corner.
     - medium
     - The flow routes the synthesised netlist with no port buffers, clock tree or repair
       (doc/sequencer.md); the two timing repairs it needed are in the synthesised netlist.
     - The flow compares the routed cells with the simulated ones: 0 differences, 13 cells
       each (make seq-flow); tests/test_flow_netlist.py.
   * - B3
     - With WK_RDY never rising the logic bench reported 0 failures.
     - medium
     - The bench requires FAST by the second rising edge after WAKE rises in fast mode.
     - tests/faults/wk_rdy_stuck_low.patch, applied by tests/test_logic_liveness.py, must
       fail the bench (1064 failures).
   * - B4
     - WK fell while a word line was still up (LL rising after a falling edge), and BL0
       coupled 1.41 fF to the WK trunk against 0.82 fF for BLB0.
     - medium
     - The decoder passes WAKE to the WK driver through a latch transparent only while
       PRE_N is low, after every word line has fallen. A VSS trunk now lies between the WK
       trunk and BL0.
     - Extraction: BL0 0.824 fF and BLB0 0.822 fF to WK, every other column 0.822 fF on
       both sides (doc/layout.md). The read and modes benches run with the latch (README
       results run).
   * - B5
     - The array's VSS came from one side: an estimated 95 to 111 mV at column 0 in a
       full-row read.
     - medium
     - VSS trunks on both sides joined below row 0, and a metal 3 strap over every VSS
       rail.
     - benches/blocks/vss_drop.sp (kit metal and via resistors, 16 x 150 uA on row 15):
       worst 17.5 mV at fs_hot. Read SNM at ff_hot and 1.62 V with 18 mV on the cell's
       VSS: 262.6 mV against 264.4 mV without (benches/blocks/snm_vss_drop.sp, 30 samples).
   * - B6
     - The NMOS-only write mux restores the high bitline only to VDD - Vt.
     - medium
     - The mux stays NMOS: the written cell's high node ends within 0.8 mV of VDD, since
       the write pass and the cell's access device both stop conducting at VDD - Vt, and
       the half-selected cells of the row see what a read of the row gives them.
     - make write-margin, then signoff sim at ff_hot and fs_hot (extracted array, commit
       977d67b): driven-high bitline 1.380 V (ff_hot) and 1.272 V (fs_hot); least
       storage-node difference of the row's other cells during the writes 1.825 V and
       1.812 V; 256 of 256 cells retained (doc/design-notes.md, observations).
   * - B7
     - QB coupled 0.374 fF to the word line against 0.174 fF for Q.
     - low
     - The QB bridge drops away from the strap, and a stub on Q runs beside it.
     - Extraction: Q 0.308 fF, QB 0.315 fF (doc/layout.md).
   * - B8
     - Word 29 read in 4.009 ns in low-leakage mode at ss_cold against the 3.990 ns of the
       results table.
     - low
     - make every-word reads every word in both modes at ss_cold (doc/every_word.md); the
       read bench now reads word 0, the slowest low-leakage word of that run.
     - Every-word run at ss_cold (commit c0efcbb): fast at most 3.165 ns (words 15, 31,
       47, 63), low-leakage at most 4.012 ns (word 0), a spread of about 40 ps that two
       reruns with tighter solver settings reorder, so no word is slower than another by
       more than that.
   * - B9
     - The model's split ignored the read mux's clip at VDD - Vtp.
     - low
     - The model clips the sense node's split at VDD - V_PASS, with V_PASS characterised
       per corner from the sense deck.
     - The model bench prints the model's split beside the transistors': 934 against 805
       mV at tt and 657 against 576 mV at ss_cold (commit 92c416b, doc/model.md), still
       14 to 23% above the transistors'; model_agreement at most 2.1% at every corner.
   * - G1
     - A PMOS clamp to VDD on a net driven from VDDP back-powers VDDP through the driver's
       own pull-up.
     - high
     - No always-on device holds a VDDP driver's output high: the high-held nets (CSRB,
       SETN, RSTN) come from always-on gates.
     - tests/faults/saen_held_from_vdd.patch (an always-on PMOS holding SAEN high) must
       fail macro_standby: 65.1 uA at tt with VDDP at 66 mV (gated bench, signoff sim);
       every corner in the README results run.
   * - G2
     - RAIL_RDY arriving at the rising edge could leave the access latch undecided.
     - high
     - RAIL_RDY reaches the access latch only through the datasheet's SLEEP setup of
       2.5 ns, which covers the worst release-to-RAIL_RDY time (1.89 ns at ss_cold); a
       later release blocks that edge (H1).
     - wake bench prints RAIL_RDY's lead on the first access edge (wake_rail_lead, at
       least 0 ns, every corner).
   * - G3
     - The WK detector alone drew 0.27 uA at ff_hot and 0.72 uA at fs_hot when powered,
       and the bitlines could leak through the read mux into an unpowered sense slice.
     - high
     - The WK detector is powered from VDDP and the rail detector's pull-ups are off while
       PWR_N is high; the slice's precharge and cross-coupled pair stay on VDD, so the read
       mux sees no voltage in standby.
     - gated bench at fs_hot as well as ff_hot (README results run).

Review of the replica timing
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 28 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - P1
     - The detector as planned sat on the replica sense node, behind the always-on PMOS
       read pass. That node stops near the pass device's threshold above VSS: at ss_cold
       it stayed at 0.925 V against the detector's switching point of 0.786 V, so RDONE
       and SAE never rose and no read completed (also at sf_cold, ss and sf at 1.98 V
       and -40 C, and tt at 1.62 V). Where it fired, it fired on the node's slow creep:
       1.14 ns from the word line to RDONE at tt.
     - high
     - The detector's input is the replica bitline RBL itself; the dummy read mux and the
       sense slice stay on RBL as its load (yd_replica).
     - Decoder block bench (signoff sim benches/blocks/blocks.toml decoder, commit
       d1a8a3e) with the replica periphery and a 16-cell replica column, k = 8: WLEN to
       RDONE 0.435 ns at tt, 0.685 ns at ss_cold, 0.334 ns at ff_hot. The slip is kept as the planted fault
       tests/faults/replica_detector_on_sense_node.patch, which must fail access_fast.
   * - P2
     - A read cell 3 sigma weak against the 4-cell replica: the cell's read current is
       117.2 uA with a sigma of 3.46 uA at ss_cold and 179.6 uA with 3.72 uA at ff_hot
       (40 mismatch samples), so a -3 sigma cell gives 0.91 and 0.94 of the nominal.
     - medium
     - None needed with P1 fixed: the split's second term (the cell's slope over the two
       stages from RDONE to SAE) alone gives several hundred mV, clipped by the read pass.
     - sense_split (pattern bench with mismatch samples, every corner, at least 80 mV):
       README results run.
   * - P3
     - The word line to SAE takes 0.32 ns at tt and 0.46 ns at ss_cold in the review's
       deck, over the 0.2 and 0.35 ns budgets: the time is logic (RDONE's wire, the SAE
       gate and its inverter), and the real bitline is near 0 V by SAE, so the word-line
       reset saves little bitline swing.
     - low
     - k = 8, the detector's PMOS 4.0/0.15, the SAE gate an a22oi_4 and its inverter an
       inv_8. SAE stays in the decoder; generating it beside the sense amplifiers is left
       for the drawn periphery. The word-line reset stays, though it saves no energy.
     - Decoder block bench (commit d1a8a3e): far-end word line to SAE 0.196 ns at tt,
       0.280 ns at ss_cold, 0.152 ns at ff_hot, inside the 0.2 and 0.35 ns budgets.
       make wl-reset-saving at tt: 0.1724 mW with the reset against 0.1710 mW with
       WLOFF tied low, so the reset costs 1.4 uW, as the finding predicted.
   * - P4
     - WLOFF cleared by CKC falls two to three gates before WLEN, so every word line and
       RWL pulsed again after CLK fell (RWL to 1.79 V at tt, WL to 1.90 V at ff -40 C
       1.98 V), before PRE_N fell.
     - medium
     - WLOFF = WLEN & (SAE | WLOFF): it is cleared by WLEN, so the PA gates see WLEN low
       first (built this way before the review's deck was read).
     - Decoder block bench: wl_glitch_max_mv (unselected rows) 0.56 mV at tt, 0.40 mV at
       ss_cold, 1.15 mV at ff_hot.
   * - P5
     - RWL had no clamp in standby, so it floats while VDDP is off and is undriven through
       the rail's restore.
     - medium
     - yd_iso clamps RWL low with ISO like the word lines.
     - gated bench (macro_standby, every corner): README results run.
   * - P6
     - doc/blocks.md gave two definitions of SAE and did not say the domain of the
       detector and of WLOFF.
     - low
     - The control-signal table and the decoder's header give the replica's SAE; the
       detector and WLOFF are on VDDP.
     - Read.
   * - G4
     - The replica's split cannot be set by k alone: the sense node carries about as much
       capacitance as the bitline, and each 10 ps from RDONE to SAE adds 50 to 60 mV.
     - medium
     - The split's equation with both terms (doc/blocks.md); RBL loaded with a dummy read
       mux and sense slice; two stages from RDONE to SAE.
     - sense_split, every corner with mismatch samples: README results run.
   * - G5
     - The access and power targets exceeded what the replica alone could give with the old clock
       path (1.16 ns CLK to WL at tt).
     - medium
     - The clock chain cut from four stages to two, with WLEN taken straight from the CEN
       flop's Q_N (no gate after its clock-to-Q): CLK to far-end WL15 1.021 ns at tt
       (decoder block bench, estimated loads).
     - Decoder block bench with four mismatch samples at every corner (commit d1a8a3e):
       clock_cover_cen at least 65 ps, clock_cover_predecode at least 164 ps (ff_hot).
       access_fast_target_tt, access_fast_target_ss_cold and access_ratio rows: README
       results run. Power at 50 MHz (tt) is 0.172 mW, above the 0.160 mW budget: the
       replica column, RWL's load and RDONE's wire add about 7 uW, and the word-line
       reset saves nothing (P3). 0.108 mW of it is the switched periphery (make
       wl-reset-saving, power_split).

Review with the kit cells' extracted netlists
---------------------------------------------

The kit cells were replaced by the netlists extracted from the kit's own layouts in the
review's runs, which this project has not repeated.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 28 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - K1
     - Kit cells lack junction areas and internal wiring. Extracted, they lengthen every
       access and break the SLEEP setup, wake setup and derived high times at ss_cold.
     - high
     - Documents narrowed; first access at READY high; 5 ns high time.
     - signoff/pending.
