// yd_macro_model characterisation read
`timescale 1ns / 1ps

module yd_char_tb;
    logic       CLK = 1'b0, CEN = 1'b1, WEN = 1'b1;
    logic [5:0] A = 6'd0;
    logic [3:0] D = 4'd0;
    logic [3:0] Q;
    logic       SLEEP = 1'b0, LL = 1'b0, RST_N = 1'b0;
    logic       READY;
    real        VDD = yd_params::VDD_V;

    yd_macro_model dut (.*);

    localparam real HIGH_NS = 5.0;
    localparam real LOW_NS = 3.0;

    task automatic cycle(input logic cen, input logic wen, input logic [5:0] addr, input logic [3:0] data);
        #0.1;
        CEN = cen;
        WEN = wen;
        A = addr;
        D = data;
        #(LOW_NS - 0.1);
        CLK = 1'b1;
        #HIGH_NS;
        CLK = 1'b0;
    endtask

    initial begin
        // preload the complement word and the worst word (row 15, position 3)
        dut.mem[62] = 4'b1111;
        dut.mem[63] = 4'b0000;

        // release reset in the first low phase
        #0.6 RST_N = 1'b1;
        #2.3;

        // read the complement, then the worst word in fast mode
        cycle(1'b0, 1'b1, 6'd62, 4'd0);
        cycle(1'b0, 1'b1, 6'd63, 4'd0);
        #1.0;

        $display("model_q: %b", Q);
        $display("model_fast_tap = %0d", dut.fast_tap);
        $display("model_wk_far_v = %.4f", dut.wk_far_v);
        $display("model_bitline_split_mv = %.2f", dut.bitline_split_mv);
        $display("model_split_mv = %.2f", dut.split_mv);
        $display("model_i_cell_ua = %.3f", dut.i_cell_ua);
        $display("model_i_rep_ua = %.3f", dut.i_rep_ua);
        $display("model_t_replica_ns = %.4f", dut.t_replica_ns);
        $display("model_t_wl_ns = %.4f", dut.t_wl_ns);
        $display("model_t_sae_ns = %.4f", dut.t_sae_ns);
        $display("model_t_resolve_ns = %.4f", dut.t_resolve_ns);
        $display("model_t_out_ns = %.4f", dut.t_out_ns);
        $display("model_t_access_ns = %.4f", dut.t_access_ns);
        $display("model_sense_fail = %0d", dut.sense_fail);
        $finish;
    end
endmodule
