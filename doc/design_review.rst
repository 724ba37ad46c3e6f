yellow-doze: cases of the second review of the plan
=====================================================

Three cases were raised by reading the plan and the specification, with no simulation.
Each held for the plan as it was written; each is entered here in short, with what the
design does about it and the run that shows it. Figures are from the schematic.

1. The sense-enable delay chain was not reset between cycles
------------------------------------------------------------

The plan's plain inverter chain keeps its taps high for the whole chain delay after WLEN
falls. With a short low time (for example 1.5 ns, which the plan's own limits allowed)
the next cycle's WLEN would find the long tap still high and SAE would fire at once, on an
unsplit bitline, so the latch would resolve on its offset.

Status: fixed in the circuit. Every stage of the SAE chain in yd_decoder (yd_dec_dly2,
NAND2 + NOR2) takes WLEN and its complement, so every tap falls within about two gate
delays of WLEN. The case is kept as a row of the project's own configuration,
``b2b_reads``: benches/b2b.sp reads opposite data back to back in low-leakage mode with a
1.5 ns low time, at every corner (24 bits must be right). benches/blocks/decoder.sp shows
the same at the block level: the second SAE of a pair with 1.5 ns low time comes within
2 ps of the first at tt, ss_cold, ff_hot, sf_cold and fs_hot.

While this case was run, the first b2b run at tt read one word wrong; the cause was the
simulator's loose truncation-error control (SAE timed 0.6 ns early), not the circuit
(design note 14).

2. Wake met 10 ns only at one clock rate and SLEEP phase
---------------------------------------------------------

With the sequencer registered on the falling edge, a release had to wait for a falling
edge and then a whole low phase: at 50 MHz at least 13.9 ns from release to data, and a
clock stopped low in standby lost a further phase.

Status: fixed in the logic. yd_seq holds its state in latches that are transparent while
CLK is low and hold while it is high (rtl/yd_seq.sv), so a release during the low phase
raises WAKE at once and WK settles before the next rising edge. The datasheet gives the
wake setup time (SLEEP falling before the rising edge of the first fast read); the wake
bench runs at 50 MHz with SLEEP falling 3 ns before that edge and reads in fast mode at it
(row wake_to_read at every corner).

3. Once the array is drawn, the mismatch and power rows would run without wires
-------------------------------------------------------------------------------

The pattern and power benches held yd_macro, whose array becomes the extracted (or, before
that, bare) netlist, while the specification asks for schematics with estimated wire
loads.

Status: fixed in the benches. The pattern, power, checker, wake and b2b benches hold
yd_macro_wl (the array schematic with estimated R and C per cell pitch on WL, WK, BL and
BLB); only the read bench, whose rows name the extracted array, holds yd_macro.
