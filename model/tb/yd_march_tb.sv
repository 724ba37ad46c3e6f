// yd_macro_model march test
`timescale 1ns / 1ps

module yd_march_tb;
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

    int failures = 0;
    int reads = 0;
    int writes = 0;
    real t_min_ns [2];
    real t_max_ns [2];

    // one clock cycle: inputs move 0.1 ns after the falling edge, Q is judged before the next edge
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

    task automatic write(input logic [5:0] addr, input logic [3:0] data);
        cycle(1'b0, 1'b0, addr, data);
        writes++;
    endtask

    task automatic read(input logic [5:0] addr, input logic [3:0] want, input string element);
        cycle(1'b0, 1'b1, addr, 4'd0);
        reads++;
        if (Q !== want) begin
            failures++;
            if (failures <= 20)
                $display("miss: %s mode %0d word %0d read %b want %b at %0t", element, LL, addr, Q, want, $time);
        end
        if (dut.t_access_ns < t_min_ns[LL]) t_min_ns[LL] = dut.t_access_ns;
        if (dut.t_access_ns > t_max_ns[LL]) t_max_ns[LL] = dut.t_access_ns;
    endtask

    // March C- over the 64 words with one data background and its complement
    task automatic march(input logic [3:0] bg);
        for (int a = 0; a < 64; a++) write(a, bg);
        for (int a = 0; a < 64; a++) begin read(a, bg, "up r0 w1"); write(a, ~bg); end
        for (int a = 0; a < 64; a++) begin read(a, ~bg, "up r1 w0"); write(a, bg); end
        for (int a = 63; a >= 0; a--) begin read(a, bg, "down r0 w1"); write(a, ~bg); end
        for (int a = 63; a >= 0; a--) begin read(a, ~bg, "down r1 w0"); write(a, bg); end
        for (int a = 0; a < 64; a++) read(a, bg, "up r0");
    endtask

    initial begin
        t_min_ns[0] = 1e9; t_min_ns[1] = 1e9;
        t_max_ns[0] = 0.0; t_max_ns[1] = 0.0;

        // reset, then fast mode
        #0.6 RST_N = 1'b1;
        #2.3;
        cycle(1'b1, 1'b1, 6'd0, 4'd0);
        $display("march: fast mode, backgrounds 0000 and 0101");
        march(4'b0000);
        march(4'b0101);

        // low-leakage mode, taken in the low phase
        LL = 1'b1;
        cycle(1'b1, 1'b1, 6'd0, 4'd0);
        $display("march: low-leakage mode, backgrounds 0000 and 0101");
        march(4'b0000);
        march(4'b0101);

        $display("reads = %0d", reads);
        $display("writes = %0d", writes);
        $display("failures = %0d", failures);
        $display("t_access_fast_min_ns = %.4f", t_min_ns[0]);
        $display("t_access_fast_max_ns = %.4f", t_max_ns[0]);
        $display("t_access_ll_min_ns = %.4f", t_min_ns[1]);
        $display("t_access_ll_max_ns = %.4f", t_max_ns[1]);
        $finish;
    end
endmodule
