`timescale 1ns / 1ps

module otter_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic row_long,
    input  logic range,
    output logic row_sel,
    output logic row_rst,
    output logic row_taper,
    output logic az,
    output logic hold_ref,
    output logic hold_sig,
    output logic range_hi,
    output logic busy,
    output logic valid
);

    // phase edges of a 5 us row in 20 MHz cycles
    // az opens nine cycles before hold_ref, at least 4.6 time constants of the high range's closed loop,
    // so that the charge frozen by az reaches out_ref as fully as out_sig. The column may still settle
    // after az opens, because the read takes it from hold_ref to hold_sig.
    localparam int unsigned RefTrack   = 6;
    localparam int unsigned AzOpen     = 4;
    localparam int unsigned RefOpen    = 13;
    localparam int unsigned ResetStart = 14;
    localparam int unsigned FastTaper  = 20;
    localparam int unsigned SlowTaper  = 24;
    localparam int unsigned ResetEnd   = 76;
    localparam int unsigned SigOpen    = 96;
    localparam int unsigned ValidDelay = 2;
    localparam int unsigned Deselect   = 98;
    localparam int unsigned DeselectLength = 2;

    logic [9:0] count, count_next;
    logic       active, active_next;
    logic       long_row, long_next;
    logic       range_next;
    logic       last_cycle;
    logic       row_start;

    // row_long stretches every edge ten times but keeps the deselect at two cycles
    function automatic logic [9:0] edge_at(input int unsigned cycle, input logic stretch);
        edge_at = stretch ? 10'(cycle * 10) : 10'(cycle);
    endfunction

    assign last_cycle = count == edge_at(Deselect, long_row) + 10'(DeselectLength - 1);

    // range and row length are sampled only when a row starts
    always_comb begin
        active_next = active;
        count_next  = count;
        long_next   = long_row;
        range_next  = range_hi;
        row_start   = 1'b0;
        if (!active || last_cycle) begin
            if (start) begin
                active_next = 1'b1;
                count_next  = '0;
                long_next   = row_long;
                range_next  = range;
                row_start   = 1'b1;
            end else begin
                active_next = 1'b0;
            end
        end else begin
            count_next = count + 10'd1;
        end
    end

    // outputs are registered from the next count, so every line is a flop output
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active    <= 1'b0;
            count     <= '0;
            long_row  <= 1'b0;
            range_hi  <= 1'b0;
            row_sel   <= 1'b0;
            row_rst   <= 1'b0;
            row_taper <= 1'b0;
            az        <= 1'b1;
            hold_ref  <= 1'b0;
            hold_sig  <= 1'b0;
            valid     <= 1'b0;
        end else begin
            active    <= active_next;
            count     <= count_next;
            long_row  <= long_next;
            range_hi  <= range_next;
            row_sel   <= active_next && count_next < edge_at(Deselect, long_next);
            row_rst   <= active_next && count_next >= edge_at(ResetStart, long_next)
                                     && count_next <  edge_at(SlowTaper, long_next);
            row_taper <= active_next && count_next >= edge_at(FastTaper, long_next)
                                     && count_next <  edge_at(ResetEnd, long_next);
            az        <= !active_next || count_next < edge_at(AzOpen, long_next);
            // hold_ref opens a cycle before hold_sig connects its stale capacitor to the amplifier,
            // because a level shifter opens its switch about 13 ns after the clock edge
            hold_ref  <= active_next && count_next >= edge_at(RefTrack, long_next)
                                     && count_next <  edge_at(RefOpen, long_next);
            hold_sig  <= active_next && count_next >= edge_at(ResetStart, long_next)
                                     && count_next <  edge_at(SigOpen, long_next);

            // a row started from idle drops valid at once, a row that follows keeps it until hold_ref tracks
            if (row_start && !active)
                valid <= 1'b0;
            // valid waits two cycles after hold_sig opens, while the hold followers settle to 0.1 mV
            else if (active_next && count_next == edge_at(SigOpen, long_next) + 10'(ValidDelay))
                valid <= 1'b1;
            else if (active_next && count_next == edge_at(RefTrack, long_next))
                valid <= 1'b0;
        end
    end

    assign busy = active;

endmodule
