# yellow-doze real-number model

model/yd_macro.sv holds `yd_macro_model`, a SystemVerilog model of the whole macro with
the pins of yd_macro (buses in place of the single address, data and output pins, no
supplies). It instantiates the sequencer's own RTL (rtl/yd_seq.sv), so standby, mode
changes and the wait for the WK detector behave as in the synthesised netlist. The
storage is a 64-word array, and every analog stage is a real computed from parameters
that the model bench characterises at one corner.

## Ports

| port | direction | meaning |
|---|---|---|
| CLK | in | clock; an access starts at the rising edge |
| CEN, WEN | in | chip and write enable, active low, taken at the rising edge |
| A[5:0] | in | address, A[5:2] row, A[1:0] mux position |
| D[3:0] | in | write data |
| Q[3:0] | out | read data, held until the next read senses; unknown until the first read |
| SLEEP, LL | in | standby request and low-leakage mode, taken by the sequencer while CLK is low |
| RST_N | in | asynchronous reset of the sequencer |
| READY | out | accesses are taken (ACC_EN) |

## Read access

An access is taken when ACC_EN is high at the rising edge and CEN is low, otherwise it is
ignored. A read of word `a` is timed from the rising edge as the sum of its stages:

    t_WL     = T_CLK_WLEN + T_WLEN_WL
    t_SAE    = T_CLK_WLEN + T_TAP          (T_TAP_FAST if FAST, else T_TAP_LONG)
    I_cell   = I_CELL_LL + (I_CELL_FAST - I_CELL_LL) * V_WK / VDD
    V_bl     = VDD * (1 - exp(-I_cell * (t_SAE - t_WL) / ((C_BL + C_PERIPH) * VDD)))
    V_split  = min(V_bl, VDD - V_PASS)
    t_res    = T_RESOLVE_REF + TAU_SA * ln(V_SPLIT_REF / V_split)
    t_access = t_SAE + t_res + t_out        (T_OUT_FALL or T_OUT_RISE, the slower of the bits that switch)

V_WK is the far end of WK at the rising edge, so a read under a half-risen WK gets a
cell current between the two modes. The bitline split V_bl starts at the cell current over
the bitline and periphery capacitance and saturates toward VDD. The read mux is a PMOS
pass, which carries the falling bitline to the sense node only down to V_PASS, about
|Vtp| with its body effect, so the split at the sense node, V_split, is at most
VDD - V_PASS. The bitlines still swing V_bl, so the energy counts V_bl. Q takes the stored word at
`t_access`. Q goes unknown when the split is below the sense amplifier's offset budget of
120 mV (8 sigma of its 15 mV offset), so a broken block shows up as X in a testbench. If
CLK falls before `t_SAE + t_res`, SAE falls with it, the output latch is never set and Q
holds its old word. A write stores D at the rising edge and leaves Q as it is.

## Wake, standby and energy

WAKE from the sequencer drives the WK trunk, modelled as a delayed RC rise or fall of the
far end:

    V_WK(t) = V_target + (V_start - V_target) * exp(-(t - t_WAKE - T_WK_DRV) / TAU_WK)

The far end is stepped every 20 ps while it moves, and WK_RDY (the sequencer's input) is
high while it is above the detector's switching point V_WK_TRIP and ISO is low (the
detector is on the switched supply VDDP and ISO holds its output low).

The switched supply is modelled as a delay alone. RAIL_RDY rises T_RAIL_NS after PWR_N
falls, unless PWR_N rises again first, and falls as soon as PWR_N rises. The delay is the
restore from a collapsed rail (VDDP at 0). A release before the rail has collapsed was
not simulated:

    RAIL_RDY(t) = 1 if PWR_N has been 0 since t - T_RAIL, else 0

An access taken while RAIL_RDY is low is performed as if the periphery were powered; the
model does not yet flag it. The standby current of
the array follows the same far-end voltage:

    I_standby = 256 * (I_LEAK_SLEEP + (I_LEAK_RELEASED - I_LEAK_SLEEP) * V_WK / VDD)

Each access adds its energy to `energy_pj`: E_PERIPH_PJ plus the restore of four
bitline pairs (the split for a read, the full swing for a write).

## Signals a testbench can read

| name | unit | meaning |
|---|---|---|
| t_access_ns | ns | access time of the last read |
| t_sae_ns, t_wl_ns, t_resolve_ns, t_out_ns | ns | its stages |
| bitline_split_mv | mV | bitline split at SAE of the last read, V_bl |
| split_mv | mV | split at the sense node at SAE of the last read, V_split |
| i_cell_ua | uA | cell current of the last read |
| fast_tap | | the last read used the fast tap |
| sense_fail | | the last read's split was below the offset budget |
| sae_missed | | CLK fell before the last read resolved |
| wk_far_v | V | far end of WK |
| wk_rdy, wake, fast, acc_en, iso, pwr_n | | the sequencer's signals |
| rail_rdy | | the switched supply is up |
| i_standby_na | nA | array standby current |
| energy_pj | pJ | energy of every access so far |
| reads, writes | | accesses taken |
| mem | | the stored words (a testbench may preload them) |

## Parameters

The parameters are a package, `yd_params`, one file a corner in model/params. Each was
written by scripts/model_char.tcl from the block simulations listed here, at the corner
of its name. Compile one of them ahead of the model, for example:

    iverilog -g2012 model/params/tt.sv rtl/yd_seq.sv model/yd_macro.sv your_tb.sv

| parameter | unit | block simulation (deck in model/char) |
|---|---|---|
| VDD_V | V | the corner's supply |
| T_CLK_WLEN_NS | ns | decoder.sp: yd_decoder driving the extracted yd_array, yd_precharge, yd_write and yd_sense; CLK 50% to WLEN 50% |
| T_WLEN_WL_NS | ns | decoder.sp: WLEN 50% to WL15 50% on the extracted array |
| T_TAP_FAST_NS, T_TAP_LONG_NS | ns | decoder.sp: WLEN 50% to SAE 50%, FAST high and low |
| T_WK_DRV_NS, TAU_WK_NS | ns | decoder.sp: WAKE 50% to WK at 50% and 90% on the extracted array, fitted as a delayed RC |
| E_PERIPH_PJ | pJ | decoder.sp: charge from the periphery's supply over one read cycle, times VDD |
| I_CELL_FAST_UA, I_CELL_LL_UA | uA | cell.sp: yd_cell holding 0, word line and bitlines at VDD, WK high and low |
| I_LEAK_SLEEP_NA, I_LEAK_RELEASED_NA | nA | cell.sp: yd_cell supply and bitline current after 0.8 us, word line low, WK low and high |
| V_WK_TRIP_V | V | cell.sp: yd_wk_det, far end swept slowly, WK_RDY crossing VDD/2 |
| C_BL_FF | fF | decoder.sp: 10 uA for 0.5 ns drawn from BL15 of the extracted array |
| C_PERIPH_FF | fF | sense.sp: the same on BL15 of yd_precharge, yd_write (mux open) and yd_sense |
| V_PASS_V | V | sense.sp: BL15 pulled to VSS through 1 kohm with mux position 3 open, SBL3 one fast read window later (T_TAP_FAST_NS - T_WLEN_WL_NS from decoder.sp) |
| V_SPLIT_REF_MV, T_RESOLVE_REF_NS, TAU_SA_NS | mV, ns | sense.sp: yd_sense isolated from the bitlines by yd_write's mux, splits of 100, 200, 400 and 800 mV set on its nodes, SAE 50% to SETN or RSTN 50% (the slower), fitted against ln(split) |
| T_OUT_RISE_NS, T_OUT_FALL_NS | ns | sense.sp: SETN or RSTN 50% to Q 50%, Q loaded with four sky130_fd_sc_hd__inv_2, mean over the splits |
| V_OFFSET_BUDGET_MV | mV | the design's split budget, 8 sigma of the 15 mV offset (periph_offset block bench) |
| T_RAIL_NS | ns | rail.sp: yd_pwr with VDDP at 0 and PWR_N high at the operating point, PWR_N falling through the sequencer's clkinv_1, PWR_N 50% to RAIL_RDY 50% |

## The rail deck

model/char/rail.sp holds yd_pwr with the whole periphery that VDDP supplies, wired as in
yd_core. The inputs are at their standby levels through kit buffers.

| instance | block | on VDDP | inputs and loads |
|---|---|---|---|
| xpwr | yd_pwr | its output | PWR_N from the sequencer's clkinv_1; RAIL_RDY loaded with the sequencer's three gates on it |
| xdec | yd_decoder | all but the CSRB gates | CLK, ACC_EN, FAST, WAKE and A low, CEN and WEN high, ISO_N from yd_iso |
| xwr | yd_write | D flip-flops and write drivers | CLK and D low, muxes off |
| xsa | yd_sense | the detect inverters | SAE and PRE_N clamped low |
| xdet | yd_wk_det | all | WK (the far end) clamped low |
| xiso | yd_iso | none | ISO high: WL, WK, PRE_N, SAE, CSW and WK_RDY clamped low |
| xarr, xpre | yd_array (extracted), yd_precharge | none | the word-line and WK drivers' loads; bitlines precharged to VDD |

The bitlines do not touch VDDP in standby. The precharge holds them on VDD, the write mux
is clamped off and the always-on CSRB gates hold the read mux off. The extracted array
stays in the deck as the load of the word-line and WK drivers, whose outputs the clamps
hold low while VDDP rises. The deck takes its operating point with PWR_N high, where MD
holds VDDP at 0, and PWR_N falls at 1 ns. The sequencer itself is not in the deck, so
T_RAIL_NS starts at the sequencer's PWR_N output.

## The model bench

`model` in signoff/yellow_doze.toml is a command bench. It runs
`tclsh scripts/model_char.tcl` once for each corner, which simulates cell.sp, rail.sp,
decoder.sp and sense.sp (sense.sp last, because it takes the read window from decoder.sp)
on the blocks that signoff supplies (the array as its capacitance-only extraction), writes the
corner's yd_params.sv, runs the model's read in Icarus (model/tb/yd_char_tb.sv) and the
extracted macro's read (the model_read deck of scripts/gen_benches.py: word 62, then word
63 in fast mode). It prints the parameters, both access times, the model's bitline split
and its split at the sense node beside the transistors' split at SAE
(split_model_bitline_mv, split_model_mv, split_xtor_mv), and access_err_pct, the model's
error relative to the transistors, which the specification's model agreement row holds
to 15%.
It also prints VDDP when RAIL_RDY crosses VDD/2 (vddp_at_rail_rdy_v) and the peak
current that the deck draws from VDD during the restore, header and always-on circuits
together (i_rail_peak_ma).
The bench exits non-zero when a simulation fails, a figure is missing, a read returns a
wrong word or the model's read does not take the fast tap. It also exits non-zero when
rail.sp does not start from a collapsed rail with RAIL_RDY low, when VDDP or RAIL_RDY is
not above 0.9 VDD at the end of the deck, or when RAIL_RDY rises before PWR_N falls.
Run it at one corner with:

    signoff sim signoff/yellow_doze.toml model --corner tt --out /tmp/model_tt

## Results

Each figure below is from the model bench run at one corner with `signoff sim
signoff/yellow_doze.toml model --corner CORNER` on commit ddefaf8, outside CI. The
parameters that those runs wrote are the files in model/params. The transistor access is
the extracted array's, clock to Q 50%, worst of the four bits of word 63.

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| model access (ns) | 1.964 | 3.233 | 1.502 | 2.656 | 1.813 |
| transistor access (ns) | 1.976 | 3.213 | 1.511 | 2.641 | 1.806 |
| access_err_pct (limit 15) | 0.581 | 0.643 | 0.592 | 0.568 | 0.397 |
| bitline split at SAE, model (mV) | 1417 | 1428 | 1428 | 1454 | 1413 |
| split at the sense node at SAE, model (mV) | 934 | 657 | 1193 | 623 | 1208 |
| split at the sense node at SAE, transistors (mV) | 805 | 586 | 983 | 547 | 1005 |
| VDDP at RAIL_RDY 50% (V) | 1.780 | 1.605 | 1.964 | 1.605 | 1.968 |
| peak current of the restore (mA) | 5.99 | 2.78 | 9.32 | 3.38 | 8.52 |

The parameters behind them:

| parameter | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| T_CLK_WLEN_NS | 0.808 | 1.329 | 0.626 | 1.086 | 0.744 |
| T_WLEN_WL_NS | 0.350 | 0.565 | 0.279 | 0.475 | 0.322 |
| T_TAP_FAST_NS | 0.813 | 1.305 | 0.631 | 1.041 | 0.777 |
| T_TAP_LONG_NS | 1.330 | 2.130 | 1.010 | 1.678 | 1.268 |
| I_CELL_FAST_UA | 150.5 | 116.1 | 177.5 | 147.8 | 143.2 |
| I_CELL_LL_UA | 141.7 | 109.5 | 166.9 | 139.0 | 134.8 |
| C_BL_FF | 13.76 | 14.40 | 13.12 | 12.88 | 14.52 |
| C_PERIPH_FF | 11.23 | 10.48 | 11.58 | 9.78 | 11.78 |
| V_PASS_V | 0.865 | 0.963 | 0.787 | 0.997 | 0.772 |
| T_RESOLVE_REF_NS (400 mV) | 0.154 | 0.258 | 0.106 | 0.221 | 0.137 |
| TAU_SA_NS | 0.0270 | 0.0309 | 0.0228 | 0.0250 | 0.0274 |
| T_OUT_RISE_NS | 0.202 | 0.316 | 0.167 | 0.286 | 0.176 |
| T_OUT_FALL_NS | 0.211 | 0.356 | 0.165 | 0.318 | 0.185 |
| T_WK_DRV_NS | 0.459 | 0.759 | 0.361 | 0.756 | 0.362 |
| TAU_WK_NS | 0.274 | 0.378 | 0.240 | 0.392 | 0.237 |
| V_WK_TRIP_V | 1.160 | 0.961 | 1.382 | 0.885 | 1.460 |
| I_LEAK_SLEEP_NA | 0.0111 | 0.00867 | 0.183 | 0.00861 | 0.117 |
| I_LEAK_RELEASED_NA | 0.012 | 0.00883 | 0.646 | 0.00863 | 0.159 |
| E_PERIPH_PJ | 2.78 | 1.87 | 3.98 | 2.17 | 3.88 |
| T_RAIL_NS | 0.883 | 1.252 | 0.737 | 1.093 | 0.809 |

The access time is set by the clock chain, the tap and the sense amplifier. The read
mux's clip brings the model's split at the sense node from 1.41 to 1.45 V down to 0.62 to
1.21 V, against 0.55 to 1.01 V on the transistors, so the model still gives 12% to 21%
more. V_PASS is the level that the sense node reaches with the bitline already at VSS,
while in the transistors' read the bitline is still falling through the window, so the
sense node has not yet come down to it. The model's split also applies the full cell
current from the word line's 50% point. The resolution depends on the log of the split,
so the agreement stays within 0.65%. A split near the 120 mV budget, where the model's
answer matters most, is not reached at any corner.

Against the runs on commit 92c416b, the decks now hold the decoder, write and sense blocks
with their VDDP pins and the decoder's WK latch. T_WK_DRV_NS went from 0.14 to 0.26 ns to
0.36 to 0.76 ns and C_BL_FF by about 1 fF, and the access times moved by at most 1.9%.
These changes were not traced further.

T_RAIL_NS is 0.74 ns at ff_hot to 1.25 ns at ss_cold. RAIL_RDY crosses VDD/2 with VDDP
within 1% of VDD. The whole macro's gated bench gave SLEEP to RAIL_RDY of 1.89 ns at
ss_cold, 1.70 ns at tt, 1.02 ns at ff_hot and 1.13 ns at fs_hot, which includes the
sequencer's SLEEP to PWR_N. That part was about 0.6 ns at ss_cold, which leaves 1.29 ns
against 1.25 ns here. At ff_hot and fs_hot the differences are 0.28 and 0.32 ns. At tt the
difference is 0.82 ns, so unless the sequencer is slower at tt than at ss_cold, the
macro's restore at tt is longer than this deck's. The gated bench takes time steps of up
to 2 ns. Its SLEEP to PWR_N was not measured at tt, ff_hot or fs_hot, and the difference
at tt was not looked into.

The records in doc/model_records.md, made on the parameters of the runs on commit
92c416b and not run again on the present ones, give low-leakage accesses of 2.477, 4.017, 1.866,
3.291 and 2.307 ns at the five corners (tt, ss_cold, ff_hot, sf_cold, fs_hot). The read
bench's extracted figures of word 63 in the CI run of commit a4c8e0e are 2.481, 3.990,
1.824, 3.300 and 2.250 ns, so the long tap agrees within 2.6% as well, though no row holds
it. V_PASS comes from the fast read's window. The low-leakage read's window is longer, so
its sense node may fall further than V_PASS. The transistors' low-leakage split was not
measured. At ff_hot the model's array standby current is 47 nA asleep and 165 nA
released (256 cells of the cell deck, 0.8 us after the preload), against 41.7 and 163 nA
of array and bitline current in the standby bench.

## Records

`make model-march` and `make model-random` run a March C- over every word in both modes
and 10,000 random cycles with mode changes, standby periods and accesses under SLEEP,
each against a reference memory, on the parameters of the corners in MODEL_CORNERS
(tt by default). They keep their logs in model/records and write
[doc/model_records.md](model_records.md).
