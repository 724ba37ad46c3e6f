// yd_seq sleep/wake sequencer
module yd_seq (
    input  logic CLK,
    input  logic SLEEP,
    input  logic LL,
    input  logic RST_N,
    input  logic WK_RDY,
    input  logic RAIL_RDY,
    output logic WAKE,
    output logic FAST,
    output logic ACC_EN,
    output logic READY,
    output logic ISO,
    output logic PWR_N
);
    logic stby_q;
    logic acc_q;
    logic wake_q;
    logic fast_q;

    // RST_N reaches the latches through a delay cell that synthesis puts on reset_n
    // (flow/synth.tcl), so a release just after the rising edge meets their removal time.
    logic reset_n;
    assign reset_n = RST_N;

    // State latches are open only while CLK is low, when no word line, sense enable or
    // write drive is up, so a pin change never reaches an access under way.
    //
    // The access enable also waits for RAIL_RDY, so an edge that comes before the switched
    // rail is up takes no access and READY stays low. RAIL_RDY can reach this latch near its
    // closing edge when SLEEP falls shortly before an edge, so the first access after a
    // standby waits for READY.
    //
    // FAST also waits for WK_RDY, the detector at the far end of the WK trunk. An access
    // launched before the detector reports takes the low-leakage sense timing, which reads
    // right whatever the state of WK; FAST then rises in the next low phase.
    always_latch begin
        if (!reset_n) begin
            stby_q = 1'b1;
            acc_q  = 1'b0;
            wake_q = 1'b0;
            fast_q = 1'b0;
        end else if (!CLK) begin
            stby_q = SLEEP;
            acc_q  = !SLEEP && RAIL_RDY;
            wake_q = !SLEEP && !LL;
            fast_q = !SLEEP && !LL && WK_RDY;
        end
    end

    // Standby opens the header and isolates the switched periphery at once. Leaving it,
    // isolation, WAKE and the access enable wait for RAIL_RDY.
    assign ACC_EN = acc_q;
    assign READY  = acc_q;
    assign PWR_N  = stby_q;
    assign ISO    = stby_q || !RAIL_RDY;
    assign WAKE   = wake_q && RAIL_RDY;
    assign FAST   = fast_q;
endmodule
