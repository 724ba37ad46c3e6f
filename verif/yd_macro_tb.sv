// yd_macro sequencer testbench
`timescale 1ns / 1ps

module yd_macro_tb;
    localparam realtime PERIOD = 10.0;
    localparam realtime HALF = PERIOD / 2.0;
    localparam realtime LAUNCH = 0.1;
    localparam int WORDS = 64;

    logic       CLK = 1'b0;
    logic       CEN = 1'b1;
    logic       WEN = 1'b1;
    logic [5:0] A = '0;
    logic [3:0] D = '0;
    logic [3:0] Q;
    logic       SLEEP = 1'b1;
    logic       LL = 1'b0;
    logic       RST_N = 1'b0;
    logic       READY;

    yd_macro_model dut (.*);

    // Sequencer pins inside the model
    wire wake = dut.wake;
    wire fast = dut.fast;
    wire acc_en = dut.acc_en;
    wire wk_rdy = dut.wk_rdy;
    wire rail_rdy = dut.rail_rdy;
    wire iso = dut.iso;
    wire pwr_n = dut.pwr_n;

    int checks = 0;
    int failures = 0;
    int cycles = 0;
    int unsigned seed = 32'd20261224;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40)
                $display("FAIL %0t ns: %s", $realtime, what);
        end
    endtask

    // Draw the next number of a fixed-seed xorshift sequence
    function automatic int unsigned draw();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed;
    endfunction

    // Reference memory and the word that Q must show
    logic [3:0] ref_mem [WORDS];
    bit         ref_valid [WORDS];
    logic [3:0] q_expected;
    bit         q_known = 0;

    // Sequencer state expected from the pins as the latches last saw them
    function automatic logic [2:0] expected_state(input logic rst_n, sleep, ll, wk_ready, rail_ready);
        // {WAKE, FAST, ACC_EN}
        if (rst_n !== 1'b1 || sleep !== 1'b0)
            return 3'b000;
        if (ll === 1'b1)
            return {2'b00, rail_ready === 1'b1};
        return {rail_ready === 1'b1, wk_ready === 1'b1, rail_ready === 1'b1};
    endfunction

    // {ISO, PWR_N} expected from the same pins and the rail
    function automatic logic [1:0] expected_power(input logic rst_n, sleep, rail_ready);
        if (rst_n !== 1'b1 || sleep !== 1'b0)
            return 2'b11;
        return {rail_ready !== 1'b1, 1'b0};
    endfunction

    // Clock, 50% duty
    always #(HALF) CLK = ~CLK;

    // Check the latched state and the memory at each rising edge
    logic [2:0] state_at_edge;
    always @(posedge CLK) begin
        logic [5:0] address;
        logic [3:0] data;
        bit         taken;

        cycles++;
        state_at_edge = expected_state(RST_N, SLEEP, LL, wk_rdy, rail_rdy);
        check({wake, fast, acc_en} === state_at_edge,
              $sformatf("state %b at the rising edge, expected %b (RST_N %b SLEEP %b LL %b WK_RDY %b RAIL_RDY %b)",
                        {wake, fast, acc_en}, state_at_edge, RST_N, SLEEP, LL, wk_rdy, rail_rdy));
        check({iso, pwr_n} === expected_power(RST_N, SLEEP, rail_rdy),
              $sformatf("ISO, PWR_N %b at the rising edge, expected %b", {iso, pwr_n},
                        expected_power(RST_N, SLEEP, rail_rdy)));
        check(READY === acc_en, "READY differs from ACC_EN");

        address = A;
        data = D;
        taken = (state_at_edge[0] === 1'b1) && (CEN === 1'b0);
        if (taken && WEN === 1'b0) begin
            ref_mem[address] = data;
            ref_valid[address] = 1;
        end else if (taken && WEN === 1'b1) begin
            if (ref_valid[address]) begin
                q_expected = ref_mem[address];
                q_known = 1;
            end else begin
                q_known = 0;
            end
        end
    end

    // Check Q just before the falling edge, when every read has finished
    always @(posedge CLK) begin
        #(HALF - 0.1);
        if (q_known)
            check(Q === q_expected, $sformatf("Q %b, expected %b", Q, q_expected));
    end

    // Latched outputs change only while CLK is low, except when reset sets them
    always @(fast or acc_en or pwr_n) begin
        if (CLK === 1'b1)
            check(RST_N === 1'b0 && {fast, acc_en, pwr_n} === 3'b001,
                  $sformatf("FAST, ACC_EN, PWR_N moved to %b while CLK was high", {fast, acc_en, pwr_n}));
    end

    // WAKE and ISO also follow RAIL_RDY, which may arrive in either phase
    realtime rail_edge_ns = -1.0;
    always @(rail_rdy) rail_edge_ns = $realtime;

    always @(wake or iso) begin
        realtime moved_ns;
        moved_ns = $realtime;
        if (CLK === 1'b1 && RST_N !== 1'b0) begin
            #0.0005;
            check(rail_edge_ns == moved_ns,
                  $sformatf("WAKE, ISO moved to %b while CLK was high, not with RAIL_RDY", {wake, iso}));
        end
    end

    // Power order: isolation covers an open header, WAKE stays low under isolation and
    // rises only on the rail, and ACC_EN is high only with the header closed and ISO low
    always @(iso or pwr_n or wake or acc_en or rail_rdy) begin
        #0.001;
        check(!(pwr_n === 1'b1 && iso !== 1'b1), "PWR_N high with ISO not high");
        check(!(iso === 1'b1 && wake !== 1'b0), "WAKE not low while ISO is high");
        check(!(acc_en === 1'b1 && (pwr_n !== 1'b0 || iso !== 1'b0)),
              $sformatf("ACC_EN %b with PWR_N %b and ISO %b", acc_en, pwr_n, iso));
    end

    always @(posedge wake)
        check(rail_rdy === 1'b1, "WAKE rose while RAIL_RDY was low");

    // FAST is granted only with WAKE and with WK up at the far end
    always @(fast or wake or wk_rdy) begin
        #0.001;
        if (fast === 1'b1)
            check(wake === 1'b1 && wk_rdy === 1'b1,
                  $sformatf("FAST high with WAKE %b and WK_RDY %b", wake, wk_rdy));
    end

    // FAST follows a wake within FAST_CYCLES rising edges while fast mode holds, counted
    // from the rise of WAKE, which comes with RAIL_RDY (doc/sequencer.md): the detector
    // reports within a cycle, and the FAST latch takes WK_RDY in the low phase where it
    // arrives or in the next one.
    localparam int FAST_CYCLES = 2;
    int waiting_for_fast = 0;
    int longest_wait = 0;
    always @(posedge CLK) begin
        if (wake === 1'b1) begin
            waiting_for_fast = (fast === 1'b1) ? 0 : waiting_for_fast + 1;
            if (waiting_for_fast > longest_wait)
                longest_wait = waiting_for_fast;
            check(waiting_for_fast <= FAST_CYCLES,
                  $sformatf("FAST still low %0d rising edges after WAKE rose (WK_RDY %b)",
                            waiting_for_fast, wk_rdy));
        end else begin
            waiting_for_fast = 0;
        end
    end

    // Outputs follow the pins while the latches are open and nothing is moving
    always @(negedge CLK) begin
        #(HALF - 0.3);
        if (CLK === 1'b0)
            check({wake, fast, acc_en} === expected_state(RST_N, SLEEP, LL, wk_rdy, rail_rdy),
                  $sformatf("state %b late in the low phase, expected %b",
                            {wake, fast, acc_en}, expected_state(RST_N, SLEEP, LL, wk_rdy, rail_rdy)));
    end

    // Drive one access, launched just after the rising edge
    task automatic access(input bit enable, input bit write, input logic [5:0] address,
                          input logic [3:0] data);
        @(posedge CLK);
        #(LAUNCH);
        CEN = !enable;
        WEN = !write;
        A = address;
        D = data;
    endtask

    // Change the mode pins at a time within the coming cycle (0 is the rising edge)
    task automatic set_mode_at(input realtime offset, input logic rst_n, sleep, ll);
        fork
            begin
                #(offset);
                RST_N = rst_n;
                SLEEP = sleep;
                LL = ll;
            end
        join_none
    endtask

    // Fill the memory in fast mode with a pattern of its own
    task automatic fill(input int salt);
        for (int w = 0; w < WORDS; w++)
            access(1, 1, w[5:0], 4'(w * 7 + salt));
    endtask

    // Write a fresh word, then read it and a neighbour back
    task automatic exercise();
        logic [5:0] address;
        logic [3:0] data;

        address = 6'(draw() % WORDS);
        data = 4'(draw());
        access(1, 1, address, data);
        access(1, 0, address, 4'h0);
        access(1, 0, address ^ 6'd1, 4'h0);
        access(0, 1, address, ~data);
    endtask

    // Idle cycles with the clock running
    task automatic idle(input int count);
        access(0, 0, 6'd0, 4'h0);
        repeat (count - 1)
            access(0, 0, 6'd0, 4'h0);
    endtask

    logic [2:0] states [8];
    realtime    offsets [2];

    initial begin
        $display("yd_macro_tb: reset, then fast mode");
        for (int i = 0; i < WORDS; i++)
            ref_valid[i] = 0;
        #(3.0);
        RST_N = 1'b0;
        idle(2);
        set_mode_at(2.0, 1'b1, 1'b0, 1'b0);
        idle(3);
        fill(0);

        // Every ordered pair of (RST_N, SLEEP, LL) states, the change in either phase
        $display("yd_macro_tb: every pair of mode states, changed in either phase");
        for (int s = 0; s < 8; s++)
            states[s] = 3'(s);
        offsets[0] = 2.3;
        offsets[1] = 7.7;
        for (int p = 0; p < 2; p++) begin
            for (int from = 0; from < 8; from++) begin
                for (int to = 0; to < 8; to++) begin
                    set_mode_at(offsets[p], states[from][2], states[from][1], states[from][0]);
                    exercise();
                    set_mode_at(offsets[p], states[to][2], states[to][1], states[to][0]);
                    exercise();
                    exercise();
                end
            end
        end

        // Accesses under SLEEP and reset are ignored: no write lands and Q holds
        $display("yd_macro_tb: accesses under SLEEP and reset");
        set_mode_at(2.0, 1'b1, 1'b0, 1'b0);
        idle(3);
        fill(5);
        access(1, 0, 6'd9, 4'h0);
        set_mode_at(7.5, 1'b1, 1'b1, 1'b0);
        idle(2);
        for (int w = 0; w < WORDS; w++)
            access(1, 1, w[5:0], ~4'(w * 7 + 5));
        for (int w = 0; w < 8; w++)
            access(1, 0, w[5:0], 4'h0);
        set_mode_at(7.5, 1'b0, 1'b0, 1'b0);
        idle(2);
        for (int w = 0; w < 8; w++)
            access(1, 1, w[5:0], 4'hf);
        set_mode_at(2.0, 1'b1, 1'b0, 1'b0);
        idle(3);
        for (int w = 0; w < WORDS; w++)
            access(1, 0, w[5:0], 4'h0);

        // A read launched after a release at any point of the cycle returns the right word
        $display("yd_macro_tb: release from SLEEP at every 0.5 ns of the cycle");
        for (int step = 1; step < 20; step++) begin
            set_mode_at(4.0, 1'b1, 1'b1, 1'b0);
            idle(3);
            set_mode_at(0.5 * step, 1'b1, 1'b0, 1'b0);
            access(1, 0, 6'(step), 4'h0);
            access(1, 0, 6'(step + 20), 4'h0);
            access(1, 1, 6'(step), 4'(step));
            access(1, 0, 6'(step), 4'h0);
        end

        // Release into low-leakage mode and switch modes at every 0.5 ns of the cycle
        $display("yd_macro_tb: mode changes at every 0.5 ns of the cycle");
        for (int step = 1; step < 20; step++) begin
            set_mode_at(0.5 * step, 1'b1, 1'b0, step % 2);
            access(1, 0, 6'(step + 30), 4'h0);
            access(1, 1, 6'(step + 40), ~4'(step));
            access(1, 0, 6'(step + 40), 4'h0);
        end

        // Random pins, each changed at a random time in the cycle
        $display("yd_macro_tb: random accesses and mode changes");
        for (int n = 0; n < 600; n++) begin
            int unsigned pick;
            realtime offset;
            pick = draw() % 16;
            offset = 0.25 + (draw() % 95) * 0.1;
            if (pick == 0)
                set_mode_at(offset, 1'b0, 1'(draw()), 1'(draw()));
            else if (pick < 4)
                set_mode_at(offset, 1'b1, 1'(draw()), 1'(draw()));
            else if (pick < 6)
                set_mode_at(offset, 1'b1, 1'b0, 1'b0);
            access(draw() % 4 != 0, 1'(draw()), 6'(draw()), 4'(draw()));
        end

        idle(2);
        $display("yd_macro_tb: %0d cycles", cycles);
        $display("yd_macro_tb: FAST rose by the rising edge %0d after WAKE at the latest", longest_wait);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
