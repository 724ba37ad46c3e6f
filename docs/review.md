# yellow-doze — review table

Each finding of the design review of the plan (held before any circuit existed, by
reading) and the test or run that shows it closed, with that run's result. Runs are
named by bench and corner; `signoff run` is the whole sign-off run of
signoff/yellow_doze.toml. All figures here are from the schematic (the array is not drawn
yet). The cases of a second review of the plan are in doc/design_review.rst.

| # | finding | fix in the circuit | test or run | result |
|---|---|---|---|---|
| R1 | Input latches reopened at the falling edge while WL and write drive were still up | Rising-edge flip-flops (dfxbp_1) for A, CEN, WEN in yd_decoder and (dfxtp_1) for D in yd_write; WLEN = CLK & CLK_delayed & EN through a gated 4-stage chain covering clock-to-Q and predecode; CSW and the predecode gated by WLEN | pattern bench (rows function_typical, function_mismatch): 8 back-to-back writes to adjacent rows and columns with inputs launched 0.1 ns after the rising edge, every corner; checker bench: the whole array written and read back, every corner | see the README's results table for the run's figures. Two hold failures at the pins were found on the way and fixed before those runs: the first whole-macro read at tt selected the wrong column (design note 10), and the pattern at ss_cold with mismatch wrote the next cycle's data (design note 16); the inputs now pass a delay gate before their flip-flops |
| R2 | SAE was a delayed copy of WLEN, so it fell late and fired after writes and at tap changes | SAE = WLEN & tap(WLEN) & RD_q, with every stage of the tap chain gated by WLEN; the tap select (FAST) changes only while CLK is low (latch sequencer) | pattern bench: write then read, and reads across the fast to low-leakage change, Q checked; benches/blocks/decoder.sp prints SAE's fall after CLK's fall | decoder bench (run before the hold fixes of design notes 10 and 16, which touch only the input flip-flops): SAE falls 0.56 ns after CLK falls at tt, 0.90 ns at ss_cold; pattern: see results table |
| R3 | The write driver drove the sense amp's own nodes, so Q moved on writes | NMOS write pass devices onto the bitlines only (yd_wr_col), PMOS read pass onto SBL/SBLB isolated at SAE, output latch set and reset only through SAE-qualified NAND gates (yd_sa_slice) | pattern bench prints q_hold_errors (Q checked at the end of every write cycle); power bench prints q_hold_errors over its alternating reads and writes | q_hold_errors = 0 in pattern at tt and in power at tt |
| R4 | Rows about the extracted array would have run on the schematic | yd_array gets its layout key in signoff/yellow_doze.toml and a kind analog configuration once drawn | second step (layout): not done yet; listed in signoff/pending | open: the array is not drawn |
| R5 | A low-leakage read must finish inside the clock-high phase | Low-leakage reads run with a 5 ns high phase in every bench (the long tap fires about 3.5 ns after CLK at ss_cold); the datasheet will give the minimum high time per mode | read, checker and pattern benches print ll_sense_margin_ns (SAE rise to CLK fall) at every corner | read at ss_cold: 1.54 ns of margin; checker: 2.78 ns at tt, 1.47 ns at ss_cold, 2.14 ns at sf_cold, 3.19 ns at ff_hot, 2.81 ns at fs_hot (.ci/run in a clean clone, commit f438855) |
| R6 | The stack saves far less than assumed without DIBL | Na 2.0/0.15 over Nb 1.0/0.15, S 0.42/0.15, access 0.6/0.25, pull-up pfet_01v8_hvt 0.42/0.25 | benches/blocks/cell_leak.sp at ff_hot printing each leakage component; standby bench printing each supply's current | cell_leak at ff_hot: released 0.646 nA, asleep 0.183 nA per cell (71.7% less); standby bench at ff_hot (.ci/run in a clean clone, commit f438855): array 149.1 nA released, 30.6 nA asleep, bitlines 16.3 nA in both: reduction 71.7% (limit 30%, stretch 45%) |
| R7 | The read SNM's worst corner was not locked, and the low-leakage cell ratio was thin | access 0.6/0.25 and Na 2.0 raise the ratio; row read_snm at every corner and both supplies | snm bench, 30 samples, every corner at 1.62 and 1.98 V | snm, 30 samples at every corner and both supplies (.ci/run in a clean clone, commit f438855): lowest mean - 3 sigma 264.4 mV at ff_hot, 1.62 V; 268.6 mV at sf_cold, 1.62 V; 303.7 mV at tt, 1.62 V (limit 90 mV) |
| R8 | CI time was undercounted | Data preloaded with .ic where the write is not under test; the wake bench checks retention on the storage nodes; pattern 8 words; `minutes` on the long benches; only measured nodes saved; KLU and a 0.5 ns largest step | seconds per macro cycle measured and written in the README; .ci/run prints its own time | see README (simulation cost) |
