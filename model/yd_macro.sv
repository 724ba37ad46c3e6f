// yd_macro real-number model
`timescale 1ns / 1ps

module yd_macro_model (
    input  logic       CLK, CEN, WEN,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] Q,
    input  logic       SLEEP, LL, RST_N,
    output logic       READY,
    input  real        VDD = yd_params::VDD_V
);
    import yd_params::*;

    localparam int WORDS = 64;
    localparam int CELLS = 256;

    // supply dependence: each ratio is 1 at the corner's own supply
    function automatic real supply_ratio(input real slope, input real curve);
        real dv;
        dv = VDD - VDD_V;
        return 1.0 + slope * dv + curve * dv * dv;
    endfunction

    function automatic real gate_scale();
        return supply_ratio(GATE_SLOPE_PER_V, GATE_CURVE_PER_V2);
    endfunction

    function automatic real cell_scale();
        return supply_ratio(CELL_SLOPE_PER_V, CELL_CURVE_PER_V2);
    endfunction

    // the supply lies outside the characterised range
    logic supply_out_of_range;
    assign supply_out_of_range = (VDD < SUPPLY_MIN_V - 1e-6) || (VDD > SUPPLY_MAX_V + 1e-6);

    // sequencer, as synthesised
    logic wake, fast, acc_en, wk_rdy, iso, pwr_n;
    logic rail_rdy = 1'b0;

    yd_seq u_seq (
        .CLK(CLK), .SLEEP(SLEEP), .LL(LL), .RST_N(RST_N), .WK_RDY(wk_rdy),
        .RAIL_RDY(rail_rdy), .WAKE(wake), .FAST(fast), .ACC_EN(acc_en), .READY(READY),
        .ISO(iso), .PWR_N(pwr_n)
    );

    // Switched rail: RAIL_RDY rises T_RAIL_NS after PWR_N falls (header closed, VDDP up)
    // and falls at once when PWR_N rises, since PWR_N holds the detector's output low.
    int rail_request = 0;

    always @(pwr_n) begin
        rail_request++;
        rail_rdy = 1'b0;
        if (pwr_n === 1'b0)
            fork
                raise_rail(rail_request);
            join_none
    end

    task automatic raise_rail(input int request);
        #(T_RAIL_NS * gate_scale());
        if (request == rail_request)
            rail_rdy = 1'b1;
    endtask

    // WK trunk: the driver charges the wiring and sleep gates as one RC
    real wk_far_v = 0.0;
    real wk_start_v = 0.0;
    real wk_target_v = 0.0;
    realtime wk_edge_ns = 0.0;
    real wk_scale = 1.0;

    function automatic real wk_at(input realtime t_ns);
        real elapsed;
        elapsed = t_ns - wk_edge_ns - T_WK_DRV_NS * wk_scale;
        if (elapsed <= 0.0)
            return wk_start_v;
        return wk_target_v + (wk_start_v - wk_target_v) * $exp(-elapsed / (TAU_WK_NS * wk_scale));
    endfunction

    logic wk_moving = 1'b0;

    always @(wake) begin
        wk_start_v = wk_far_v;
        wk_target_v = (wake === 1'b1) ? VDD : 0.0;
        wk_edge_ns = $realtime;
        wk_scale = gate_scale();
        wk_moving = 1'b1;
    end

    // Step the far end every 20 ps while it moves, so the detector fires at its own crossing.
    always begin
        wait (wk_moving);
        #0.02;
        wk_far_v = wk_at($realtime);
        if (wk_far_v - wk_target_v < 1e-4 && wk_target_v - wk_far_v < 1e-4) begin
            wk_far_v = wk_target_v;
            wk_moving = 1'b0;
        end
    end

    // detector on VDDP, held low while ISO is high; its switching point follows the supply
    assign wk_rdy = (iso === 1'b0) && (wk_far_v > V_WK_TRIP_V * VDD / VDD_V);

    // storage and last access
    logic [3:0] mem [WORDS];
    logic [3:0] q_next;

    real     t_sae_ns, t_wl_ns, t_replica_ns, bitline_split_mv, split_mv, i_cell_ua, i_rep_ua;
    real     t_resolve_ns, t_out_ns;
    real     t_access_ns = 0.0;
    real     i_standby_na;
    real     energy_pj = 0.0;
    logic    fast_tap;
    logic    sense_fail;
    logic    sae_missed;
    int      reads = 0;
    int      writes = 0;
    realtime t_edge_ns;
    realtime t_fall_ns = 0.0;

    initial begin
        Q = 4'bxxxx;
        sense_fail = 1'b0;
        sae_missed = 1'b0;
        fast_tap = 1'b0;
    end

    // standby current of the array, each mode's leakage at the present supply
    always @* begin
        real sleep_na, released_na;
        sleep_na = I_LEAK_SLEEP_NA * supply_ratio(SLEEP_SLOPE_PER_V, SLEEP_CURVE_PER_V2);
        released_na = I_LEAK_RELEASED_NA * supply_ratio(RELEASED_SLOPE_PER_V, RELEASED_CURVE_PER_V2);
        i_standby_na = CELLS * (sleep_na + (released_na - sleep_na) * wk_far_v / VDD);
    end

    // take the clock's falling edge
    always @(negedge CLK) t_fall_ns = $realtime;

    // access at the rising edge
    always @(posedge CLK) begin
        logic [5:0] addr;
        logic [3:0] data;
        logic       cen_q, wen_q, taken;

        addr = A;
        data = D;
        cen_q = CEN;
        wen_q = WEN;
        taken = (acc_en === 1'b1) && (cen_q === 1'b0);
        t_edge_ns = $realtime;

        if (taken && wen_q === 1'b0) begin
            mem[addr] = data;
            writes = writes + 1;
            energy_pj = energy_pj + E_PERIPH_PJ * (VDD / VDD_V) ** 2
                        + 4.0 * (C_BL_FF + C_PERIPH_FF) * VDD * VDD * 1e-3;
        end else if (taken && wen_q === 1'b1) begin
            read_word(addr);
        end
    end

    task automatic read_word(input logic [5:0] addr);
        real c_total_ff, t_split_ns, v_split_v, t_edge_out_ns, gate, wk_ratio;
        logic [3:0] q_old;

        reads = reads + 1;
        fast_tap = fast;
        gate = gate_scale();
        wk_ratio = wk_far_v / VDD;

        // clock to the selected word line, interpolated between rows 0 and 15
        t_wl_ns = gate * (T_CLK_WLEN_NS + T_WLEN_WL0_NS
                  + (T_WLEN_WL15_NS - T_WLEN_WL0_NS) * addr[5:2] / 15.0);

        // Replica: RWL rises as a word line does, k cells pull RBL down by V_DET, the detector
        // raises RDONE and SAE follows in two stages, two more in low-leakage mode.
        i_rep_ua = cell_scale() * (I_REP_LL_UA + (I_REP_FAST_UA - I_REP_LL_UA) * wk_ratio);
        t_replica_ns = C_RBL_FF * V_DET_V * (VDD / VDD_V) / (REPLICA_CELLS * i_rep_ua);
        t_sae_ns = gate * (T_CLK_WLEN_NS + T_WLEN_RWL_NS + T_DET_RDONE_NS + T_RDONE_SAE_NS
                   + (fast_tap ? 0.0 : T_LTAP_NS)) + t_replica_ns;

        // Bitline split at SAE: the cell current of the mode that WK sets, on the bitline and its
        // periphery. The split saturates toward VDD as the access device leaves saturation.
        i_cell_ua = cell_scale() * (I_CELL_LL_UA + (I_CELL_FAST_UA - I_CELL_LL_UA) * wk_ratio);
        c_total_ff = C_BL_FF + C_PERIPH_FF;
        t_split_ns = t_sae_ns - t_wl_ns;
        if (t_split_ns < 0.0)
            t_split_ns = 0.0;
        v_split_v = VDD * (1.0 - $exp(-i_cell_ua * t_split_ns / (c_total_ff * VDD)));
        bitline_split_mv = 1000.0 * v_split_v;

        // The PMOS read mux passes the falling bitline to the sense node only down to V_PASS.
        split_mv = bitline_split_mv;
        if (split_mv > 1000.0 * (VDD - V_PASS_V))
            split_mv = 1000.0 * (VDD - V_PASS_V);

        // latch resolution grows with the log of the missing split
        if (split_mv > 0.0)
            t_resolve_ns = gate * (T_RESOLVE_REF_NS + TAU_SA_NS * $ln(V_SPLIT_REF_MV / split_mv));
        else
            // A zero split never resolves: the decision is put past any high phase.
            t_resolve_ns = T_RESOLVE_REF_NS + 10.0;
        if (t_resolve_ns < 0.0)
            t_resolve_ns = 0.0;

        // output stage of the slower edge among the bits that switch
        q_old = Q;
        q_next = mem[addr];
        t_out_ns = 0.0;
        for (int b = 0; b < 4; b++) begin
            if (q_next[b] !== q_old[b]) begin
                t_edge_out_ns = (q_next[b] === 1'b1) ? T_OUT_RISE_NS : T_OUT_FALL_NS;
                if (t_edge_out_ns > t_out_ns)
                    t_out_ns = t_edge_out_ns;
            end
        end
        if (t_out_ns == 0.0)
            t_out_ns = (T_OUT_RISE_NS > T_OUT_FALL_NS) ? T_OUT_RISE_NS : T_OUT_FALL_NS;
        t_out_ns = gate * t_out_ns;

        t_access_ns = t_sae_ns + t_resolve_ns + t_out_ns;
        sense_fail = (split_mv < V_OFFSET_BUDGET_MV);
        energy_pj = energy_pj + E_PERIPH_PJ * (VDD / VDD_V) ** 2 + 4.0 * c_total_ff * v_split_v * VDD * 1e-3;

        fork
            drive_q(t_edge_ns, t_sae_ns + t_resolve_ns, t_access_ns, q_next, sense_fail);
        join_none
    endtask

    // Q moves at the access time. If CLK falls before the latch has resolved, SAE falls with
    // it, the output latch is never set and Q holds.
    task automatic drive_q(input realtime t_edge, input real t_decide, input real t_access,
                           input logic [3:0] word, input logic fail);
        #(t_decide);
        if (t_fall_ns > t_edge) begin
            sae_missed = 1'b1;
        end else begin
            sae_missed = 1'b0;
            #(t_access - t_decide);
            Q = fail ? 4'bxxxx : word;
        end
    endtask
endmodule
