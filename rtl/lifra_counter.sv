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

    localparam logic signed [11:0] COUNT_MAX = 12'sd2047;
    localparam logic signed [11:0] COUNT_MIN = -12'sd2048;

    logic        [2:0]  sample_sync;
    logic signed [11:0] count;
    logic               overflow_seen;
    logic               overload_seen;

    logic               capture;
    logic               step_up;
    logic               step_down;
    logic signed [11:0] count_start;

    assign capture   = sample_sync[1] && !sample_sync[2];
    assign step_up   = pulse_up && !pulse_down;
    assign step_down = pulse_down && !pulse_up;

    // A capture restarts the count with this cycle's pulse, so none is lost.
    assign count_start = step_up ? 12'sd1 : (step_down ? -12'sd1 : 12'sd0);

    // SAMPLE synchroniser
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            sample_sync <= '0;
        else
            sample_sync <= {sample_sync[1:0], sample};
    end

    // Count and capture
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count         <= '0;
            overflow_seen <= 1'b0;
            overload_seen <= 1'b0;
            count_out     <= '0;
            overflow      <= 1'b0;
            overload      <= 1'b0;
        end else if (capture) begin
            count_out     <= count;
            overflow      <= overflow_seen;
            overload      <= overload_seen;
            count         <= count_start;
            overflow_seen <= 1'b0;
            overload_seen <= overload_event;
        end else begin
            if (step_up) begin
                if (count == COUNT_MAX)
                    overflow_seen <= 1'b1;
                else
                    count <= count + 12'sd1;
            end else if (step_down) begin
                if (count == COUNT_MIN)
                    overflow_seen <= 1'b1;
                else
                    count <= count - 12'sd1;
            end
            if (overload_event)
                overload_seen <= 1'b1;
        end
    end

endmodule
