// yd_params: tt, first estimates
// Written by hand from the first-cut figures of the read bench, ahead of the
// characterisation run; scripts/model_char.tcl writes the characterised files.
package yd_params;
    localparam string CORNER = "tt";
    localparam real VDD_V = 1.8;

    // decoder
    localparam real T_CLK_WLEN_NS = 0.55;
    localparam real T_WLEN_WL_NS = 0.25;
    localparam real T_TAP_FAST_NS = 0.55;
    localparam real T_TAP_LONG_NS = 1.15;
    localparam real T_WK_DRV_NS = 0.1;
    localparam real TAU_WK_NS = 0.6;
    localparam real E_PERIPH_PJ = 0.6;

    // cell
    localparam real I_CELL_FAST_UA = 120.0;
    localparam real I_CELL_LL_UA = 112.0;
    localparam real I_LEAK_SLEEP_NA = 0.02;
    localparam real I_LEAK_RELEASED_NA = 0.06;

    // array
    localparam real C_BL_FF = 24.0;

    // sense amplifier and output stage
    localparam real C_PERIPH_FF = 11.0;
    localparam real V_SPLIT_REF_MV = 200.0;
    localparam real T_RESOLVE_REF_NS = 0.25;
    localparam real TAU_SA_NS = 0.05;
    localparam real T_OUT_RISE_NS = 0.25;
    localparam real T_OUT_FALL_NS = 0.25;
    localparam real V_OFFSET_BUDGET_MV = 120.0;

    // WK detector
    localparam real V_WK_TRIP_V = 1.3;
endpackage
