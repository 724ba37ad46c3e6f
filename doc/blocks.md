# yellow-doze — block interfaces and the cycle contract

The ports and timing that every block of the macro keeps, so that the blocks fit when
yd_core puts them together. Sizes and circuits are each block's own; this page fixes only
what crosses a block's edge. Limits are the yellow-doze specification's.

## Floor plan assumed by the wire loads and the worst cells

```
            column 0 ............................ column 15  replica
  decoder | row 15  (far end of the bitlines)              | RWL rows
  (WL and |  ...                                            |   8..15
  WK      |  row 0                                          | VSS 0..7
  drivers)+------------------------------------------------+---------
            precharge, read/write column mux, sense amps, Q   RBL, RBLB
```

- Word lines and the WK straps are driven from the column-0 end; bitlines are precharged,
  written and sensed at the row-0 end.
- The cell farthest from both is row 15, column 15. The every-word run (doc/every_word.md)
  found the access of every word within about 40 ps of the others, so the read bench reads
  word 63 in fast mode and word 0, the slowest low-leakage word of that run, in low-leakage
  mode.
- Every view of the array (bare, with wire loads, extracted) names the nets inside cell
  (r, c) xr<r>c<c>_q, xr<r>c<c>_qb, xr<r>c<c>_x1_mid and xr<r>c<c>_x2_mid, so a bench
  probes a storage node by the same name in each.
- Column c holds bit c/4 at mux position c%4 (A1..A0); row r is A5..A2.
- Cell convention: the node Q on BL side holds the bit. Reading a 1 leaves BLc high and
  discharges BLBc; writing a 1 pulls BLBc low.

### Replica column

The array has a 17th column at the far end of the word lines, beyond column 15: 16
replica cells (yd_rcell, xschem/yd_rcell.sch) at the cell pitch, in the flip pattern of
an even column, so that RBL passes 16 access drains and the same wires as a real bitline.
yd_rcell is yd_cell with QB tied to VDD by a metal 1 join from its VDD contact up to the
QB bridge, so it always holds Q = 0 and discharges RBL while its word line is high. Its
sleep devices are on WK, whose row straps run on from column 15 through the replica
column, so the replica follows the mode. The word-line straps of rows 8 to 15 (k = 8)
are on RWL and those of rows 0 to 7 on VSS, through a via to the right VSS trunk. Each
replica strap starts 0.4 um in from the cell's edge, 0.2 um clear of the end of column
15's strap, so no replica gate reaches a real word line. RBL and RBLB have their pins at the row-0 end like the bitlines, and RBLB (the
x2 side) is precharged like a real BLB. RWL's pin is at the column-0 end, above WL15. RWL
runs in metal 1 along the top of the array, 0.4 um above the VDD rail, then comes down in
metal 2 beside the right VSS trunk and reaches the eight straps through vias, so its wire
spans the array's width like a word line.

The extracted wiring capacitance of each line is the sum of every capacitor on its net in
the extraction of `signoff run signoff/yd_array.toml` (build/signoff/yd_array/netlists/yd_array.spice)
on the layout of commit cdd1c2e. The split of RWL comes from a Magic extraction of a
scratch copy of that layout with RWL's vias left out, which gives each piece its own net.

| line | extracted wiring (fF) | access gates |
|---|---|---|
| BL15, BLB15 | 7.263, 7.256 | |
| RBL, RBLB | 7.226, 7.270 | |
| WL15 | 30.383 | 32 |
| RWL | 34.833 with k = 8 (on the first layout, k = 4: 26.667, of which the top run 18.49, the run down 0.99 and each strap 1.80) | 16 |

RBL carries 0.5% less wire than BL15, and the same 16 access junctions. RWL carries 15%
more wire than WL15 but half its gates; the decoder adds the gate load of 16 access
devices beside its RWL driver. The replica was first drawn with k = 4 (rows 12 to 15);
k = 8 took 30 ps off the fast access at tt (read bench, signoff sim at tt on the
extraction). The RWL figure with k = 8 is from the extraction of `signoff run
signoff/yd_array.toml` on the layout with k = 8. The
replica cells are interchangeable on every net, so LVS cannot match each to its name:
their inner nets (xr<r>c16_q, _x1_mid, _x2_mid in the schematic views) carry no name in
the extraction, and a bench cannot probe them by name on the extracted array. The same
run gives the array's standby row at ff_hot, with the replica column precharged and RWL
low, a reduction of 74.6% (array asleep 27.4 nA, released 156.6 nA, bitlines 16.5 nA).

## Ports (SPICE .subckt order; VDD, VSS last)

| block | file that signoff reads | ports |
|---|---|---|
| yd_cell | build/xschem/yd_cell.spice (netlisted from xschem/yd_cell.sch) | BL BLB WL WK VDD VSS |
| yd_rcell | build/xschem/yd_rcell.spice (netlisted from xschem/yd_rcell.sch) | BL BLB WL WK VDD VSS |
| yd_array, yd_array_wl | build/spice/yd_array.spice, build/spice/yd_array_wl.spice (typed out by scripts/gen_array.py); the layout build/layout/yd_array.mag (drawn by layout/yd_array.tcl), whose extraction stands in for yd_array in the rows on the extracted array | BL0..BL15 BLB0..BLB15 WL0..WL15 RBL RBLB RWL WK VDD VSS (yd_array_wl adds WKF, the far end of WK in the replica column, before VDD) |
| yd_decoder | spice/yd_decoder.spice (hand-written; it `.include`s its leaf cells' netlists, build/xschem/*.spice, by paths from the project's root) | CLK CEN WEN A5 A4 A3 A2 A1 A0 ACC_EN FAST WAKE ISO_N RDONE WL0..WL15 RWL WK PRE_N SAE CSRB0..CSRB3 CSW0..CSW3 VDD VDDP VSS |
| yd_replica | spice/yd_replica.spice (hand-written, included by yd_core; its leaf cells come with yd_precharge, yd_write and yd_sense) | RBL RBLB PRE_N RDONE VDD VDDP VSS |
| yd_precharge | spice/yd_precharge.spice (hand-written; it `.include`s its leaf cells' netlists, build/xschem/*.spice, by paths from the project's root) | BL0..BL15 BLB0..BLB15 PRE_N VDD VSS |
| yd_write | spice/yd_write.spice (hand-written; it `.include`s its leaf cells' netlists, build/xschem/*.spice, by paths from the project's root) | CLK D3 D2 D1 D0 CSW0..CSW3 CSRB0..CSRB3 BL0..BL15 BLB0..BLB15 SBL0..SBL3 SBLB0..SBLB3 VDD VDDP VSS |
| yd_sense | spice/yd_sense.spice (hand-written; it `.include`s its leaf cells' netlists, build/xschem/*.spice, by paths from the project's root) | SAE PRE_N SBL0..SBL3 SBLB0..SBLB3 Q0..Q3 VDD VDDP VSS |
| yd_seq | build/spice/yd_seq.spice (synthesised) | CLK SLEEP LL RST_N WK_RDY RAIL_RDY WAKE FAST ACC_EN READY ISO PWR_N VDD VSS |
| yd_wk_det | build/xschem/yd_wk_det.spice (netlisted from xschem/yd_wk_det.sch, included by yd_core) | WKF WK_RDY VDD VSS |
| yd_pwr | build/xschem/yd_pwr.spice (netlisted from xschem/yd_pwr.sch, included by yd_core) | PWR_N VDDP RAIL_RDY VDD VSS |
| yd_iso | spice/yd_iso.spice (hand-written, included by yd_core; its clamp is xschem/yd_clamp.sch) | ISO ISO_N WL0..WL15 RWL WK PRE_N SAE CSW0..CSW3 WK_RDY VDD VSS |
| yd_core | spice/yd_core.spice | CLK CEN WEN A5..A0 D3..D0 Q3..Q0 SLEEP LL RST_N READY BL0..BL15 BLB0..BLB15 WL0..WL15 RBL RBLB RWL WK WKF VDD VSS |
| yd_macro, yd_macro_wl | spice/yd_macro.spice, spice/yd_macro_wl.spice | CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 SLEEP LL RST_N READY VDD VSS |

## Control signals (all full-swing; see Gated standby for the domain of each)

| signal | from | to | meaning |
|---|---|---|---|
| WLEN (inside the decoder) | decoder | decoder | CLK & CLK_delayed & ~CEN_q & ACC_EN: rises after the input flops' clock-to-Q and the predecode have settled, falls with CLK |
| WLr | decoder | array | WLEN & ~WLOFF & (A5..A2 == r) |
| RWL | decoder | array (replica column) | WLEN & ~WLOFF & RD_q |
| RDONE | yd_replica | decoder | RBL below the detector's switching point |
| PRE_N | decoder | precharge, sense | low = precharge and equalise bitlines (and the sense amps' own nodes) to VDD. High only during an access: it rises after CLK rises (access taken: ~CEN_q & ACC_EN) and before any WL rises, and falls only after every WL and write drive has fallen. With no access (CEN high, standby) it stays low, so idle bitlines are always precharged |
| CSRBk | decoder | write (read mux) | active low: PMOS read pass of mux position k on (bitline pair onto SBL/SBLB) = ~(WLEN & RD_q & (A1..A0 == k) & ~SAE); the mux isolates the sense amp's nodes when SAE rises |
| CSWk | decoder | write (write mux) | active high: NMOS write pass of mux position k = WLEN & WR_q & (A1..A0 == k) |
| SAE | decoder | sense | WLEN & (FAST & RDONE \| LTAP), LTAP = RDONE after two delay stages; every stage is gated by WLEN so that LTAP falls within a few gate delays of WLEN, whatever the low time. RDONE rises only on a read |
| WK | decoder (driver) | array | sleep NMOS gates: follows WAKE; high = sleep devices on (fast mode) |
| WK_RDY | yd_wk_det | yd_seq | the far end of WK (WKF) is above the detector's switching point, 0.53 to 0.79 VDD over the corners (DC sweeps of the design review, case W5) |
| WAKE, FAST, ACC_EN, READY | yd_seq | decoder, pin | see the sequencer below |
| PWR_N, RAIL_RDY | yd_seq, yd_pwr | yd_pwr, yd_seq | header off when PWR_N is high; RAIL_RDY high once VDDP is up with the header closed |
| ISO, ISO_N | yd_seq, yd_iso | yd_iso, decoder | clamps on and CSRB forced high while ISO is high |

## Cycle

1. CLK rises: rising-edge flip-flops take A, CEN, WEN (decoder) and D (write).
2. PRE_N rises (precharge off) if the access is taken; then WLEN and the selected WL rise.
3. Read: CSRBk low passes the selected pair to SBLb/SBLBb; RWL discharges RBL and RDONE
   rises; SAE rises (at once in fast mode, two stages later in low-leakage mode), CSRBk
   goes high (isolating), the latch resolves, the output latch is set or reset only
   through gates qualified by SAE, Q switches. WLOFF brings every word line and RWL down. Write: CSWk passes the write driver's levels
   (from the D flip-flops) onto the selected pair; Q holds.
4. CLK falls: WLEN, WL (of a write), SAE, CSW fall; then PRE_N falls and precharges every
   pair, RBL and the sense amps' nodes to VDD, and RDONE falls.

## Replica timing

A replica column times the read. SAE no longer waits for a fixed number of gate delays
after WLEN: it fires when a replica bitline, discharged by several cells at once, crosses a
detector's switching point, so the sense timing follows the cells' read current over
process, supply, temperature and mode.

| part | where | what it is |
|---|---|---|
| replica column | yd_array (drawn) | a 17th column of 16 yd_rcell (yd_cell with QB tied to VDD, so it always reads 0) beyond column 15; rows 8 to 15 (k = 8) have their word-line gates on RWL, rows 0 to 7 on VSS; sleep devices on WK; bitlines RBL and RBLB |
| RWL driver | yd_decoder | RPA = WLEN & RD_q & ~WLOFF (and3b, as the PA gates), then a yd_dec_wldrv as for a word line; RWL runs across the array's width like a word line |
| replica periphery | yd_replica (VDD; detector on VDDP) | a precharge column and a read-mux column as the real ones, with the read pass always on, and a sense slice whose SAE is tied low: RBL carries a real bitline's load |
| detector | yd_replica | skewed inverter on RBL itself (PMOS 2.0/0.15, NMOS 0.42/0.15): RDONE rises when RBL has fallen to its switching point, 0.37 to 0.58 VDD below VDD over the corners. RDONE returns to the decoder on 140 um of metal 2 |
| SAE | yd_decoder | SAEN = a22oi(RDONE, WLEN & FAST, LTAP, WLEN), SAE = inverter: two stages from RDONE |
| long tap LTAP | yd_decoder | two yd_dec_dly2 stages from RDONE, gated by WLEN |
| word-line reset | yd_decoder (VDDP) | WLOFF = o21a(SAE, WLOFF, WLEN): set by SAE, held until WLEN falls with CLK. The PA gates (and4b) and RPA take ~WLOFF, so every word line and RWL fall 0.4 to 0.8 ns after SAE |

The bitline split at SAE has two parts (C_BL is the bitline, C_SN the sense node and read
mux, V_DET the fall of RSBL at the detector's switching point):

split = V_DET / k x (C_RBL + C_RSN) / (C_BL + C_SN) + I_cell x t_RDONE-SAE / (C_BL + C_SN)

The replica's loads equal the real ones, so the first term is V_DET / k, about 100 mV at tt.
The detector sits on RBL, not on the replica sense node: that node hangs behind the
always-on PMOS read pass and stops falling near its threshold above VSS, which at the cold
corners lies above the detector's switching point.
The second term is the cell's slope (5 to 6 mV/ps at tt into about 24 fF) times the two
stages from RDONE to SAE. The split must stay at least the sense amplifier's 3-sigma offset
plus 50 mV for a read cell 3 sigma weak against the 8-cell replica. The offset's sigma is
9.4 mV (periph_offset: 20 mismatch draws of the four sense amplifiers at six corners,
doc/crossings.md), so the row sense_split asks at least 80 mV.

Writes never raise RWL, so they keep their word line for the whole high phase and never
fire SAE or WLOFF. The precharge still starts when CLK falls: PRE_N falls two delay gates
after WLEN, after every word line, which the word-line reset has already brought down on a
read. RDONE falls when PRE_N precharges RSBL, and every chain stage and SAE fall with WLEN.

The clock chain that covers the input flops' clock-to-Q and the predecode before WLEN
(N_CLK) is cut from four stages to two, and WLEN takes the CEN flop's Q_N and ACC_EN
straight into its and3 gate. With four mismatch samples at every corner, the decoder's
block bench holds the CEN flop at least 65 ps ahead of CLKD (clock_cover_cen, at least
20 ps) and the row predecode at least 164 ps ahead of WLEN (clock_cover_predecode, at
least 50 ps), both worst at ff_hot (`signoff sim -j 4 benches/blocks/blocks.toml decoder`,
commit d1a8a3e). The nominal runs of that bench give the decoder's timing on its
estimated loads:

| figure (ns) | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| CLK to WLEN | 0.619 | 0.978 | 0.487 | 0.832 | 0.566 |
| CLK to far-end WL15 | 1.021 | 1.622 | 0.803 | 1.362 | 0.942 |
| far-end RWL against far-end WL15 | -0.096 | -0.158 | -0.079 | -0.133 | -0.089 |
| far-end WL15 to SAE, fast / low-leakage | 0.196 / 0.541 | 0.280 / 0.856 | 0.152 / 0.396 | 0.237 / 0.734 | 0.186 / 0.484 |
| RDONE to SAE, fast / low-leakage | 0.163 / 0.508 | 0.238 / 0.815 | 0.135 / 0.380 | 0.201 / 0.700 | 0.158 / 0.457 |
| SAE to far-end WL15 falling (word-line reset) | 0.498 | 0.777 | 0.397 | 0.712 | 0.446 |
| far-end WL at 10% falling to PRE_N falling, least | 0.107 | 0.255 | 0.062 | 0.222 | 0.072 |

RWL rises before the farthest word line by 79 to 158 ps, because its gate (and3b) drives
one word-line NAND where a PA gate drives four. The split at SAE covers this many times
over (sense_split), so the replica's early start is left as it is. The low-leakage mode's
two further stages add 0.345 ns at tt from RDONE to SAE.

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

After a standby, WAKE, ACC_EN and READY also wait for RAIL_RDY (see Gated standby).

FAST waits for WK_RDY, the detector at the far end of the WK trunk, so the order of wake
and the first fast access is the circuit's own. A read launched at an edge before the
detector has reported waits the low-leakage mode's two further stages after RDONE, which
reads right whatever the state of WK, and the next low phase raises FAST. With the kit's
plain cell netlists, a release at least the wake setup time before an edge (WK far end
above 0.9 VDD) gives a fast read at that edge, and a later release gives a correct read
with the low-leakage access time. With the kit cells' extracted netlists, the read after a
4.5 ns wake setup at ss_cold, sf_cold and ss, 1.62 V, 125 C is right but at low-leakage
timing, and at ss_cold so is the read after a release in the high phase before its edge
when the low phase is 5 ns (doc/datasheet.md, Wake).

## Gated standby

Every standby (SLEEP latched high, or RST_N low) switches the periphery off with a header,
so that the macro's standby current is that of the array, the sequencer and the few
circuits that must stay powered. The pins do not change. The macro has two supply domains
and a third group of circuits that is powered only while the header is closed.

| domain | holds | in standby |
|---|---|---|
| VDD, always on | yd_array; yd_precharge (its PMOS sources); in each sense slice the precharge and equaliser, the cross-coupled pair and its tail, the set and reset NANDs, the SR output latch and the Q driver; yd_seq; yd_iso (clamps and ISO_N); the decoder's four CSRB gates; yd_pwr (header, its gate driver, the discharge device, the rail detector) | on |
| VDDP, switched | the rest of yd_decoder (input flip-flops, clock chain, predecode, word-line drivers, SAE chain, column decode, PRE_N driver, WK latch and driver); yd_write's D flip-flops and write drivers; the two detect inverters of each sense slice | off, header open, VDDP held at 0 |
| VDDP-powered detector | yd_wk_det (WK_RDY held low by an always-on NMOS while ISO is high) | off |

The sense slice's cross-coupled pair stays on VDD because its nodes are SBL and SBLB,
which the slice's own precharge holds at VDD through standby. A pair on VDDP would leak
from those precharged nodes back into VDDP, and an unpowered slice precharge would leave
a drain-source voltage across the read mux from the precharged bitlines (review G3).

Every PMOS has its body on its own domain's supply: the kit cells on VDDP have VPB on VDDP,
and the always-on gates, the slice's always-on PMOS, the read mux and the header have
theirs on VDD. When the periphery is drawn, the two domains need separate n-wells (review
H8). The always-on PMOS that can be off with VDD across them in standby are high-threshold
devices (the slice's SR latch and Q driver, the kit cells, the header and its driver),
because a standard PMOS of 2 um leaks about 0.28 uA at ff_hot (review H2).

### Header and rail detector (yd_pwr)

| device | size | purpose |
|---|---|---|
| MH | 50 x pfet_01v8_hvt 20/0.15 (1000 um) | header from VDD to VDDP, gate PWR_G |
| MPA, MNA; MPB, MNB | hvt 2.0, 1.0; hvt 8.0, 4.0 (L 0.15) | PWR_G = buffered PWR_N; PWR_G falls in about 0.5 ns at ss_cold |
| MD | nfet_01v8 1.0/0.15 | pulls VDDP to 0 while PWR_G is high, so every standby collapses the rail |
| MP1, MP2, MN1, MN2 | hvt 2.0/0.15, lvt 2.0/0.35, 0.42/1.0, 0.42/0.15 | RDX = NOR(VDDP, PWR_N); RDX falls once VDDP is within about a PMOS threshold of VDD |
| MP3, MP4, MN3, MN4 | hvt 2.0/0.15, hvt 2.0/0.15, 0.42/0.15, 0.42/0.15 | RAIL_RDY = NOR(RDX, PWR_N) |

With PWR_N high both pull-up stacks of the detector are off and RAIL_RDY is held low, so
the detector draws leakage only in standby. The header's active drop costs 0.05% of fast
access and 0.6% of low-leakage access at ss_cold (`make header-cost`, doc/datasheet.md).

### Isolation and clamps

| net | held in standby | by |
|---|---|---|
| WL0..WL15 | low | yd_clamp (NMOS 0.42/0.15, gate ISO) in yd_iso, XCW0..XCW15 |
| WK | low | yd_clamp XCWK |
| PRE_N | low (bitlines and sense nodes precharged) | yd_clamp XCPR |
| SAE | low (sense tails off, SETN and RSTN high) | yd_clamp XCSA |
| CSW0..CSW3 | low (write mux off) | yd_clamp XCC0..XCC3 |
| WK_RDY | low | yd_clamp XCRD |
| CSRB0..CSRB3 | high (read mux off) | the decoder's Xcr0..Xcr3, nand4_2 on VDD: CSRBk = NAND(WLEN, RDCOLk, SAEN, ISO_N) |
| SETN, RSTN (in each slice) | high | their NANDs are always on and gated by SAE, which is clamped low |

No always-on device holds a VDDP driver's output high (review G1): the only high-held nets
are driven by always-on gates. The decoder's column decode gives RDCOLk = RD & (A1..A0 = k)
on VDDP, so the CSRB gate keeps one gate between WLEN and the read mux. ISO_N comes from
an always-on inverter in yd_iso.

### Sequencer

yd_seq has the input RAIL_RDY and the outputs ISO and PWR_N (doc/sequencer.md). Its
latches are transparent while CLK is low.

| signal | function |
|---|---|
| stby (latch) | SLEEP, latched while CLK is low; set by RST_N low |
| ACC_EN = READY (latch) | not SLEEP and RAIL_RDY, latched while CLK is low |
| PWR_N | stby |
| ISO | stby or not RAIL_RDY |
| WAKE | (latched not SLEEP and not LL) and RAIL_RDY |
| FAST | latched not SLEEP and not LL and WK_RDY |

Reset values: PWR_N = 1, ISO = 1, WAKE = FAST = ACC_EN = READY = 0.

- Entry: the latches take SLEEP in a low phase; ACC_EN, READY and WAKE fall, ISO rises and
  PWR_N rises at once at the sequencer. The clamps act within a gate delay, while the
  header opens only after its driver and VDDP then falls through MD, so every clamped net
  is held before its driver loses its supply.
- Exit: the latches take SLEEP low; PWR_N falls, the header closes, VDDP rises, RAIL_RDY
  rises, then ISO falls and WAKE rises, and ACC_EN and READY rise if CLK is still low.
  FAST waits for WK_RDY as before. SLEEP to RAIL_RDY takes at most 1.89 ns (ss_cold) with
  the kit's plain cell netlists, and longer with the cells' extracted netlists.
- An edge that comes before RAIL_RDY takes no access, because ACC_EN waits for the rail
  (review H1). The 2.5 ns SLEEP setup does not make the first access safe. With the kit
  cells' extracted netlists, it leaves that access untaken at ss_cold, and a setup a
  little longer brings RAIL_RDY to the ACC_EN latch's closing edge, so the latch resolves
  late and READY can rise after the edge with the access taken. The first access after a
  standby therefore waits for READY high at its edge (doc/datasheet.md, Wake). The wake
  bench prints RAIL_RDY's lead on the edge 2.5 ns after its release.
- WK changes only between accesses: the decoder passes WAKE to the WK driver through a
  latch transparent while PRE_N is low, which is after every word line of the last access
  has fallen (review B4).
- Q is held by the slice's always-on SR latch, so Q keeps its last read value through
  standby and wake.
