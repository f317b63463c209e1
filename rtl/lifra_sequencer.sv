// -----------------------------------------------------------------------------
// lifra_sequencer.sv    slot, packet and chopper timing
// -----------------------------------------------------------------------------

module lifra_sequencer (
    input  logic clk,
    input  logic reset_n,
    input  logic chop_enable,
    input  logic compare_high_in,
    input  logic compare_low_in,
    output logic fire_up,
    output logic fire_down,
    output logic chop,
    output logic zero,
    output logic pulse_up,
    output logic pulse_down,
    output logic overload_event
);

    localparam int BURST_WIDTH = 7;
    localparam int BURST_LIMIT = 64;

    logic                   slot;
    logic                   armed;
    logic                   compare_high;
    logic                   compare_low;
    logic                   packet_up;
    logic                   packet_down;
    logic                   last_up;
    logic [BURST_WIDTH-1:0] burst;

    logic even;
    logic start_up;
    logic start_down;
    logic same_sign;

    // Packet decisions
    // The comparators strobe on the rising edge, so their outputs have settled
    // for half a period when a packet decision is taken on the falling edge.
    assign even       = !slot;
    assign start_up   = even && !zero && compare_low_in && !compare_high_in;
    assign start_down = even && !zero && compare_high_in && !compare_low_in;
    assign same_sign  = (start_up && last_up) || (start_down && !last_up);

    assign fire_up        = packet_up;
    assign fire_down      = packet_down;
    assign overload_event = (burst >= BURST_WIDTH'(BURST_LIMIT)) || (compare_high && compare_low);

    // Slots and zeroing
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            slot  <= 1'b0;
            armed <= 1'b0;
            zero  <= 1'b1;
        end else begin
            slot <= !slot;
            if (even) begin
                armed <= 1'b1;
                if (armed)
                    zero <= 1'b0;
            end
        end
    end

    // Comparator registers
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            compare_high <= 1'b0;
            compare_low  <= 1'b0;
        end else begin
            compare_high <= compare_high_in;
            compare_low  <= compare_low_in;
        end
    end

    // Packets
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            packet_up    <= 1'b0;
            packet_down  <= 1'b0;
            pulse_up     <= 1'b0;
            pulse_down   <= 1'b0;
        end else if (even) begin
            packet_up    <= start_up;
            packet_down  <= start_down;
            pulse_up     <= start_up;
            pulse_down   <= start_down;
        end else begin
            pulse_up     <= 1'b0;
            pulse_down   <= 1'b0;
        end
    end

    // Back-to-back packets of one sign
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            burst   <= '0;
            last_up <= 1'b0;
        end else if (even) begin
            if (start_up || start_down) begin
                last_up <= start_up;
                if (same_sign && (packet_up || packet_down)) begin
                    if (burst != '1)
                        burst <= burst + 1'b1;
                end else begin
                    burst <= BURST_WIDTH'(1);
                end
            end else begin
                burst <= '0;
            end
        end
    end

    // Chopper phase
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            chop <= 1'b0;
        else if (!chop_enable)
            chop <= 1'b0;
        else if (!even)
            chop <= !chop;
    end

endmodule
