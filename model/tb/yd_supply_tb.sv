// yd_macro_model access against supply
`timescale 1ns / 1ps

module yd_supply_tb;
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
    localparam int POINTS = 5;

    int failures = 0;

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

    // Read a word after its complement, both ways, as the read bench does: the slower of the
    // falling and the rising output.
    task automatic access(input logic [5:0] word, input logic [5:0] complement, input logic fast,
                          output real t_ns);
        t_ns = 0.0;
        repeat (2) begin
            cycle(1'b0, 1'b1, complement, 4'd0);
            cycle(1'b0, 1'b1, word, 4'd0);
            if (Q !== dut.mem[word] || dut.fast_tap !== fast)
                failures++;
            if (dut.t_access_ns > t_ns)
                t_ns = dut.t_access_ns;
            dut.mem[word] = ~dut.mem[word];
            dut.mem[complement] = ~dut.mem[complement];
        end
    endtask

    initial begin
        real t_fast_ns, t_ll_ns, v;

        // words 63 (row 15, position 3) and 0 (row 0, position 0) and their complements
        dut.mem[62] = 4'b1111;
        dut.mem[63] = 4'b0000;
        dut.mem[1] = 4'b1111;
        dut.mem[0] = 4'b0000;

        #0.6 RST_N = 1'b1;
        #2.3;
        for (int k = 0; k < POINTS; k++) begin
            // step the supply over the characterised range
            v = yd_params::SUPPLY_MIN_V + (yd_params::SUPPLY_MAX_V - yd_params::SUPPLY_MIN_V) * k / (POINTS - 1);
            VDD = v;

            // fast mode: wait for the wake, then word 63
            LL = 1'b0;
            repeat (4) cycle(1'b1, 1'b1, 6'd0, 4'd0);
            access(6'd63, 6'd62, 1'b1, t_fast_ns);

            // low-leakage mode: word 0
            LL = 1'b1;
            repeat (4) cycle(1'b1, 1'b1, 6'd0, 4'd0);
            access(6'd0, 6'd1, 1'b0, t_ll_ns);

            $display("supply_%0d_v = %.4f", k, v);
            $display("t_fast_%0d_ns = %.4f", k, t_fast_ns);
            $display("t_lowleak_%0d_ns = %.4f", k, t_ll_ns);
        end
        $display("supply_out_of_range = %0d", dut.supply_out_of_range);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
