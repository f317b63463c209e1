// -----------------------------------------------------------------------------
// lifra_counter.sv    signed packet count with SAMPLE capture
// -----------------------------------------------------------------------------

module lifra_counter (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        sample,
    input  logic        pulse_up,
    input  logic        pulse_down,
    input  logic        overload_event,
    output logic [11:0] count_out,
    output logic        overflow,
    output logic        overload
);

    localparam int WIDTH = 12;

    logic [2:0]       sample_sync;
    logic [WIDTH-1:0] count;
    logic             overflow_seen;
    logic             overload_seen;

    logic             capture;
    logic             step;
    logic             down;
    logic [WIDTH-1:0] propagate;
    logic [WIDTH-1:0] toggle;
    logic             saturated;
    logic             count_clk;
    logic             capture_clk;

    assign capture = sample_sync[1] && !sample_sync[2];
    assign step    = pulse_up ^ pulse_down;
    assign down    = pulse_down;

    // Up/down carry chain
    // Counting up, a bit toggles when every bit below it is 1; counting down,
    // when every bit below it is 0. A toggle of the sign bit away from the
    // count's own sign would wrap, so the count saturates instead.
    assign propagate = count ^ {WIDTH{down}};

    always_comb begin
        toggle[0] = 1'b1;
        for (int index = 1; index < WIDTH; index++)
            toggle[index] = toggle[index-1] && propagate[index-1];
    end

    assign saturated = toggle[WIDTH-1] && !propagate[WIDTH-1];

    // Gated clocks
    // The count is clocked only on a step or a capture, and the outputs only on
    // a capture, so most registers hold without a feedback multiplexer.
    lifra_clock_gate count_gate (
        .clk, .enable(capture || (step && !saturated)), .gated(count_clk)
    );

    lifra_clock_gate capture_gate (
        .clk, .enable(capture), .gated(capture_clk)
    );

    // SAMPLE synchroniser and flags
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sample_sync   <= '0;
            overflow_seen <= 1'b0;
            overload_seen <= 1'b0;
        end else begin
            sample_sync   <= {sample_sync[1:0], sample};
            overflow_seen <= !capture && (overflow_seen || (step && saturated));
            overload_seen <= overload_event || (!capture && overload_seen);
        end
    end

    // Count
    // A capture restarts the count with this cycle's pulse, so none is lost.
    always_ff @(negedge count_clk or negedge reset_n) begin
        if (!reset_n)
            count <= '0;
        else if (capture)
            count <= {{(WIDTH-1){step && down}}, step};
        else
            count <= count ^ toggle;
    end

    // Captured outputs
    always_ff @(negedge capture_clk or negedge reset_n) begin
        if (!reset_n) begin
            count_out <= '0;
            overflow  <= 1'b0;
            overload  <= 1'b0;
        end else begin
            count_out <= count;
            overflow  <= overflow_seen;
            overload  <= overload_seen;
        end
    end

endmodule
