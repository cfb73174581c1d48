`timescale 1ns / 1ps

module otter_seq_reset_tb;

    localparam real Period = 50.0;
    localparam real Drive  = 10.0;
    localparam real Sample = 40.0;
    localparam int  MaxCycles = 5000;
    localparam int  Shown = 10;
    localparam int  Outputs = 9;

    // every input starts unknown, as at power-up
    logic clk;
    logic rst_n;
    logic start;
    logic row_long;
    logic range;
    logic row_sel, row_rst, row_taper, az, hold_ref, hold_sig, range_hi, busy, valid;

    otter_seq dut (.*);

    // an unknown clock turns into a rising edge when it starts
    logic running = 1'b0;

    always #(Period / 2)
        if (running)
            clk = clk === 1'b1 ? 1'b0 : 1'b1;

    wire [Outputs-1:0] seen = {valid, busy, range_hi, hold_sig, hold_ref, az, row_taper, row_rst, row_sel};
    string names [Outputs] = '{"row_sel", "row_rst", "row_taper", "az", "hold_ref", "hold_sig",
                               "range_hi", "busy", "valid"};

    int checks = 0;
    int unknowns = 0;

    task automatic check(input string where);
        checks++;
        for (int i = 0; i < Outputs; i++) begin
            if ($isunknown(seen[i])) begin
                unknowns++;
                if (unknowns <= Shown)
                    $display("unknown at %0t ps (%s): %s is %b", $time, where, names[i], seen[i]);
            end
        end
    endtask

    // one clock period, read before the next edge
    integer seed = 3;

    task automatic checked_cycle(input string where, input logic toggle = 1'b0);
        @(posedge clk);
        #(Drive);
        if (toggle) begin
            start = $random(seed);
            row_long = $random(seed);
            range = $random(seed);
        end
        #(Sample - Drive);
        check(where);
    endtask

    task automatic known_inputs(input logic start_value, input logic long_value, input logic range_value);
        start = start_value;
        row_long = long_value;
        range = range_value;
    endtask

    task automatic unknown_inputs();
        start = 1'bx;
        row_long = 1'bx;
        range = 1'bx;
    endtask

    initial begin
        // rst_n asserted with no clock and unknown inputs
        #(3 * Period);
        rst_n = 1'b0;
        #1;
        check("reset without a clock");
        #(4 * Period);
        check("reset held without a clock");

        // clock starts under reset while the inputs are unknown, then toggle
        running = 1'b1;
        repeat (4) checked_cycle("reset, inputs unknown");
        repeat (4) checked_cycle("reset, inputs toggling", 1'b1);

        // release with known inputs, idle, then a 5 us row and a 50 us row back to back
        known_inputs(1'b0, 1'b0, 1'b0);
        checked_cycle("reset, inputs known");
        rst_n = 1'b1;
        repeat (5) checked_cycle("idle after reset");
        known_inputs(1'b1, 1'b0, 1'b1);
        repeat (100) checked_cycle("5 us row");
        known_inputs(1'b1, 1'b1, 1'b0);
        repeat (300) checked_cycle("50 us row");

        // rst_n asserted mid-row with the clock running and the inputs unknown
        @(posedge clk);
        #(Drive);
        unknown_inputs();
        rst_n = 1'b0;
        #1;
        check("reset mid-row with a clock");
        #(Sample - Drive - 1);
        check("reset mid-row with a clock");
        repeat (3) checked_cycle("reset, inputs unknown");
        known_inputs(1'b0, 1'b0, 1'b0);
        checked_cycle("reset, inputs known");
        rst_n = 1'b1;
        repeat (5) checked_cycle("idle after reset");

        // rst_n asserted mid-row while the clock is stopped high
        known_inputs(1'b1, 1'b0, 1'b0);
        repeat (40) checked_cycle("5 us row");
        @(posedge clk);
        running = 1'b0;
        #(Drive);
        unknown_inputs();
        rst_n = 1'b0;
        #1;
        check("reset with the clock stopped");
        #(4 * Period);
        check("reset held with the clock stopped");
        known_inputs(1'b0, 1'b0, 1'b0);
        rst_n = 1'b1;
        #(Period);
        check("released with the clock stopped");

        // clock restarts, idle, then a whole 5 us row
        running = 1'b1;
        repeat (5) checked_cycle("idle after reset");
        known_inputs(1'b1, 1'b0, 1'b1);
        checked_cycle("5 us row");
        start = 1'b0;
        repeat (105) checked_cycle("5 us row and idle");

        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    // simulated time bound, in clock periods
    initial begin
        #(MaxCycles * Period);
        $fatal(1, "no end after %0d cycles", MaxCycles);
    end

endmodule
