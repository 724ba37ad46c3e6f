# yellow-doze — design notes: failures met, with cause and fix

Each entry is a failure seen in a simulation or a build here, its cause, and the fix that
now stands in the sources. Figures name the bench and corner that gave them; all are from
the schematic unless said.

## Cell and array

1. **Stack mid nodes set by .ic had not settled.** At ff_hot the floating mid node of the
   off stack takes microseconds to reach its level; a 40 mV guess was still moving after
   250 ns and overstated the asleep cell current by 60% (reduction 55% instead of 72%,
   benches/blocks/cell_leak.sp). Fix: .ic only on the storage nodes (and on the mid nodes of
   the conducting stacks, which sit at 0), and let the operating point set the floating mid
   nodes; a 20 us transient from the guess reached the same 93 mV and 0.183 nA.
2. **The high-threshold pull-up at L = 0.15 leaked 11 times more than at L = 0.25** at ff_hot
   (0.197 nA against 0.018 nA, cell_leak). Fix: P = pfet_01v8_hvt 0.42/0.25.
3. **xschem stopped (exit 10) on the half-cell symbol**: its pins were `dir=in` while the
   schematic uses iopins. Fix: every pin of yd_half.sym is inout.
4. **The snm deck failed with "unknown subckt yd_half"**: signoff supplies only the cells a
   deck instantiates by name, and yd_half is inside yd_cell. Fix: the bench also holds a
   closed yd_cell (which also prints the read current in each mode).
5. **Stale netlists**: yd_cell.spice was not rebuilt when yd_half.sch changed. Fix: every
   xschem netlist depends on all schematics and symbols in the Makefile.

## Decoder and control

6. **A bench with `.tran 5p` took 7 minutes a corner**: ngspice caps its largest step at the
   print step. Fix: print step 10 ps in the block bench, and one device per load segment
   with the same gate area.
7. **Delay stages at L = 0.25 were about 0.25 ns each at tt**, so the fast tap came out at
   0.9 ns and could only be set coarsely. Fix: minimum-length gated stages of about 0.1 ns.
8. **PRE_N fell 61 ps before the far-end word line reached 10% (tt)**: the precharge turned on
   while the word line was still up. Fix: PRE_N's falling path delayed by two
   dlygate4sd1_1 gates and a stronger WL pull-down; margin now +0.09 ns at ff_hot.
9. **PRE_N's rising tap raced EN** (25 ps at tt): an idle cycle right after an access could
   pulse PRE_N high. Fix: EN from the CEN flip-flop's Q_N through and2_1, and PRE_N rises
   from the last stage of the clock chain (0.09-0.17 ns of margin over the corners).
10. **Hold failure at the macro's pins: the first whole-macro read selected the wrong
    column.** Read of word 62 (mux position 2) at tt turned on CSRB3: the bench launches the
    next address 0.1 ns after the rising edge, and the input flip-flops were clocked through
    a clkbuf_4, whose 0.1-0.15 ns insertion delay let the new A0 in. Fix: the eight input
    flip-flops take the CLK pin itself (benches/read.sp at tt then read every bit right).

16. **Hold failure of the inputs at ss_cold with mismatch: writes took the next cycle's
    data.** benches/pattern.sp at ss_cold, mismatch sample 1, read word 59 bit 1 and word 62
    bit 0 wrong in both modes; sample 2 lost 32 of 64 bits. Every wrong bit carried the
    data of the write that followed (word 59 written 1001 then word 62 written 1110; word
    62 then word 63 written 0001): inputs launched 0.1 ns after the rising edge reached the
    flip-flops before their hold time had passed, even with the flip-flops on the CLK pin
    (note 10). The nominal ss_cold run passed. Fix: a sky130_fd_sc_hd__dlygate4sd1_1 before
    the D of every input flip-flop (A5..A0, CEN, WEN in yd_decoder; D3..D0 in yd_write);
    pattern at ss_cold then read 64 of 64 bits in both samples.

## Precharge, write and sense

11. **ngspice read `>` in a `let` line as a file redirect** and the run was void. Fix: `gt`
    and `lt` in every comparison of a control block.
12. **`vector(4)` is [0, 1, 2, 3], not zeros**, which gave false offsets on bits 1-3 of the
    offset search. Fix: `0 * vector(4)`.

## Whole macro and benches

13. **A 100 ns macro run took 6 minutes.** With `tran 10p` the largest step was 10 ps, and
    the default sparse solver spent as long factoring the 22,000 equations as loading the
    3,300 devices. Fix: `tran 100p ... 0 0.2n` (largest step 0.2 ns; edges are still
    resolved by the truncation-error control) and KLU through `[spice] options` in the
    signoff configuration: the same 100 ns took 2 minutes (read at tt).
14. **A correct circuit read one word wrong in simulation: the truncation-error control was
    too loose.** The first run of benches/b2b.sp at tt (back-to-back low-leakage reads,
    1.5 ns low time) got the last word wrong. The saved waveforms showed SAE 0.15 ns after
    the word line instead of about 1 ns: with ngspice's default trtol of 7 and a 0.5 ns
    largest step the nine-stage tap chain was stepped over in a few large steps and came
    out up to 0.9 ns early. Against a run with a 20 ps largest step (read at tt: fast
    1.947 ns, low-leakage 2.437 ns), trtol 7 gave 2.14 / 2.32 ns at a 0.2 ns step and
    2.12 / 2.73 ns at 0.1 ns, trtol 2 gave 2.00 / 2.58 ns, trtol 1 gave 1.962 / 2.467 ns.
    Fix: `trtol=1` with the 0.5 ns largest step for every bench ([spice] options); b2b at tt
    then read all 24 bits right. The cost is about twice the time points.
15. **The standby bench's operating point takes about 20 minutes at ff_hot** (two arrays
    with their decoders and precharge, the floating mid nodes found by the operating point
    rather than guessed, see note 1). Not a circuit fault; the bench has `minutes = 60`.
17. **Checkerboard at fs_hot read 252 of 256 bits: a fault of the bench's time format.**
    scripts/gen_benches.py wrote every PWL and measure time with four significant digits,
    so from 1,000 ns on 1027.1 ns printed as 1027 ns. In benches/checker.sp the clock edges
    after 1,000 ns had zero rise time, the next cycle's A0 was launched at the rising edge
    instead of 0.1 ns after it, and Q was checked at the next edge instead of 0.1 ns
    before it. The only wrong bits (word 62, read at 1,027 ns) lay there: the A0
    flip-flop took an input that the deck moved at its own clock edge. Fix: times in fixed
    point to 0.1 ps, and tests/test_bench_timing.py, which reads every committed deck
    (PWL times strictly increase, inputs launched 0.1 ns after a rising edge, Q checked
    0.1 ns before the next). The checker at fs_hot then read 256 of 256 bits (`signoff sim
    signoff/yellow_doze.toml checker --corner fs_hot` on commit 822c0af, 27 minutes). The
    input delay gates of note 16 are unchanged.
18. **A worst-of figure could pass with a crossing missing.** t_fast_ns and t_lowleak_ns
    were running maxima: a `let` over a failed measure fails and leaves the maximum of the
    other crossings, so a Q bit that never moved did not void the figure. A crossing was
    also taken at any later time and in either direction, and q_hold_errors added nothing
    for a missing check. Fix: every crossing is searched in its own cycle (td and to) in
    the direction of the expected bit, a worst is taken by pairs so that one missing term
    voids it, and Q bits held through writes are counted and subtracted from the number of
    checks. tests/test_bench_measures.py runs these lines against PWL stand-ins.
19. **One expression nested 64 deep took ngspice minutes and printed nothing.** The first
    version of the worst above was one nested `min()`. On the checker's 64 sense margins
    its stand-in deck ran for minutes and printed an empty ll_sense_margin_ns. Fix:
    each pair is its own `let`, six levels for 64 terms (the stand-in deck then ran in
    about a second).
20. **p_avg_mw averaged three reads and two writes.** The window ran from the third rising
    edge to the end of R W R W R. Fix: two whole read-write pairs after one pair of
    warm-up, and the bench's last read (outside the window) was removed: power at tt
    0.161 mW (commit 25341cc, 7 cycles).

## Layout

21. **The sleep-gate poly contact sat too close to the substrate tap** (Magic DRC on the
    first yd_cell: licon.14 and licon.9, 0.19 and 0.235 um from a poly contact to
    diffusion and to p-diffusion). The tap at the cell corner was tall and the contact
    sat just above it. Fix: the tap is wide along the row instead of tall, the contact
    moved up to 0.38 um, and the pull-down column moved 0.1 um in from the cell edge, so
    the cell grew from 8.4 to 8.6 um.
22. **The hole between the S and Nb fingers cut into the Na gate's drain overhang**
    (poly.7, diffusion at least 0.25 um beyond a gate). The hole reached 0.2 um below the
    Na gate. Fix: the hole ends 0.25 um below the Na gate.
23. **The vias down to the WK and VSS trunks stood out of their metal 1** (via.5a), because
    the 0.23 um row straps are narrower than a via pad. Fix: a 0.32 um metal 1 pad under
    each trunk via.
24. **The GDS named the top structure "build/layout/yd_array"**: Magic's `save` with a path
    renames the cell. Fix: the script changes into the output folder and saves by cell
    name.
25. **The read bench's preload failed on the extracted array** ("`.ic` syntax error", read at
    tt). signoff renames a probe such as `v(xarr.xr15c3.q)` to the extraction's flat
    `xr15c3_q` only where the deck itself places the array; the read bench places
    yd_macro, which holds the array. Fix: both array views that gen_array.py types out
    (bare and with wire loads) now hold each cell's devices with the extraction's net
    names (`xr<r>c<c>_q`, `_qb`, `_x1_mid`, `_x2_mid`), and every bench probes those names,
    so one deck runs on the schematic and on the extraction alike.
26. **A misspelt `.ic` node is not always an error.** With a number as its value ngspice
    only warns ("IC on non-existent node") and ignores it, so a preload can silently not
    happen; with `{vdd}` as the value it stops with the syntax error of note 25. The
    array_standby bench therefore checks its preloaded corner cells at the end
    (bits_held).
36. **BL0 coupled to the WK trunk almost twice as much as BLB0** (1.41 against 0.82 fF,
    extraction of the layout of commit 68d451d, 44 mV of differential for a WK swing
    during a read). Cause: nothing stood between the metal 2 WK trunk beside column 0
    and BL0. A VSS trunk placed between them left BL0 at 0.843 fF, and BL15 at 0.801 fF
    against 0.822 fF for BLB15. In the extraction a bitline's fringe to the strap below
    grows with the distance to the next metal 2 shape, 1.71 um at the trunks against
    1.42 um between neighbouring columns, and the WK straps ended 0.9 um past BL15. Fix: both VSS trunks stand 1.42 um
    from the outer bitlines and the WK straps run on under the right trunk; BL0 0.824 fF,
    every other line 0.822 fF (`tclsh scripts/net_coupling.tcl` on the extraction of
    commit 9c6e55d).
37. **The VSS rails dropped up to 51 mV in a full-row read even when fed from both
    sides.** With a second metal 2 trunk beside column 0 and both trunks joined below
    row 0, the first vss_drop bench (the same network without metal 3, not committed)
    gave 31 to 51 mV over the five corners, 51.1 mV at fs_hot against its 50 mV design
    target, and 105 to 173 mV with the right trunk alone. Cause: the 0.23 um metal 1 rail
    itself, 5.6 ohm a cell with the kit's narrowing of the drawn width, carried about
    27 mV of it. Fix: a 0.8 um metal 3 strap over each VSS rail, tapped by a via stack in
    every half-cell; 10.8 to 17.5 mV (`signoff sim benches/blocks/blocks.toml vss_drop`
    at the five corners, commit a734bae).
38. **QB took twice Q's coupling to the word line** (0.374 against 0.174 fF, extraction of
    the layout of commit 68d451d). Cause: QB's metal 1 bridge ran all its 2.66 um at
    0.14 um from the word-line strap, while Q's local-interconnect feed lies under the
    strap. Dropping the bridge to the middle of the cell past the VDD contact gave only
    0.318 fF, because the bridge must pass over the VDD contact and reach its two
    contacts beside the strap. Fix: a metal 1 stub on Q beside the strap as well; Q
    0.308 fF and QB 0.315 fF (extraction of commit 9c6e55d).

## Extraction back into the decoder

27. **PRE_N fell before the far-end word line when ACC_EN fell after the falling edge.**
    The decoder block bench's cycle c6 (ACC_EN falling 0.3 ns after the falling edge, as
    when SLEEP rises in the high phase) gave t_pren_fall_after_wl_c6_ns = -0.05 ns at
    ff_hot with the first word-line estimate and -0.09 ns with the drawn cell's extracted
    wiring (1.82 fF per cell against 0.6 fF): PRE_N = EN & (CLKD | WLEND) dropped with EN
    before WLEND, so the precharge could turn on while the selected row was still open.
    The extracted word line also missed the 0.3 ns rise budget at sf_cold (0.34 ns).
    Fix: PRE_N = (EN & CLKD) | WLEND (a21o in place of o21a), so only WLEND ends the
    access's precharge hold, and the word-line driver grown for the extracted load (pull-up
    5.0, pull-down 3.0, NAND 1.5 and 2 x 2.0). The decoder bench now carries the extracted
    word-line wiring by default and gives at least 0.062 ns from the far-end word line at
    10% to PRE_N at 50% in any cycle (ff_hot, c6) and 0.073 ns in c1 to c3, and a rise of
    0.27 ns at sf_cold (`signoff sim benches/blocks/blocks.toml decoder` at the five
    corners, commit 45a6c26). The margin is set by two kit delay gates against the word line's own fall,
    both fastest at ff_hot, so it holds its sign over the corners; the whole-macro modes
    bench checks the written word through that cycle at every corner.

29. **The WK driver misses its 1.5 ns settle budget on the drawn array's WK wiring.**
    The decoder block bench carried the first WK estimate (9.6 fF a row) until the review
    of this change; with the drawn array's extracted WK wiring (33 fF and 75 ohm a row,
    528.6 fF in all) WAKE to far-end WK at 0.9 VDD is 1.73 ns at ff_hot and 2.34 ns at
    sf_cold (`signoff sim benches/blocks/blocks.toml decoder` at the five corners, on the
    commit that adds this note), against the 1.5 ns budget. Cause: yd_dec_wkdrv was sized for the
    estimate, which was a third of the drawn load. The whole-macro rows still hold, on
    yd_array_wl with the drawn loads: the far-end WK is at least 0.935 VDD at the first
    read's edge with a 3 ns wake setup, and reads are right from 0.5 ns (doc/wake_setup.md).
    The crossings run (doc/crossings.md) still shows the decoder bench on the first
    estimate. Fixed by notes 31 and 32.

## Crossings

`make crossings` runs the read, b2b and pattern benches and the decoder, periph and
periph_offset block benches once at six crossings beyond the locked corners
(benches/crossings.toml) and writes every figure to doc/crossings.md. Every whole-macro
bench read every bit right and met the specification's limits at every crossing, and every
decoder and periph row met its design target (crossings run of commit e792d25). In the
first crossings run one row could not be judged.

28. **The sense-amplifier offset row was not judged at any crossing.** In a first
    crossings run (commit 11a18c0, its report lost with that machine) periph_offset printed offset_abs_max_mv = 0.059 mV at five crossings and 1.23 mV at ss_cold_rclow,
    the same for all four bits, and signoff left the row sa_offset "not measured", because
    0.059 against a limit of 120 mV looks like a figure without its unit prefix. The locked
    corner ss_cold gives the same 1.23 mV and the same verdict (`signoff sim
    benches/blocks/blocks.toml periph_offset --corner ss_cold`), so the cause is not the
    crossings. Cause: the row has no mismatch samples, so it is judged on the nominal run,
    where the four sense amplifiers are identical and the search finds only the systematic
    offset, which is below its 0.06 mV resolution at most corners. The sense amplifier
    itself holds: with 5 mismatch samples at each crossing, the largest of the 120 offsets
    (4 bits, 5 samples, 6 crossings) was 21.6 mV (ss_cold_rclow, sample 4), against the
    120 mV target.
    Fix: the row is judged over 30 fixed-seed mismatch samples (`samples = 30` in
    benches/blocks/blocks.toml, every sample must hold), and the bench lists its figure as
    printed in mV, since the nominal run's sub-millivolt systematic offset is a real value.
    The crossings run of commit e792d25 (doc/crossings.md) judged the row at every
    crossing on 5 samples: largest offset 21.6 mV at ss_cold_rclow (sample 4).

## Schematics drawn with wires

30. **A wire end on another wire joined two nets in the redrawn half-cell.** The first
    wired yd_half netlisted with OUT on the gates (XMP IN IN VDD VDD), because the OUT wire
    was split where it crossed the IN gate wire, and xschem joins a wire end that lies on
    another wire. Fix: wires that cross are drawn unbroken through the crossing;
    tests/test_leaf_schematics.py compares every drawn leaf with the netlists from before
    the redraw (devices, sizes, junction parameters, and nets up to the renaming of
    internal ones).

## Wake ordering

31. **The decoder bench strung the 16 WK row straps in series.** Its WK load was a chain of
    16 segments of 75 ohm and 33 fF, one per row, so the far end sat behind 1.2 kohm,
    while the drawn array feeds every row strap from a metal 2 trunk of 0.5 ohm a row.
    With the load drawn as a trunk feeding the straps side by side, the first WK driver
    took 1.75 ns at ss_cold and 1.77 ns at sf_cold to 0.9 VDD (`signoff sim
    benches/blocks/blocks.toml decoder`, commit 11699d0 with the bench of 367aca8), still
    over the 1.5 ns budget: the driver itself was short. Fix: the bench's load follows
    the drawn topology, and the WK driver's last stage grew from 8.0/4.0 to 16/6.0 um
    (its first stage from 2.0/1.0 to 4.0/2.0 um). WAKE to far-end WK at 0.9 VDD is now
    0.56 to 0.94 ns over the five corners (ss_cold 0.94 ns, sf_cold 0.94 ns; commit 367aca8).

32. **The order of wake and the first fast read rested on the user's wake setup.** The
    sequencer raised WAKE and FAST together, so a release late in the low phase launched
    a fast-tap read while WK was still rising. Such a read was right at every corner (the
    fast and low-leakage read currents differ by about 6%), but nothing in the circuit
    ordered it. Fix: a detector at the far end of the WK trunk (yd_wk_det, switching
    point 0.53 to 0.79 VDD from a two-high NMOS stack under an lvt PMOS) gives WK_RDY, and
    the sequencer's FAST latch waits for it, so a read launched before the far end is up
    is timed with the long tap. The wake bench now releases 3 ns before the edge, in the
    high phase, and 1 ns before the edge. At ss_cold the late release meets the edge with
    the far end at 0.30 VDD, FAST low, and the read is right 5.01 ns after SLEEP falls
    (0.37 VDD and 4.31 ns at sf_cold); the 3 ns release reads with the fast tap and the
    far end at 0.999 VDD (`signoff sim signoff/yellow_doze.toml wake`, commit 367aca8).
    The wake setup sweep before this change (commit 6a64254) read none of the 4 bits at
    sf_cold with a 0.25 ns setup; its cause was not examined before the runs were
    overwritten. The sweep after it (doc/wake_setup.md, commit d436ca5) reads every bit
    right at every corner and setup, with the long tap wherever the detector had not
    reported by the edge.

## Model

33. **A characterisation deck of the model bench took 528 s of CPU at tt.** The decoder
    on the extracted array (about 3,300 transistors, 18 ns with a 50 ps largest step) was
    run with a header that carried no solver options, so ngspice used its default sparse
    solver. Fix: scripts/model_char.tcl adds the configuration's options (KLU, trtol=1,
    bypass) when signoff's header lacks them, and the deck runs 14 ns with a 100 ps largest
    step: 70 to 92 s in the model bench at tt.

34. **The model bench's macro read stopped on "unknown subckt sky130_fd_sc_hd__clkinv_1".**
    For a command bench signoff's netlist holds the listed blocks and the kit cells they
    use, but not the cells of the synthesised sequencer or the bench's own drivers. Fix:
    the script copies every kit cell that a deck or a file it includes names, and that the
    netlist lacks, from the kit's sky130_fd_sc_hd.spice.

35. **The model bench stopped on the redrawn sense amplifier.** After the leaf
    schematics were redrawn with wires, the model bench's sense deck failed at tt and
    ss_cold with "no such vector as v(xsr.xs0.setn)" (`signoff sim signoff/yellow_doze.toml
    model`, on the merge of the redrawn schematics with the model, 2026-12-25). Cause: the
    redraw kept net labels only on ports, supplies and the internal nets that the benches
    of the time probed, and SETN and RSTN, which the new deck probes, became auto-named.
    Fix: yd_sa_slice names SETN and RSTN again, and tests/test_leaf_schematics.py keeps
    them among the named nets; the model bench then met its row at tt (0.834%).

54. **The replica's equation gives a third of the replica bitline's fall on the
    transistors.** At tt with k = 8, C_RBL V_DET / (k I_rep) is 19 ps in fast mode and
    20 ps in low-leakage mode, where decoder.sp takes 57 and 58 ps from RWL 50% to RBL at
    VDD - V_DET (`signoff sim signoff/yellow_doze.toml model --corner tt` on commit
    f0cfdce; with k = 4 on commit 0aceda0 it was 37 against 85 ps). Cause: the model
    starts the fall at RWL's 50% point, where the replica cells carry only part of the read
    current that cell.sp gives them with the word line at VDD, and RWL is still rising.
    The model's SAE comes 39 ps before the decoder deck's, which is most of the model's
    2.9% early access at tt. Not fixed yet: the bench prints the equation beside the deck's
    figure (replica_fall_fast_eq_ns, replica_fall_fast_xtor_ns), and a term for RWL's rise
    would close most of the gap.

## Sequencer and its flow

39. **The routed sequencer was not the simulated one.** The stock flow added a clock tree,
    a dummy clock load, port buffers, three 1.1 ns hold buffers on RST_N and upsized
    cells: 21 logic cells routed against the 10 that every bench simulates. Timed at the
    slow corner, the routed netlist missed the datasheet's 1 ns SLEEP setup by up to
    1.13 ns. Cause: the flow's default repair steps, which make the layout meet timing
    with cells no bench has seen. Fix: flow/config.mk turns off each of those steps with
    the stock flow's own settings (doc/sequencer.md), the reset's delay cell and the
    FAST gate's larger size come from synthesis, and the flow compares the routed cells
    with the simulated ones (tests/test_flow_netlist.py). `make seq-flow` at commit
    02933be gave 0 differences, 0 violations, slack 0.000 at both corners and a SLEEP
    setup margin of 0.068 ns at the slow corner.

40. **The logic bench passed with a detector that never reports.** With the WK
    detector's trip out of reach, WK_RDY never rose, FAST never followed a wake, and the
    bench gave 0 failures: it judged FAST only against WK_RDY. Cause: no check required
    FAST to come at all. Fix: the bench requires FAST by the second rising edge after
    WAKE rose (doc/sequencer.md), and tests/faults/wk_rdy_stuck_low.patch, planted by
    tests/test_logic_liveness.py, keeps that case as a test that must fail.

## Gated standby

41. **The rail detector's low-threshold PMOS stopped the first macro run** ("could not find
    a valid modelname" for pfet_01v8_lvt). The kit's lvt PMOS has no model below
    L = 0.35 um. Fix: MP2 is 2.0/0.35.

42. **The standby bench gave 82.8% without its operating point.** Started from stated
    initial conditions (uic) with every off stack's mid node at VDD/4, the asleep array drew
    12.5 nA against the 26 nA the operating point had found: the mid nodes fell only from
    0.50 to 0.39 V in 3 us at ff_hot, and the top device of each off stack leaked too
    little while they stood high. Fix: the mid node starts at 93 mV, its value in the
    operating point of one yd_cell at ff_hot with WK low. The bench gives 73.5% against the
    operating point's 74.5% and runs in 29 s where it took 33 minutes.

43. **The first restore took 2.57 ns from SLEEP to RAIL_RDY at ss_cold**, against the budget of
    1.5 ns: the header's gate (50 x 20 um) fell in 0.95 ns through MNB 2.0/0.15, and
    RAIL_RDY followed RDX by 0.25 ns. Fix: the gate driver grown to MPA/MNA 2.0/1.0 and
    MPB/MNB 8.0/4.0, the detector's output stage to 2.0 um. SLEEP to RAIL_RDY is 1.89 ns
    (1.26 ns of it from PWR_N), and the peak supply current at a wake grew from 5.7 to
    9.1 mA at ff_hot.

44. **The planted back-powering fault did not lift VDDP.** An always-on PMOS holding SAEN
    high in standby drove current back through the NAND's pull-up into VDDP, but the
    discharge device MD sank it, and VDDP stood at 66 mV, under the 0.2 V of
    macro_standby_rail. The standby current was 65 uA. Fix: the fault is judged by
    macro_standby.

45. **The model bench's macro read stopped on "unknown subckt sky130_fd_sc_hd__inv_1".**
    The script copies the kit cells that the decks use, but it followed includes one level
    deep, and the inverter of ISO_N is in yd_iso, which yd_core includes. Fix: includes are
    followed to any depth.

46. **The wake bench measured the high-phase release at the wrong time.** Its VDDP and peak
    current were read 5 ns before the read's edge, in the low phase after the release,
    where the release came 15 ns before it. Fix: the bench's own error; it reads them at
    the release.

47. **The drawn array's standby run was killed for memory in a trial of CI** (ngspice exit
    code -9 after 27 s). Six whole-macro runs of about 3 GB each and the array's
    configuration shared the machine's 24 GB with two model-bench runs started outside CI.
    Fix: none in .ci/run, which runs alone in CI; the trial was run again with nothing
    beside it and passed. Seven macro jobs with the array's configuration run first, tried
    as a way to shorten CI, peaked at 21.9 GB and took 5407 s against 3880 s (README, CI
    time).

48. **CI failed after 6171 s on the commit of the gated standby** (exit 1; the log kept by the
    CI service ends with the yellow_doze configuration's run times and `make test`, 270
    passed, so the failing check itself was not read). Every run there took 1.4 to 2.1 times
    its time in the clean-clone run of 0100b94; the model bench's longest run took 893 s
    against its 900 s time-out, so a slower run of it or of a fault is the likely cause.
    Fix: the time-outs of the model, checker, wake and modes benches raised to about twice
    the longest run seen in CI, and `patience = 2` in both configurations for the tools'
    own time-outs (DRC, LVS, extraction).

## Replica timing

49. **The first replica read was slower than the fixed taps.** With the detector on the
    replica sense node behind the read pass, the read bench at tt gave 2.235 ns of fast
    access against 1.971 ns before, and the decoder block bench 1.10 ns from WLEN to
    RDONE: the sense node stops falling near the read pass's threshold above VSS and
    reached the detector's switching point only by a slow creep (at ss_cold not at all,
    review P1). Fix: the detector sits on RBL; WLEN to RDONE became 0.50 ns at tt
    (decoder block bench, signoff sim at tt).

50. **Two clock-chain stages left the CEN flop 7 ps ahead of the chain.** With WLEN =
    CLKD & EN and EN from an and2 after the CEN flop, the decoder block bench gave
    t_en_settle_before_pren_tap_ns = 0.0067 at tt: at a faster corner or with mismatch the
    idle cycle would have pulsed WLEN and PRE_N. Fix: WLEN (and3_4) and PRE_N's gate (a31o)
    take the flop's Q_N and ACC_EN directly; the margin is 0.089 ns at tt, 0.125 ns at
    ss_cold and 0.076 ns at ff_hot.

51. **A 4-cell replica left the fast access at tt 2 ps inside its target** (1.598 ns
    against 1.6 ns, read bench on the extraction, signoff sim at tt). Fix: k = 8 (rows 8 to
    15 of the replica column), with the detector's PMOS at 4.0/0.15, the SAE gate an
    a22oi_4 and the SAE inverter an inv_8: 1.569 ns at tt and 2.496 ns at ss_cold.

52. **WK's far end reached 0.9 VDD in 1.511 ns at ss_cold in the decoder block bench**,
    over the block's 1.5 ns target, with the replica column's 32 sleep gates added at the
    far end of the straps. Fix: the WK driver's output PMOS from 16 to 20 um.

53. **The every-word run stopped before its first deck** ("SIGNOFF ERROR: build/every_word/run
    holds files that signoff did not write"): the script wrote its commit stamp into the
    run's folder before it called signoff sim. Fix: the stamp is written beside the
    folder (build/every_word/run.commit).

55. **CI's isolation fault did not apply** ("1 out of 1 hunk FAILED" on spice/yd_decoder.spice,
    clean-clone .ci/run of commit 2d983ee, 4705 s, every row met): its patch still named the
    former SAE gate, a nand3 after the tap multiplexer. Fix: the patch adds the same PMOS on
    SAEN beside the a22oi; on a copy at tt the gated bench gives 65.3 uA, so macro_standby
    fails as it must.

## Observations that are not failures

- **The word-line reset saves no energy at 50 MHz**: by the time WLOFF brings the word
  line down, 0.4 to 0.8 ns after SAE, the read cell has pulled its bitline close to 0 V
  (5 to 6 mV/ps at tt), so the bitlines swing as far as without the reset. The power bench
  at tt gives 0.1724 mW with the reset and 0.1710 mW with WLOFF tied low; the reset's
  gates cost 1.4 uW. 0.1076 mW of the power is the switched periphery on VDDP, 0.0649 mW
  the rest: the array, the precharge, the sense latches and Q drivers, the read-mux gates,
  the replica's periphery and the sequencer (`make wl-reset-saving`, commit 64d693b's
  sources). The replica column, RWL's load and RDONE's wire raised the power from
  0.165 mW, so the 0.160 mW budget of the replica timing is missed.

- **The periphery leaks far more than the array at ff_hot**: the standby bench at ff_hot
  gives 11.2 uA for a decoder against 47 nA for the asleep array and its bitlines
  (149 + 16 nA released). The specification's row is the array's current; a low-leakage
  product would also want the periphery's supply gated in standby, which this macro does not have.
- **FAST can settle just after the rising edge**: WK_RDY reaches the FAST latch while it
  is open, so a late WK_RDY passes through it. With WK_RDY 3.7 ns after the falling edge,
  the routed sequencer's FAST settles 10.21 ns after the previous rising edge at the slow
  corner (ss_n40C_1v60, 5% derate), 0.21 ns into the high phase, where the cycle's
  description has it change only while CLK is low. The decoder reads FAST first at the
  fast tap, 0.94 ns after the rising edge at ff_hot, so the flow's constraints require
  FAST 0.5 ns after the edge and the path keeps 0.19 ns (`make seq-flow`, commit
  02933be).
- **The NMOS write mux leaves the high bitline at VDD - Vt, and the cells do not feel
  it**: during a write the driven-high bitline stays about 0.6 V (ff_hot) and 0.7 V
  (fs_hot) below VDD for the rest of the high phase. The written cell's high node still
  ends the high phase within 0.8 mV of VDD, because the write pass and the cell's access
  device both stop conducting at that bitline level, so nothing draws the node down. The
  half-selected cells of the written row see what a read of that row gives them, and the
  cells of the written columns in the other rows barely move. The mux stays NMOS, because
  the figures give no reason to change it. The write margin deck writes word 63 (row 15,
  mux position 3, farthest from the write drivers and the word-line drivers) 1111 and back
  to 0000 in each mode, with the whole array holding a checkerboard (`make write-margin`,
  then `signoff sim benches/write_margin.toml write_margin --corner ff_hot` and `--corner
  fs_hot`, extracted array, commit 977d67b). VDD is 1.98 V at both corners.

  | figure | ff_hot | fs_hot |
  |---|---|---|
  | driven-high bitline at the end of the high phase (V) | 1.380 | 1.272 to 1.274 |
  | written cell at the end of the high phase: least high node (V), most low node (mV) | 1.9796, 0.20 | 1.9793, 0.14 |
  | written cell before the next rising edge: least high node (V), most low node (mV) | 1.9799, 0.01 | 1.9800, 0.00 |
  | same row, least difference of the storage nodes during the writes, fast / low-leakage (V) | 1.853 / 1.825 | 1.838 / 1.812 |
  | same row, the same during a read of that row, fast / low-leakage (V) | 1.852 / 1.825 | 1.839 / 1.815 |
  | written columns, other rows, least difference during the writes, fast / low-leakage (V) | 1.969 / 1.969 | 1.970 / 1.970 |
  | cells holding their data at the end, reads right | 256 of 256, 8 of 8 | 256 of 256, 8 of 8 |
