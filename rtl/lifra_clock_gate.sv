// -----------------------------------------------------------------------------
// lifra_clock_gate.sv    latch-based gate for falling-edge registers
// -----------------------------------------------------------------------------

module lifra_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    logic enable_latched;

    // The latch is open while clk is high, so the enable cannot change while
    // the gated clock is low and no falling edge is cut short.
    always_latch
        if (clk)
            enable_latched = enable;

    assign gated = clk || !enable_latched;

endmodule
