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

## Observations that are not failures

- **The periphery leaks far more than the array at ff_hot**: the standby bench at ff_hot
  gives 11.2 uA for a decoder against 47 nA for the asleep array and its bitlines
  (149 + 16 nA released). The specification's row is the array's current; a low-leakage
  product would also want the periphery's supply gated in standby, which this macro does not have.

## Open

17. **Checkerboard at fs_hot: 252 of 256 bits: a hold failure of A0, still.** Seen in
    the clean-clone runs of .ci/run on commits af99a15 and f438855. Word 62 (row 15, mux
    position 2) reads 0000 where 1111 was written; every other word is right, and 256 of
    256 at the other corners. A copy of the checker at fs_hot with the nodes saved
    (`signoff sim` of the same deck plus wrdata, outside the project) shows the write of
    word 62 took (its cell holds 1 through the reads), but at the rising edge of the read
    of word 62 the A0 flip-flop kept 1: A0 for the next read (word 63) is launched 0.1 ns
    after that edge and, through the dlygate4sd1_1 of note 16, still reached the
    flip-flop inside its hold window at fs (fast NMOS, slow PMOS, 125 C). CSRB2 never fell,
    the read mux selected position 3 (word 63, 0000), and Q read 0000. The short deck of
    words 60 to 63 passed because its A0 sequence differs. Next: more hold margin on the
    input path (a longer delay gate, or the flip-flops' clock taken earlier than the data
    path's), then the checker at fs_hot again. On the pending list until then.

## Crossings

`make crossings` runs the read, b2b and pattern benches and the decoder, periph and
periph_offset block benches once at six crossings beyond the locked corners
(benches/crossings.toml) and writes every figure to doc/crossings.md. Every whole-macro
bench read every bit right and met the specification's limits at every crossing, and every
decoder and periph row met its design target. One row could not be judged.

18. **The sense-amplifier offset row was not judged at any crossing.** periph_offset
    printed offset_abs_max_mv = 0.059 mV at five crossings and 1.23 mV at ss_cold_rclow,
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
    Open: the sa_offset row of the block-bench configuration needs its mismatch samples,
    which is a change to that configuration and not to the sense amplifier. Listed in
    signoff/pending.
