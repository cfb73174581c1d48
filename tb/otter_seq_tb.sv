`timescale 1ns / 1ps

module otter_seq_tb;

    localparam real Period = 50.0;
    localparam real Drive  = 10.0;
    localparam real Sample = 40.0;
    localparam int  MaxCycles = 10000;
    localparam int  Shown = 10;
    localparam int  Outputs = 9;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic row_long = 1'b0;
    logic range = 1'b0;
    logic row_sel, row_rst, row_taper, az, hold_ref, hold_sig, range_hi, busy, valid;

    otter_seq dut (.*);

    always #(Period / 2) clk = ~clk;

    wire [Outputs-1:0] seen = {valid, busy, range_hi, hold_sig, hold_ref, az, row_taper, row_rst, row_sel};
    string names [Outputs] = '{"row_sel", "row_rst", "row_taper", "az", "hold_ref", "hold_sig",
                               "range_hi", "busy", "valid"};

    // reference model, written from the datasheet's row timing
    logic in_row = 1'b0;
    int   cycle = 0;
    logic long_row = 1'b0;
    logic high_range = 1'b0;
    logic valid_level = 1'b0;

    // a 5 us row cycle moved to its place in the current row
    function automatic int at(input int short_cycle);
        return long_row ? 10 * short_cycle : short_cycle;
    endfunction

    function automatic logic during(input int from, input int to);
        return in_row && cycle >= at(from) && cycle < at(to);
    endfunction

    // the deselect keeps two cycles in either row
    function automatic int deselect();
        return at(98);
    endfunction

    function automatic int row_cycles();
        return deselect() + 2;
    endfunction

    function automatic logic last_cycle();
        return in_row && cycle == row_cycles() - 1;
    endfunction

    // expected outputs, in the order of seen
    function automatic logic [Outputs-1:0] expected();
        logic [Outputs-1:0] value;
        value[0] = in_row && cycle < deselect();
        value[1] = during(14, 24);
        value[2] = during(20, 76);
        value[3] = !in_row || cycle < at(4);
        value[4] = during(6, 13);
        value[5] = during(14, 96);
        value[6] = high_range;
        value[7] = in_row;
        value[8] = valid_level;
        return value;
    endfunction

    // stimulus bins
    int rows [2][2][2];
    int withdrawn [2];
    int ignored_starts = 0;
    int changed_inputs = 0;
    int row_resets [2];
    int idle_resets = 0;
    int idle_valid = 0;

    task automatic model_reset();
        in_row = 1'b0;
        valid_level = 1'b0;
        high_range = 1'b0;
    endtask

    task automatic model_clock();
        if (in_row && !last_cycle()) begin
            if (start)
                ignored_starts++;
            if (row_long != long_row || range != high_range)
                changed_inputs++;
            cycle++;
        end else if (start) begin
            rows[row_long][range][in_row]++;
            if (!in_row)
                valid_level = 1'b0;
            in_row = 1'b1;
            cycle = 0;
            long_row = row_long;
            high_range = range;
        end else begin
            if (in_row)
                withdrawn[long_row]++;
            in_row = 1'b0;
        end

        if (in_row && cycle == at(6))
            valid_level = 1'b0;
        if (in_row && cycle == at(96) + 2)
            valid_level = 1'b1;
        if (!in_row && valid_level)
            idle_valid++;
    endtask

    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (!rst_n)
            model_reset();
        else
            model_clock();
    end

    always @(negedge rst_n) begin
        if (in_row)
            row_resets[long_row]++;
        else if (valid_level)
            idle_resets++;
        model_reset();
    end

    // compare every output once a cycle, before the next edge
    int failures = 0;

    always @(posedge clk) begin
        logic [Outputs-1:0] want;
        string where;
        #(Sample);
        want = expected();
        if (!rst_n)
            where = "in reset";
        else if (in_row)
            where = $sformatf("row cycle %0d", cycle);
        else
            where = "idle";
        for (int i = 0; i < Outputs; i++) begin
            if (seen[i] !== want[i]) begin
                failures++;
                if (failures <= Shown)
                    $display("mismatch at cycle %0d (%s): %s expected %b seen %b", cycles, where, names[i],
                             want[i], seen[i]);
            end
        end
    end

    // stimulus
    integer seed = 1;
    logic scramble = 1'b0;

    // row_long and range wander between row starts, and start pulses where a row ignores it
    task automatic next_cycle();
        @(posedge clk);
        #(Drive);
        if (scramble) begin
            row_long = $random(seed);
            range = $random(seed);
            if (in_row && !last_cycle())
                start = $random(seed);
        end
    endtask

    task automatic begin_row(input logic long_value, input logic range_value);
        start = 1'b1;
        row_long = long_value;
        range = range_value;
        next_cycle();
    endtask

    task automatic to_last_cycle();
        while (!last_cycle())
            next_cycle();
    endtask

    task automatic follow_row(input logic long_value, input logic range_value);
        to_last_cycle();
        begin_row(long_value, range_value);
    endtask

    task automatic end_row();
        to_last_cycle();
        start = 1'b0;
        next_cycle();
    endtask

    task automatic to_row_cycle(input int target);
        while (cycle < target)
            next_cycle();
    endtask

    initial begin
        // power-up reset
        repeat (3) next_cycle();
        rst_n = 1'b1;
        repeat (3) next_cycle();

        // single 5 us row, then idle with valid high
        scramble = 1'b1;
        begin_row(1'b0, 1'b1);
        end_row();
        repeat (5) next_cycle();

        // back-to-back rows through every length and range
        begin_row(1'b0, 1'b0);
        follow_row(1'b1, 1'b1);
        follow_row(1'b1, 1'b0);
        follow_row(1'b0, 1'b1);

        // start held through a whole row
        scramble = 1'b0;
        follow_row(1'b0, 1'b0);
        to_last_cycle();
        scramble = 1'b1;
        end_row();
        repeat (20) next_cycle();

        // 50 us rows from idle
        begin_row(1'b1, 1'b0);
        end_row();
        repeat (10) next_cycle();
        begin_row(1'b1, 1'b1);

        // reset in a 50 us row, start held through it
        to_row_cycle(500);
        scramble = 1'b0;
        start = 1'b1;
        rst_n = 1'b0;
        repeat (3) next_cycle();
        rst_n = 1'b1;
        next_cycle();

        // reset in a 5 us row, released with start low
        scramble = 1'b1;
        follow_row(1'b0, 1'b0);
        to_row_cycle(50);
        rst_n = 1'b0;
        start = 1'b0;
        scramble = 1'b0;
        repeat (2) next_cycle();
        rst_n = 1'b1;
        repeat (10) next_cycle();

        // reset while idle with valid high
        scramble = 1'b1;
        begin_row(1'b0, 1'b1);
        end_row();
        repeat (10) next_cycle();
        rst_n = 1'b0;
        repeat (2) next_cycle();
        rst_n = 1'b1;
        repeat (5) next_cycle();

        report();
        $finish;
    end

    task automatic report();
        int uncovered = 0;
        for (int length = 0; length < 2; length++)
            for (int high = 0; high < 2; high++)
                for (int follows = 0; follows < 2; follows++)
                    if (rows[length][high][follows] == 0) begin
                        $display("not covered: %s %s row %s", length ? "50 us" : "5 us", high ? "high-range" : "low-range",
                                 follows ? "back to back" : "from idle");
                        uncovered++;
                    end
        for (int length = 0; length < 2; length++) begin
            if (withdrawn[length] == 0) begin
                $display("not covered: start withdrawn after a %s row", length ? "50 us" : "5 us");
                uncovered++;
            end
            if (row_resets[length] == 0) begin
                $display("not covered: rst_n in a %s row", length ? "50 us" : "5 us");
                uncovered++;
            end
        end
        if (ignored_starts == 0) begin
            $display("not covered: start mid-row");
            uncovered++;
        end
        if (changed_inputs == 0) begin
            $display("not covered: row_long or range changed mid-row");
            uncovered++;
        end
        if (idle_resets == 0) begin
            $display("not covered: rst_n while idle with valid high");
            uncovered++;
        end
        if (idle_valid == 0) begin
            $display("not covered: idle with valid high");
            uncovered++;
        end

        $display("cycles = %0d", cycles);
        $display("uncovered = %0d", uncovered);
        $display("failures = %0d", failures);
    endtask

    // a stimulus that never reaches its end stops here
    always @(posedge clk)
        if (cycles > MaxCycles)
            $fatal(1, "no end after %0d cycles", MaxCycles);

endmodule
