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
    logic                   packet_up;
    logic                   packet_down;
    logic [BURST_WIDTH-1:0] burst;

    logic even;
    logic start_up;
    logic start_down;
    logic same_sign;
    logic burst_full;

    // Packet decisions
    // The comparators strobe on the rising edge, so their outputs have settled
    // for half a period when a packet decision is taken on the falling edge.
    assign even       = !slot;
    assign start_up   = even && !zero && compare_low_in && !compare_high_in;
    assign start_down = even && !zero && compare_high_in && !compare_low_in;

    // On an even edge the packet registers still hold the slot that ends there.
    assign same_sign  = (start_up && packet_up) || (start_down && packet_down);
    assign burst_full = burst >= BURST_WIDTH'(BURST_LIMIT);

    assign fire_up        = packet_up;
    assign fire_down      = packet_down;
    assign overload_event = burst_full || (compare_high_in && compare_low_in);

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

    // Packets
    // start_up and start_down are low on odd edges, so the pulses last one clock.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            packet_up   <= 1'b0;
            packet_down <= 1'b0;
            pulse_up    <= 1'b0;
            pulse_down  <= 1'b0;
        end else begin
            pulse_up   <= start_up;
            pulse_down <= start_down;
            if (even) begin
                packet_up   <= start_up;
                packet_down <= start_down;
            end
        end
    end

    // Back-to-back packets of one sign
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            burst <= '0;
        else if (even) begin
            if (!(start_up || start_down))
                burst <= '0;
            else if (!same_sign)
                burst <= BURST_WIDTH'(1);
            else if (!burst_full)
                burst <= burst + 1'b1;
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
