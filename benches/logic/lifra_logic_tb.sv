// -----------------------------------------------------------------------------
// lifra_logic_tb.sv    self-checking bench of sequencer and counter
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module lifra_logic_tb;

    localparam real PERIOD_NS  = 1000.0;
    localparam real CI         = 20e-12;
    localparam real RESISTANCE = 500e3;
    localparam real VREF       = 0.5;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        chop_enable = 1'b1;
    logic        sample = 1'b0;
    logic        compare_high = 1'b0;
    logic        compare_low = 1'b0;
    logic        fire_up, fire_down, chop, zero, pulse_up, pulse_down, overload_event;
    logic [11:0] count_out;
    logic        overflow, overload;

    // Icarus's $isunknown misreads a concatenation, so the outputs are
    // gathered in one vector first.
    logic [22:0] outputs;
    assign outputs = {fire_up, fire_down, chop, zero, pulse_up, pulse_down,
                      overload_event, count_out, overflow, overload};

    real    vin = 0.0;
    real    out = 0.9;
    integer failures = 0;
    integer unknown_outputs = 0;
    integer pulses = 0;
    integer edge_index = 0;

    // step_at[k] is the pulse that the counter takes at falling edge k
    integer step_at [0:40000];

    lifra_sequencer sequencer (
        .clk, .reset_n, .chop_enable,
        .compare_high_in(compare_high), .compare_low_in(compare_low),
        .fire_up, .fire_down, .chop, .zero, .pulse_up, .pulse_down, .overload_event
    );

    lifra_counter counter (
        .clk, .reset_n, .sample, .pulse_up, .pulse_down, .overload_event,
        .count_out, .overflow, .overload
    );

    always #(PERIOD_NS / 2) clk = !clk;

    // -------------------------------------------------------------------------
    // Integrator and comparators
    // -------------------------------------------------------------------------
    // OUT moves by the input current and the packet current, and the
    // comparators strobe on the rising edge as the transistor ones do.
    always #1 begin
        if (zero)
            out = 0.9;
        else
            out = out + (-vin + (fire_up ? VREF : 0.0) - (fire_down ? VREF : 0.0))
                        / RESISTANCE * 1e-9 / CI;
    end

    always @(posedge clk) begin
        compare_high <= out > 1.1;
        compare_low  <= out < 0.7;
    end

    // -------------------------------------------------------------------------
    // Checks at every falling edge
    // -------------------------------------------------------------------------
    logic last_fire_up = 1'b0, last_fire_down = 1'b0, last_chop = 1'b0;
    integer packet_age = 0;
    integer chop_toggles = 0;
    integer release_edge = -1;

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= 20)
            $display("FAIL at %0t: %s", $time, message);
    endtask

    always @(negedge clk) begin
        #100;
        edge_index = edge_index + 1;
        if ($isunknown(outputs)) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs <= 5)
                $display("UNKNOWN at %0t: %b", $time, outputs);
        end

        if (reset_n && release_edge >= 0) begin
            // packets change only on even edges after release
            if ((fire_up != last_fire_up || fire_down != last_fire_down)
                && ((edge_index - release_edge) % 2 != 0))
                fail("packet edge on an odd clock edge");
            if (chop != last_chop && ((edge_index - release_edge) % 2 != 1))
                fail("chopper toggled on an even clock edge");
            if (fire_up && fire_down)
                fail("both packets fire");
            if ((fire_up || fire_down) && zero)
                fail("packet while ZERO is closed");
            if (zero && (edge_index - release_edge) > 2)
                fail("ZERO closed after its slot");
            if (!zero && (edge_index - release_edge) < 2)
                fail("ZERO opened before the end of its slot");
        end

        // every packet spans one chopper toggle
        if (fire_up || fire_down) begin
            if (packet_age == 0 || (fire_up != last_fire_up) || (fire_down != last_fire_down))
                packet_age = 1;
            else
                packet_age = packet_age + 1;
            if (packet_age == 2 && chop_enable && chop == last_chop)
                fail("packet did not span a chopper toggle");
            if (packet_age == 3)
                packet_age = 1;
        end else begin
            packet_age = 0;
        end

        if (pulse_up)
            pulses = pulses + 1;
        if (pulse_down)
            pulses = pulses - 1;
        step_at[edge_index + 1] = pulse_up - pulse_down;

        last_fire_up   = fire_up;
        last_fire_down = fire_down;
        last_chop      = chop;
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    task automatic take_sample(output integer value, output logic flag_overflow,
                               output logic flag_overload);
        @(posedge clk);
        #200 sample = 1'b1;
        repeat (4) @(negedge clk);
        #200 sample = 1'b0;
        value = $signed(count_out);
        flag_overflow = overflow;
        flag_overload = overload;
    endtask

    task automatic reset_converter(input real level);
        reset_n = 1'b0;
        vin = level;
        repeat (3) @(negedge clk);
        if ($isunknown(outputs))
            unknown_outputs = unknown_outputs + 1;
        @(posedge clk);
        #200 reset_n = 1'b1;
        release_edge = edge_index + 1;
    endtask

    task automatic window(input real level, input integer clocks, input integer settle);
        integer value, start_pulses, expected;
        logic   flag_overflow, flag_overload;
        real    ideal;
        reset_converter(level);
        repeat (settle) @(negedge clk);
        take_sample(value, flag_overflow, flag_overload);
        start_pulses = pulses;
        repeat (clocks - 4) @(negedge clk);
        take_sample(value, flag_overflow, flag_overload);
        expected = pulses - start_pulses;
        ideal = clocks * level / (2.0 * VREF);
        if (expected > 2047 || expected < -2048) begin
            if (!flag_overflow)
                fail($sformatf("vin %f: OVERFLOW low after %0d pulses", level, expected));
            if (value != (expected > 0 ? 2047 : -2048))
                fail($sformatf("vin %f: saturated count %0d", level, value));
        end else begin
            if (flag_overflow)
                fail($sformatf("vin %f: OVERFLOW high", level));
            if (value < expected - 1 || value > expected + 1)
                fail($sformatf("vin %f: count %0d against %0d pulses", level, value, expected));
            if (value < ideal - 2.0 || value > ideal + 2.0)
                fail($sformatf("vin %f: count %0d against ideal %f", level, value, ideal));
        end
        if (flag_overload != (level > 0.49 || level < -0.49))
            fail($sformatf("vin %f: OVERLOAD %b", level, flag_overload));
        $display("vin = %f count = %0d pulses = %0d overflow = %b overload = %b",
                 level, value, expected, flag_overflow, flag_overload);
    endtask

    // Captures compared exactly
    // Each capture edge must hand over every pulse taken since the previous
    // one, and the pulse on the capture cycle itself starts the next count.
    integer restarts_up = 0;
    integer restarts_down = 0;

    task automatic exact_captures(input real level, input integer captures);
        integer index, spacing, rise_edge, capture_edge, last_capture, expected, cycle;
        reset_converter(level);
        last_capture = release_edge;
        for (cycle = 0; cycle <= release_edge; cycle++)
            step_at[cycle] = 0;
        repeat (40) @(negedge clk);
        for (index = 0; index < captures; index++) begin
            spacing = 5 + (index * 7) % 13;
            repeat (spacing) @(negedge clk);
            @(posedge clk);
            #200 sample = 1'b1;
            rise_edge = edge_index;
            capture_edge = rise_edge + 3;
            wait (edge_index == capture_edge);
            #10 sample = 1'b0;
            expected = 0;
            for (cycle = last_capture; cycle < capture_edge; cycle++)
                expected = expected + step_at[cycle];
            if ($signed(count_out) != expected)
                fail($sformatf("vin %f: capture at edge %0d reads %0d, pulses %0d",
                               level, capture_edge, $signed(count_out), expected));
            if (step_at[capture_edge] > 0)
                restarts_up = restarts_up + 1;
            if (step_at[capture_edge] < 0)
                restarts_down = restarts_down + 1;
            last_capture = capture_edge;
        end
    endtask

    initial begin
        exact_captures( 0.45, 40);
        exact_captures(-0.45, 40);
        exact_captures( 0.25, 20);
        exact_captures(-0.25, 20);
        if (restarts_up == 0 || restarts_down == 0)
            fail($sformatf("captures on pulse cycles: %0d up, %0d down", restarts_up, restarts_down));
        $display("captures on pulse cycles: %0d up, %0d down", restarts_up, restarts_down);
        window( 0.25,  256, 32);
        window(-0.25,  256, 32);
        window( 0.1,   256, 32);
        window(-0.0625, 256, 32);
        window( 0.45,  256, 32);
        window(-0.45,  256, 32);
        window( 0.475, 256, 32);
        window(-0.475, 256, 32);
        window( 0.5,   256, 32);
        window( 0.45, 5000, 32);
        window(-0.45, 5000, 32);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
