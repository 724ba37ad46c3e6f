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
and SAE gate simulated alone at the corners, no whole-macro run). Each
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
