// yd_macro_model random cycles
`timescale 1ns / 1ps

module yd_random_tb;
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

    int cycles = 10000;
    int seed = 1;
    int state;

    logic [3:0] reference [64];
    logic [3:0] q_want;
    logic       known [64];
    int failures = 0;
    int ready_errors = 0;
    int reads = 0;
    int writes = 0;
    int blocked = 0;
    int idle = 0;
    int mode_changes = 0;
    int standby_periods = 0;
    int standby_left = 0;
    real t_max_ns [2];

    task automatic miss(input string what);
        failures++;
        if (failures <= 20)
            $display("miss: %s at %0t", what, $time);
    endtask

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        state = seed;
        void'($urandom(state));
        t_max_ns[0] = 0.0;
        t_max_ns[1] = 0.0;
        q_want = 4'bxxxx;
        for (int a = 0; a < 64; a++) known[a] = 1'b0;

        // reset in the first low phase
        #0.6 RST_N = 1'b1;
        #2.4;

        for (int k = 0; k < cycles; k++) begin
            int pick;
            logic sleep_now, cen, wen;
            logic [5:0] addr;
            logic [3:0] data;

            // mode pins move just after the falling edge, inputs 0.1 ns later
            if (standby_left > 0) begin
                standby_left--;
                SLEEP = (standby_left > 0);
            end else if ($urandom_range(99) < 2) begin
                standby_left = 1 + $urandom_range(7);
                standby_periods++;
                SLEEP = 1'b1;
            end
            if ($urandom_range(99) < 3) begin
                LL = ~LL;
                mode_changes++;
            end
            sleep_now = SLEEP;

            pick = $urandom_range(99);
            addr = $urandom_range(63);
            data = $urandom_range(15);
            cen = (pick >= 90);
            wen = (pick < 45);
            #0.1;
            CEN = cen;
            WEN = wen;
            A = addr;
            D = data;
            #(LOW_NS - 0.1);

            // access at the rising edge, judged just before the next one
            if (READY !== !sleep_now) ready_errors++;
            CLK = 1'b1;
            if (!cen && sleep_now) begin
                blocked++;
            end else if (!cen && !wen) begin
                reference[addr] = data;
                known[addr] = 1'b1;
                writes++;
            end else if (!cen) begin
                reads++;
                q_want = known[addr] ? reference[addr] : 4'bxxxx;
            end else begin
                idle++;
            end
            #HIGH_NS;
            if (!cen && wen && !sleep_now && known[addr]) begin
                if (dut.t_access_ns > t_max_ns[LL]) t_max_ns[LL] = dut.t_access_ns;
            end
            if (q_want !== 4'bxxxx && Q !== q_want)
                miss($sformatf("cycle %0d Q %b want %b (word %0d, LL %0d, SLEEP %0d)", k, Q, q_want, addr, LL, sleep_now));
            CLK = 1'b0;
        end

        $display("cycles = %0d", cycles);
        $display("seed = %0d", seed);
        $display("reads = %0d", reads);
        $display("writes = %0d", writes);
        $display("blocked = %0d", blocked);
        $display("idle = %0d", idle);
        $display("mode_changes = %0d", mode_changes);
        $display("standby_periods = %0d", standby_periods);
        $display("ready_errors = %0d", ready_errors);
        $display("failures = %0d", failures);
        $display("t_access_fast_max_ns = %.4f", t_max_ns[0]);
        $display("t_access_ll_max_ns = %.4f", t_max_ns[1]);
        $finish;
    end
endmodule
