# yellow-doze — block interfaces and the cycle contract

The ports and timing that every block of the macro keeps, so that the blocks fit when
yd_core puts them together. Sizes and circuits are each block's own; this page fixes only
what crosses a block's edge. Limits are the yellow-doze specification's.

## Floor plan assumed by the wire loads and the worst cells

```
            column 0 ............................ column 15
  decoder | row 15  (far end of the bitlines)              |
  (WL and |  ...                                            |
  WK      |  row 0                                          |
  drivers)+------------------------------------------------+
            precharge, read/write column mux, sense amps, Q
```

- Word lines and the WK straps are driven from the column-0 end; bitlines are precharged,
  written and sensed at the row-0 end.
- The worst cell for access is row 15, column 15 (farthest from both).
- Every view of the array (bare, with wire loads, extracted) names the nets inside cell
  (r, c) xr<r>c<c>_q, xr<r>c<c>_qb, xr<r>c<c>_x1_mid and xr<r>c<c>_x2_mid, so a bench
  probes a storage node by the same name in each.
- Column c holds bit c/4 at mux position c%4 (A1..A0); row r is A5..A2.
- Cell convention: the node Q on BL side holds the bit. Reading a 1 leaves BLc high and
  discharges BLBc; writing a 1 pulls BLBc low.

## Ports (SPICE .subckt order; VDD, VSS last)

| block | file that signoff reads | ports |
|---|---|---|
| yd_cell | build/xschem/yd_cell.spice (netlisted from xschem/yd_cell.sch) | BL BLB WL WK VDD VSS |
| yd_array, yd_array_wl | build/spice/yd_array.spice, build/spice/yd_array_wl.spice (typed out by scripts/gen_array.py); the layout build/layout/yd_array.mag (drawn by layout/yd_array.tcl), whose extraction stands in for yd_array in the rows on the extracted array | BL0..BL15 BLB0..BLB15 WL0..WL15 WK VDD VSS (yd_array_wl adds WKF, the far end of WK, before VDD) |
| yd_decoder | spice/yd_decoder.spice (hand-written; it `.include`s its leaf cells' netlists, build/xschem/*.spice, by paths from the project's root) | CLK CEN WEN A5 A4 A3 A2 A1 A0 ACC_EN FAST WAKE WL0..WL15 WK PRE_N SAE CSRB0..CSRB3 CSW0..CSW3 VDD VSS |
| yd_precharge | spice/yd_precharge.spice (hand-written; it `.include`s its leaf cells' netlists, build/xschem/*.spice, by paths from the project's root) | BL0..BL15 BLB0..BLB15 PRE_N VDD VSS |
| yd_write | spice/yd_write.spice (hand-written; it `.include`s its leaf cells' netlists, build/xschem/*.spice, by paths from the project's root) | CLK D3 D2 D1 D0 CSW0..CSW3 CSRB0..CSRB3 BL0..BL15 BLB0..BLB15 SBL0..SBL3 SBLB0..SBLB3 VDD VSS |
| yd_sense | spice/yd_sense.spice (hand-written; it `.include`s its leaf cells' netlists, build/xschem/*.spice, by paths from the project's root) | SAE PRE_N SBL0..SBL3 SBLB0..SBLB3 Q0..Q3 VDD VSS |
| yd_seq | build/spice/yd_seq.spice (synthesised) | CLK SLEEP LL RST_N WK_RDY WAKE FAST ACC_EN READY VDD VSS |
| yd_wk_det | build/xschem/yd_wk_det.spice (netlisted from xschem/yd_wk_det.sch, included by yd_core) | WKF WK_RDY VDD VSS |
| yd_core | spice/yd_core.spice | CLK CEN WEN A5..A0 D3..D0 Q3..Q0 SLEEP LL RST_N READY BL0..BL15 BLB0..BLB15 WL0..WL15 WK WKF VDD VSS |
| yd_macro, yd_macro_wl | spice/yd_macro.spice, spice/yd_macro_wl.spice | CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 SLEEP LL RST_N READY VDD VSS |

## Control signals (all full-swing, VDD domain)

| signal | from | to | meaning |
|---|---|---|---|
| WLEN (inside the decoder) | decoder | decoder | CLK & CLK_delayed & ~CEN_q & ACC_EN: rises after the input flops' clock-to-Q and the predecode have settled, falls with CLK |
| WLr | decoder | array | WLEN & (A5..A2 == r) |
| PRE_N | decoder | precharge, sense | low = precharge and equalise bitlines (and the sense amps' own nodes) to VDD. High only during an access: it rises after CLK rises (access taken: ~CEN_q & ACC_EN) and before any WL rises, and falls only after every WL and write drive has fallen. With no access (CEN high, standby) it stays low, so idle bitlines are always precharged |
| CSRBk | decoder | write (read mux) | active low: PMOS read pass of mux position k on (bitline pair onto SBL/SBLB) = ~(WLEN & RD_q & (A1..A0 == k) & ~SAE); the mux isolates the sense amp's nodes when SAE rises |
| CSWk | decoder | write (write mux) | active high: NMOS write pass of mux position k = WLEN & WR_q & (A1..A0 == k) |
| SAE | decoder | sense | WLEN & tap(WLEN) & RD_q; the tap is the fast one if FAST, else the long one; every stage of the delay chain is gated by WLEN so that each tap falls within a few gate delays of WLEN, whatever the low time |
| WK | decoder (driver) | array | sleep NMOS gates: follows WAKE; high = sleep devices on (fast mode) |
| WK_RDY | yd_wk_det | yd_seq | the far end of WK (WKF) is above the detector's switching point, 0.53 to 0.79 VDD over the corners (DC sweeps of the design review, case W5) |
| WAKE, FAST, ACC_EN, READY | yd_seq | decoder, pin | see the sequencer below |

## Cycle

1. CLK rises: rising-edge flip-flops take A, CEN, WEN (decoder) and D (write).
2. PRE_N rises (precharge off) if the access is taken; then WLEN and the selected WL rise.
3. Read: CSRBk low passes the selected pair to SBLb/SBLBb; SAE rises at the tap's delay,
   CSRBk goes high (isolating), the latch resolves, the output latch is set or reset only
   through gates qualified by SAE, Q switches. Write: CSWk passes the write driver's levels
   (from the D flip-flops) onto the selected pair; Q holds.
4. CLK falls: WLEN, WL, SAE, CSW fall; then PRE_N falls and precharges every pair and the
   sense amps' nodes to VDD.

## Sequencer (yd_seq, synthesised from rtl/yd_seq.sv)

Its state is held by latches that are transparent while CLK is low and hold while CLK is
high, so a change of SLEEP or LL takes effect during the low phase (when no word line is
up) and never during an access. RST_N clears it asynchronously.

| SLEEP, LL | WAKE | FAST | ACC_EN = READY |
|---|---|---|---|
| RST_N = 0 | 0 | 0 | 0 |
| 1, x (standby) | 0 | 0 | 0 |
| 0, 1 (low-leakage) | 0 | 0 | 1 |
| 0, 0 (fast) | 1 | WK_RDY | 1 |

FAST waits for WK_RDY, the detector at the far end of the WK trunk, so the order of wake
and the first fast access is the circuit's own. A read launched at an edge before the
detector has reported is timed with the long tap, which reads right whatever the state of
WK, and the next low phase raises FAST. A release at least the wake setup time before an
edge (WK far end above 0.9 VDD) gives a fast read at that edge; a later release gives a
correct read with the low-leakage access time.
