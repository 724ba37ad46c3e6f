// yd_seq reset test
`timescale 1ns / 1ps

module yd_reset_tb;
    logic       CLK, SLEEP, LL, RST_N, WK_RDY, RAIL_RDY;
    logic       CEN, WEN;
    logic [5:0] A;
    logic [3:0] D;
    logic       WAKE, FAST, ACC_EN, READY, ISO, PWR_N;
    logic [3:0] model_q;
    logic       model_ready;

    yd_seq seq (.CLK, .SLEEP, .LL, .RST_N, .WK_RDY, .RAIL_RDY, .WAKE, .FAST, .ACC_EN, .READY,
                .ISO, .PWR_N);

    yd_macro_model macro (.CLK, .CEN, .WEN, .A, .D, .Q(model_q), .SLEEP, .LL, .RST_N,
                          .READY(model_ready));

    int checks = 0;
    int unknowns = 0;
    int q_unknowns = 0;
    int wrong = 0;
    int unknown_starts = 0;

    // Value of digit i of n in base 3: 0, 1 or unknown
    function automatic logic level(input int n, input int i);
        int digit;
        digit = (n / (3 ** i)) % 3;
        return (digit == 0) ? 1'b0 : (digit == 1) ? 1'b1 : 1'bx;
    endfunction

    // Apply one combination of every input but RST_N
    task automatic apply(input int n);
        CLK = level(n, 0);
        SLEEP = level(n, 1);
        LL = level(n, 2);
        WK_RDY = level(n, 3);
        RAIL_RDY = level(n, 4);
        CEN = level(n, 5);
        WEN = level(n, 5);
        A = {6{level(n, 5)}};
        D = {4{level(n, 5)}};
    endtask

    // Count unknown outputs and known ones that are not at their reset value: 0 for
    // WAKE, FAST, ACC_EN and READY, 1 for ISO and PWR_N. Q is counted apart: the output
    // latch has no reset and holds no defined word until the first read.
    localparam logic [6:0] RESET_VALUES = 7'b0000110;

    task automatic judge(input int n, input string when);
        logic [6:0] known;

        known = {WAKE, FAST, ACC_EN, READY, ISO, PWR_N, model_ready};
        if ($isunknown(known) && unknowns < 20)
            $display("UNKNOWN %s, inputs %0d: WAKE FAST ACC_EN READY ISO PWR_N, model READY: %b",
                     when, n, known);
        for (int i = 0; i < 7; i++) begin
            checks++;
            if (known[i] !== 1'b0 && known[i] !== 1'b1)
                unknowns++;
        end
        for (int i = 0; i < 4; i++)
            if (model_q[i] !== 1'b0 && model_q[i] !== 1'b1)
                q_unknowns++;
        for (int i = 0; i < 7; i++) begin
            if (known[i] === !RESET_VALUES[i]) begin
                wrong++;
                if (wrong <= 20)
                    $display("NOT RESET %s, inputs %0d: WAKE FAST ACC_EN READY ISO PWR_N, model READY: %b",
                             when, n, known);
            end
        end
    endtask

    localparam int COMBINATIONS = 3 ** 6;

    initial begin
        // Reset from an unknown state under every combination
        $display("yd_reset_tb: reset from an unknown state, %0d input combinations", COMBINATIONS);
        for (int n = 0; n < COMBINATIONS; n++) begin
            RST_N = 1'b1;
            apply(COMBINATIONS - 1);
            CLK = 1'b0;
            #5;
            if ({WAKE, FAST, ACC_EN, PWR_N} === 4'bxxxx)
                unknown_starts++;
            RST_N = 1'bx;
            #1;
            apply(n);
            #1;
            RST_N = 1'b0;
            #2;
            judge(n, "after reset");
        end

        // Hold reset and move every other input through each combination
        $display("yd_reset_tb: inputs moving under reset");
        RST_N = 1'b0;
        for (int n = 0; n < COMBINATIONS; n++) begin
            apply((n * 97) % COMBINATIONS);
            #2;
            judge((n * 97) % COMBINATIONS, "under reset");
        end

        $display("yd_reset_tb: %0d of %0d resets started from an unknown state", unknown_starts,
                 COMBINATIONS);
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_q_unknowns = %0d", q_unknowns);
        $display("reset_wrong = %0d", wrong);
        $finish;
    end
endmodule
