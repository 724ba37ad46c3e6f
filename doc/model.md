# yellow-doze real-number model

model/yd_macro.sv holds `yd_macro_model`, a SystemVerilog model of the whole macro with
the pins of yd_macro (buses in place of the single address, data and output pins, and the
supply VDD as a real voltage against VSS). It instantiates the sequencer's own RTL
(rtl/yd_seq.sv), so standby, mode changes and the wait for the WK detector behave as in
the synthesised netlist. The storage is a 64-word array, and every analog stage is a real
computed from parameters that the model bench characterises at one corner.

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
| VDD | in (real) | supply voltage, VDD_V when left unconnected; a testbench may move it at any time, and each access and standby current takes its present value |

## Read access

An access is taken when ACC_EN is high at the rising edge and CEN is low, otherwise it is
ignored. A read of word `a` in row `r` (A5..A2) is timed from the rising edge as the sum of
its stages. The replica column times SAE: RWL rises as a word line does, the k replica
cells on RWL discharge RBL, the detector raises RDONE when RBL has fallen by V_DET, and SAE
follows RDONE through two stages in fast mode and four in low-leakage mode.

    g        = 1 + GATE_SLOPE (VDD - VDD_V) + GATE_CURVE (VDD - VDD_V)^2
    s        = 1 + CELL_SLOPE (VDD - VDD_V) + CELL_CURVE (VDD - VDD_V)^2
    t_WL     = g * (T_CLK_WLEN + T_WLEN_WL0 + (T_WLEN_WL15 - T_WLEN_WL0) * r / 15)
    I_rep    = s * (I_REP_LL + (I_REP_FAST - I_REP_LL) * V_WK / VDD)
    t_RBL    = C_RBL * V_DET * (VDD / VDD_V) / (k * I_rep)
    t_SAE    = g * (T_CLK_WLEN + T_WLEN_RWL + T_DET_RDONE + T_RDONE_SAE (+ T_LTAP if not FAST)) + t_RBL
    I_cell   = s * (I_CELL_LL + (I_CELL_FAST - I_CELL_LL) * V_WK / VDD)
    V_bl     = VDD * (1 - exp(-I_cell * (t_SAE - t_WL) / ((C_BL + C_PERIPH) * VDD)))
    V_split  = min(V_bl, VDD - V_PASS)
    t_res    = g * (T_RESOLVE_REF + TAU_SA * ln(V_SPLIT_REF / V_split))
    t_access = t_SAE + t_res + g * t_out    (T_OUT_FALL or T_OUT_RISE, the slower of the bits that switch)

VDD is the model's supply input and VDD_V the corner's supply at which the parameters were
simulated. The gate factor g scales every stage made of gates by the delay of a kit gate
chain at that supply, and the cell factor s scales the cell's and the replica cell's read
current. V_DET, the fall of RBL at the detector's switching point, is taken as a fixed
fraction of the supply, and V_PASS and the capacitances keep their values at VDD_V. Both
factors are quadratic fits over 0.9 to 1.1 VDD_V (SUPPLY_MIN_V to SUPPLY_MAX_V), and
`supply_out_of_range` is high while VDD is outside that range, where the model
extrapolates.

t_RBL is the replica bitline's fall from RWL's 50% point to the detector's switching
point, T_DET_RDONE the detector's own delay from there to RDONE at the decoder, and
T_RDONE_SAE the two stages to SAE. T_LTAP is what the two long-tap stages add in
low-leakage mode. The equation gives less than half of the fall that the decoder deck
measures, because the replica cells reach their full current only as RWL completes its
rise (design note 54), so the model's SAE comes early.

V_WK is the far end of WK at the rising edge, so a read under a half-risen WK gets a
cell current between the two modes, and so does the replica. The word line's delay from
WLEN is interpolated in the row between the two rows that the decoder deck measures. The
bitline split V_bl starts at the cell current over the bitline and periphery capacitance
and saturates toward VDD. The read mux is a PMOS pass, which carries the falling bitline
to the sense node only down to V_PASS, about |Vtp| with its body effect, so the split at
the sense node, V_split, is at most VDD - V_PASS. The bitlines still swing V_bl, so the
energy counts V_bl. Q takes the stored word at `t_access`. Q goes unknown when the split
is below the sense amplifier's offset budget of 120 mV (8 sigma of its 15 mV offset), so a
broken block shows up as X in a testbench. If CLK falls before `t_SAE + t_res`, SAE falls
with it, the output latch is never set and Q holds its old word. A write stores D at the
rising edge and leaves Q as it is.

## Wake, standby and energy

WAKE from the sequencer drives the WK trunk, modelled as a delayed RC rise or fall of the
far end toward VDD or VSS, with the driver's delay and time constant scaled by g:

    V_WK(t) = V_target + (V_start - V_target) * exp(-(t - t_WAKE - g T_WK_DRV) / (g TAU_WK))

The far end is stepped every 20 ps while it moves, and WK_RDY (the sequencer's input) is
high while it is above the detector's switching point V_WK_TRIP * VDD / VDD_V and ISO is
low (the detector is on the switched supply VDDP and ISO holds its output low).

The switched supply is modelled as a delay alone. RAIL_RDY rises g T_RAIL_NS after PWR_N
falls, unless PWR_N rises again first, and falls as soon as PWR_N rises. The delay is the
restore from a collapsed rail (VDDP at 0). A release before the rail has collapsed was
not simulated:

    RAIL_RDY(t) = 1 if PWR_N has been 0 since t - g T_RAIL, else 0

An access taken while RAIL_RDY is low is performed as if the periphery were powered; the
model does not yet flag it. The standby current of the array follows the same far-end
voltage, with each mode's cell leakage fitted against the supply as g and s are:

    I_sleep    = I_LEAK_SLEEP * (1 + SLEEP_SLOPE (VDD - VDD_V) + SLEEP_CURVE (VDD - VDD_V)^2)
    I_released = I_LEAK_RELEASED * (1 + RELEASED_SLOPE (VDD - VDD_V) + RELEASED_CURVE (VDD - VDD_V)^2)
    I_standby  = 256 * (I_sleep + (I_released - I_sleep) * V_WK / VDD)

Each access adds its energy to `energy_pj`: E_PERIPH_PJ * (VDD / VDD_V)^2 plus the
restore of four bitline pairs at VDD (the split for a read, the full swing for a write).

## Signals a testbench can read

| name | unit | meaning |
|---|---|---|
| t_access_ns | ns | access time of the last read |
| t_sae_ns, t_wl_ns, t_replica_ns, t_resolve_ns, t_out_ns | ns | its stages (t_replica_ns is t_RBL) |
| bitline_split_mv | mV | bitline split at SAE of the last read, V_bl |
| split_mv | mV | split at the sense node at SAE of the last read, V_split |
| i_cell_ua, i_rep_ua | uA | cell and replica cell current of the last read |
| fast_tap | | the last read used the fast tap |
| sense_fail | | the last read's split was below the offset budget |
| supply_out_of_range | | VDD is outside SUPPLY_MIN_V to SUPPLY_MAX_V |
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
| SUPPLY_MIN_V, SUPPLY_MAX_V | V | 0.9 and 1.1 VDD_V, the ends of the supply points of cell.sp and supply.sp |
| T_CLK_WLEN_NS | ns | decoder.sp: yd_decoder driving the extracted yd_array, yd_replica, yd_precharge, yd_write and yd_sense; CLK 50% to WLEN 50% |
| T_WLEN_WL15_NS, T_WLEN_WL0_NS | ns | decoder.sp: WLEN 50% to WL15 50% (fast read of word 63) and to WL0 50% (low-leakage read of word 0) on the extracted array |
| T_WLEN_RWL_NS | ns | decoder.sp: WLEN 50% to RWL 50% (fast read) |
| REPLICA_CELLS | | k, the replica cells whose word-line gate is on RWL, counted in the array's schematic netlist (build/spice/yd_array.spice) |
| C_RBL_FF | fF | decoder.sp: 10 uA for 0.5 ns drawn from RBL of the extracted array with yd_replica on it, its precharge held off by the bench |
| V_DET_V | V | cell.sp: yd_replica with the precharge off, RBL swept slowly from VDD to 0, VDD less RBL where RDONE crosses VDD/2 |
| I_REP_FAST_UA, I_REP_LL_UA | uA | cell.sp: yd_rcell, word line and bitline at VDD, WK high and low |
| T_DET_RDONE_NS | ns | decoder.sp: RBL at VDD - V_DET to RDONE 50% at the decoder (fast read) |
| T_RDONE_SAE_NS | ns | decoder.sp: RDONE 50% to SAE 50%, fast read |
| T_LTAP_NS | ns | decoder.sp: RDONE 50% to SAE 50% of the low-leakage read less that of the fast read |
| T_WK_DRV_NS, TAU_WK_NS | ns | decoder.sp: WAKE 50% to WK at 50% and 90% on the extracted array, fitted as a delayed RC |
| E_PERIPH_PJ | pJ | decoder.sp: charge from the periphery's supply over the fast read cycle, times VDD |
| I_CELL_FAST_UA, I_CELL_LL_UA | uA | cell.sp: yd_cell holding 0, word line and bitlines at VDD, WK high and low |
| I_LEAK_SLEEP_NA, I_LEAK_RELEASED_NA | nA | cell.sp: yd_cell supply and bitline current after 0.8 us, word line low, WK low and high |
| V_WK_TRIP_V | V | cell.sp: yd_wk_det, far end swept slowly, WK_RDY crossing VDD/2 |
| C_BL_FF | fF | decoder.sp: 10 uA for 0.5 ns drawn from BL15 of the extracted array |
| C_PERIPH_FF | fF | sense.sp: the same on BL15 of yd_precharge, yd_write (mux open) and yd_sense |
| V_PASS_V | V | sense.sp: BL15 pulled to VSS through 1 kohm with mux position 3 open, SBL3 one fast read window later (WLEN to SAE less WLEN to WL15, from decoder.sp) |
| V_SPLIT_REF_MV, T_RESOLVE_REF_NS, TAU_SA_NS | mV, ns | sense.sp: yd_sense isolated from the bitlines by yd_write's mux, splits of 100, 200, 400 and 800 mV set on its nodes, SAE 50% to SETN or RSTN 50% (the slower), fitted against ln(split) |
| T_OUT_RISE_NS, T_OUT_FALL_NS | ns | sense.sp: SETN or RSTN 50% to Q 50%, Q loaded with four sky130_fd_sc_hd__inv_2, mean over the splits |
| V_OFFSET_BUDGET_MV | mV | the design's split budget, 8 sigma of the 15 mV offset (periph_offset block bench) |
| T_RAIL_NS | ns | rail.sp: yd_pwr with VDDP at 0 and PWR_N high at the operating point, PWR_N falling through the sequencer's clkinv_1, PWR_N 50% to RAIL_RDY 50% |
| GATE_SLOPE_PER_V, GATE_CURVE_PER_V2 | 1/V, 1/V^2 | supply.sp: four fan-out-of-four sky130_fd_sc_hd__inv_2 at 0.9, 0.95, 1, 1.05 and 1.1 VDD_V, mean of the rising and falling delay, its ratio to the delay at VDD_V fitted as a quadratic through 1 |
| CELL_SLOPE_PER_V, CELL_CURVE_PER_V2 | 1/V, 1/V^2 | cell.sp: yd_cell's read current in fast mode at the same five supplies, fitted the same way |
| SLEEP_SLOPE_PER_V, SLEEP_CURVE_PER_V2, RELEASED_SLOPE_PER_V, RELEASED_CURVE_PER_V2 | 1/V, 1/V^2 | cell.sp: yd_cell's standby current (supply and bitline) after 0.8 us at the same five supplies, WK low and high, fitted the same way |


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
`tclsh scripts/model_char.tcl` once for each corner, which simulates cell.sp, supply.sp,
rail.sp, decoder.sp and sense.sp in that order (decoder.sp takes V_DET from cell.sp, and
sense.sp takes the read window from decoder.sp) on the blocks that signoff supplies (the
array as its capacitance-only extraction), writes the corner's yd_params.sv, runs the
model's read in Icarus (model/tb/yd_char_tb.sv) and the extracted macro's read (the
model_read deck of scripts/gen_benches.py: word 62, then word 63 in fast mode). It prints
the parameters, both access times, the model's bitline split and its split at the sense
node beside the transistors' split at SAE (split_model_bitline_mv, split_model_mv,
split_xtor_mv), and access_err_pct, the model's error relative to the transistors, which
the specification's model agreement row holds to 15%. Beside the replica's equation
C_RBL V_DET / (k I_rep) in each mode (replica_fall_fast_eq_ns, replica_fall_ll_eq_ns) it
prints the decoder deck's RWL 50% to RBL at VDD - V_DET (replica_fall_fast_xtor_ns,
replica_fall_ll_xtor_ns), and the model's t_SAE beside the deck's CLK to SAE
(t_sae_model_ns, t_sae_decoder_ns). It also prints the five supply points with the chain's
delay and the cell's read current at each (supply_K_v, gate_delay_K_ns, i_cell_K_ua).
It also prints VDDP when RAIL_RDY crosses VDD/2 (vddp_at_rail_rdy_v) and the peak
current that the deck draws from VDD during the restore, header and always-on circuits
together (i_rail_peak_ma).
The bench exits non-zero when a simulation fails, a figure is missing, a read returns a
wrong word, a cell or replica cell of cell.sp flips while it is read or the model's read
does not take the fast tap. It also exits non-zero when
rail.sp does not start from a collapsed rail with RAIL_RDY low, when VDDP or RAIL_RDY is
not above 0.9 VDD at the end of the deck, or when RAIL_RDY rises before PWR_N falls.
Run it at one corner with:

    signoff sim signoff/yellow_doze.toml model --corner tt --out /tmp/model_tt

## Results

Each figure below is from the model bench run at one corner with `signoff sim
signoff/yellow_doze.toml model --corner CORNER` on commit f0cfdce (the replica with
k = 8), outside CI, one corner at a time. The parameters that those runs wrote are the
files in model/params. The transistor access is the extracted array's, clock to Q 50%,
worst of the four bits of word 63.

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| model access (ns) | 1.524 | 2.449 | 1.190 | 2.059 | 1.401 |
| transistor access (ns) | 1.571 | 2.493 | 1.227 | 2.123 | 1.446 |
| access_err_pct (limit 15) | 2.942 | 1.765 | 3.058 | 3.046 | 3.143 |
| bitline split at SAE, model (mV) | 735 | 719 | 752 | 827 | 692 |
| split at the sense node at SAE, model (mV) | 735 | 597 | 752 | 569 | 692 |
| split at the sense node at SAE, transistors (mV) | 499 | 387 | 548 | 362 | 547 |
| CLK to SAE, model (ns) | 1.175 | 1.847 | 0.933 | 1.528 | 1.094 |
| CLK to SAE, decoder deck (ns) | 1.214 | 1.916 | 0.956 | 1.582 | 1.125 |
| RBL fall, equation, fast (ns) | 0.0186 | 0.0245 | 0.0145 | 0.0203 | 0.0174 |
| RWL 50% to RBL at VDD - V_DET, decoder deck, fast (ns) | 0.0571 | 0.0938 | 0.0373 | 0.0737 | 0.0486 |
| RBL fall, equation, low-leakage (ns) | 0.0198 | 0.0260 | 0.0154 | 0.0215 | 0.0185 |
| RWL 50% to RBL at VDD - V_DET, decoder deck, low-leakage (ns) | 0.0583 | 0.0948 | 0.0383 | 0.0752 | 0.0497 |
| VDDP at RAIL_RDY 50% (V) | 1.780 | 1.608 | 1.963 | 1.606 | 1.968 |
| peak current of the restore (mA) | 6.17 | 2.87 | 9.71 | 3.44 | 8.78 |

The parameters behind them:

| parameter | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| REPLICA_CELLS | 8 | 8 | 8 | 8 | 8 |
| T_CLK_WLEN_NS | 0.631 | 1.016 | 0.498 | 0.839 | 0.575 |
| T_WLEN_WL0_NS | 0.396 | 0.637 | 0.311 | 0.524 | 0.371 |
| T_WLEN_WL15_NS | 0.391 | 0.631 | 0.306 | 0.516 | 0.366 |
| T_WLEN_RWL_NS | 0.303 | 0.481 | 0.235 | 0.393 | 0.286 |
| C_RBL_FF | 26.91 | 27.46 | 27.50 | 25.79 | 29.04 |
| V_DET_V | 0.834 | 0.829 | 0.750 | 0.928 | 0.686 |
| I_REP_FAST_UA | 150.5 | 116.1 | 177.5 | 147.8 | 143.2 |
| I_REP_LL_UA | 141.7 | 109.5 | 166.9 | 139.0 | 134.8 |
| T_DET_RDONE_NS | 0.069 | 0.102 | 0.056 | 0.090 | 0.066 |
| T_RDONE_SAE_NS | 0.154 | 0.223 | 0.128 | 0.186 | 0.151 |
| T_LTAP_NS | 0.347 | 0.587 | 0.249 | 0.506 | 0.300 |
| I_CELL_FAST_UA | 150.5 | 116.1 | 177.5 | 147.8 | 143.2 |
| I_CELL_LL_UA | 141.7 | 109.5 | 166.9 | 139.0 | 134.8 |
| C_BL_FF | 13.21 | 13.83 | 12.59 | 12.36 | 14.01 |
| C_PERIPH_FF | 11.23 | 10.48 | 11.58 | 9.78 | 11.78 |
| V_PASS_V | 0.946 | 1.023 | 0.916 | 1.051 | 0.887 |
| T_RESOLVE_REF_NS | 0.154 | 0.258 | 0.106 | 0.221 | 0.137 |
| TAU_SA_NS | 0.0270 | 0.0309 | 0.0228 | 0.0250 | 0.0274 |
| T_OUT_RISE_NS | 0.202 | 0.316 | 0.167 | 0.286 | 0.176 |
| T_OUT_FALL_NS | 0.211 | 0.356 | 0.165 | 0.318 | 0.185 |
| T_WK_DRV_NS | 0.451 | 0.754 | 0.351 | 0.740 | 0.359 |
| TAU_WK_NS | 0.236 | 0.322 | 0.205 | 0.334 | 0.202 |
| V_WK_TRIP_V | 1.161 | 0.961 | 1.382 | 0.884 | 1.461 |
| I_LEAK_SLEEP_NA | 0.0112 | 0.00867 | 0.183 | 0.0086 | 0.117 |
| I_LEAK_RELEASED_NA | 0.012 | 0.00867 | 0.646 | 0.00862 | 0.159 |
| E_PERIPH_PJ | 3.79 | 2.50 | 5.37 | 2.61 | 4.75 |
| T_RAIL_NS | 0.884 | 1.254 | 0.739 | 1.094 | 0.811 |
| GATE_SLOPE_PER_V | -0.933 | -2.076 | -0.469 | -2.053 | -0.599 |
| GATE_CURVE_PER_V2 | 1.280 | 4.708 | 0.478 | 4.807 | 0.621 |
| CELL_SLOPE_PER_V | 1.274 | 1.686 | 1.000 | 1.495 | 1.083 |
| CELL_CURVE_PER_V2 | 0.108 | 0.233 | 0.043 | 0.157 | 0.065 |
| SLEEP_SLOPE_PER_V | 1.659 | 1.164 | 0.342 | 1.101 | 0.448 |
| SLEEP_CURVE_PER_V2 | 3.127 | 1.846 | 0.305 | 1.631 | 0.624 |
| RELEASED_SLOPE_PER_V | 1.611 | 1.163 | 0.631 | 1.101 | 0.580 |
| RELEASED_CURVE_PER_V2 | 2.936 | 1.843 | 0.217 | 1.633 | 0.537 |

The model's access is 1.8 to 3.1% early at every corner, and most of that is SAE. The
replica's equation C_RBL V_DET / (k I_rep) gives 14 to 24 ps, where the decoder deck takes
37 to 94 ps from RWL 50% to RBL at VDD - V_DET, so the model's SAE comes 23 to 69 ps
before the deck's (design note 54). The fall starts at RWL's 50% point, where the replica
cells carry only part of their read current. The rest is the split. RWL rises about
0.1 ns before WL15, so the window from the word line to SAE is short, and the model's
bitline split (0.69 to 0.83 V) stays below the read mux's clip at tt, ff_hot and fs_hot. The
model applies the full cell current from the word line's 50% point, so its split at the
sense node is 27 to 57% above the transistors'. The resolution depends on the log of the
split, so the larger split makes the model's resolution 6 to 13 ps shorter. A split near
the 120 mV budget, where the model's answer matters most, is not reached at any corner.

V_PASS comes from the fast read's window from WL15 to SAE, which is now 0.15 to 0.27 ns
against 0.35 to 0.74 ns under the fixed taps, so the sense node has fallen less and
V_PASS is 0.89 to 1.05 V. The word lines of rows 0 and 15 differ by 5 to 8 ps, so the row
interpolation moves little on this array. T_RAIL_NS is 0.74 to 1.25 ns, as before the
replica, and RAIL_RDY crosses VDD/2 with VDDP within 1% of VDD.

With k = 4 (commit 0aceda0, the design of commit 822ff6c) the same bench gave
access_err_pct of 3.776, 2.184, 3.653, 2.981 and 3.128 at tt, ss_cold, ff_hot, sf_cold
and fs_hot.

## Access against supply

![Model access against supply at tt beside the read bench](img/model_supply_tt.png)

The model's supply input moves its access as the read bench's does. `make model-supply`
runs the read bench at tt at five supplies (`signoff sim signoff/yellow_doze.toml read
--corner tt --at vdd=1.62,1.71,1.8,1.89,1.98`, extracted array), the model's
model/tb/yd_supply_tb.sv on model/params/tt.sv at the same supplies, and
scripts/model_supply.tcl, which prints each pair and the worst error (supply_err_max_pct).
The figure and the table are from the read bench on commit f0cfdce and the model on
commit 5a4c3bc, outside CI. The transistor figures are the read bench's t_fast_ns
(word 63, fast mode) and t_lowleak_ns (word 0, low-leakage mode), and the model takes
the slower of a falling and a rising read of the same words.

| VDD (V) | fast, model (ns) | fast, transistors (ns) | error (%) | low-leakage, model (ns) | low-leakage, transistors (ns) | error (%) |
|---|---|---|---|---|---|---|
| 1.62 | 1.845 | 1.931 | 4.43 | 2.267 | 2.341 | 3.14 |
| 1.71 | 1.669 | 1.727 | 3.36 | 2.048 | 2.091 | 2.05 |
| 1.80 | 1.524 | 1.569 | 2.82 | 1.869 | 1.899 | 1.60 |
| 1.89 | 1.412 | 1.441 | 2.03 | 1.729 | 1.742 | 0.75 |
| 1.98 | 1.330 | 1.339 | 0.66 | 1.629 | 1.623 | 0.33 |

The model is within 4.5% of the transistors at every supply. Its access falls by 28%
from 1.62 to 1.98 V in fast mode, against 31% on the transistors, so its error grows
toward low supply. The gate factor comes from a chain of kit inverters alone. Whether the
decoder's and the sense amplifier's stages change more with the supply than that chain
was not simulated. In low-leakage mode, which no row holds, the model reads word 0
within 3.2% of the read bench at every supply. Only tt was run against supply. The
supply points of the other corners are their own 0.9 to 1.1 VDD, so ss_cold and sf_cold
reach down to 1.458 V, below the specification's range.

## Records

`make model-march` and `make model-random` run a March C- over every word in both modes
and 10,000 random cycles with mode changes, standby periods and accesses under SLEEP,
each against a reference memory, on the parameters of the corners in MODEL_CORNERS
(tt by default). They keep their logs in model/records and write
[doc/model_records.md](model_records.md).
