// yd_seq - sleep/wake sequencer of the yellow-doze macro.
//
// Drives the sleep gates (WAKE, to the WK driver), the sense-enable tap select (FAST) and
// the access enable (ACC_EN, also the READY pin) from the SLEEP and LL pins:
//
//   RST_N = 0          : WAKE 0, FAST 0, ACC_EN 0
//   SLEEP = 1          : standby  - WAKE 0, FAST 0, ACC_EN 0 (CEN ignored, bitlines precharged)
//   SLEEP = 0, LL = 1  : low-leakage mode - WAKE 0, FAST 0, ACC_EN 1
//   SLEEP = 0, LL = 0  : fast mode - WAKE 1, FAST 1, ACC_EN 1
//
// The state is held in latches that are transparent while CLK is low, when no word line,
// sense enable or write drive is up, and hold while CLK is high. A change of SLEEP or LL
// therefore takes effect inside the low phase, never during an access; WAKE and FAST
// change together, after SAE has fallen with CLK. A release during the low phase raises
// WAKE at once, so the WK net settles before the next rising edge (the datasheet's wake
// setup time) and that edge's read already runs in fast mode.
module yd_seq (
    input  logic CLK,     // macro clock; access while high
    input  logic SLEEP,   // standby request
    input  logic LL,      // 1 = low-leakage mode, 0 = fast mode
    input  logic RST_N,   // asynchronous reset, active low
    output logic WAKE,    // sleep gates on (to the WK driver)
    output logic FAST,    // fast sense-enable tap
    output logic ACC_EN,  // accesses are taken
    output logic READY    // pin copy of ACC_EN
);
    logic acc_q;
    logic fast_q;

    always_latch begin
        if (!RST_N) begin
            acc_q  = 1'b0;
            fast_q = 1'b0;
        end else if (!CLK) begin
            acc_q  = !SLEEP;
            fast_q = !SLEEP && !LL;
        end
    end

    assign ACC_EN = acc_q;
    assign READY  = acc_q;
    assign WAKE   = fast_q;
    assign FAST   = fast_q;
endmodule
