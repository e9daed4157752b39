// Self-checking bench of the frame sequencer inside the real-number model. A behavioural
// reference counts the rising edges since the frame started, and the outputs are compared
// with it 250 ns after every clk edge. X or Z on an output is counted at the edges instead.

`timescale 1ns/1ps

module karcv_seq_tb;

    localparam int FRAME = 512;
    localparam int BLANK_LAST = 16;
    localparam int VALID_FIRST = 48;
    localparam int SETTLE_CYCLES = 100;
    localparam int CYCLE_LIMIT = 9000;
    localparam int WAIT_LIMIT = 1100;
    localparam int REPORT_LIMIT = 25;
    localparam real SAMPLE_DELAY = 250.0;
    localparam real MOVE_WINDOW = 20.0;
    localparam real SETTLE_TOLERANCE = 0.01;
    localparam real HOLD_TOLERANCE_V = 1e-9;
    localparam real DC_FF = 400.0;

    logic clk = 1'b0;
    logic rst_n;
    logic range_lo = 1'b0;
    real  dc_ff = DC_FF;
    real  vout;
    logic amp_rst, blank, range_q, valid;

    karcv_model dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .range_lo(range_lo),
        .dc_ff   (dc_ff),
        .vout    (vout),
        .amp_rst (amp_rst),
        .blank   (blank),
        .range_q (range_q),
        .valid   (valid)
    );

    // clk rises at 500 ns and every microsecond after
    always #500 clk = ~clk;

    // results
    int failures = 0;
    int unknown_outputs = 0;
    int reported = 0;
    int samples = 0;
    int range_moves = 0;
    int settle_checks = 0;
    int settle_after_reset = 0;
    int hold_checks = 0;
    int resets_done = 0;

    // Reference. The frame count is the number of rising edges since the frame started, so a
    // wrap, a range restart and a reset all just move frame_start.
    int  edge_index = 0;
    int  frame_start = 0;
    int  frame_count = 0;
    int  frame_id = 0;
    int  reset_mark = 0;
    bit  frame_from_reset = 1'b1;
    bit  range_taken = 1'b0;
    bit  range_at [0:CYCLE_LIMIT + 8];
    bit  armed = 1'b0;
    realtime last_fall = -1.0e9;

    // A range_lo sample reaches the frame logic two rising edges after it is taken, unless a
    // reset came in between and cleared the synchroniser.
    function automatic bit range_synced(input int from_edge);
        if (from_edge <= reset_mark || from_edge < 1)
            return 1'b0;
        return range_at[from_edge];
    endfunction

    always @(negedge rst_n) begin
        reset_mark = edge_index;
        frame_start = edge_index;
        frame_count = 0;
        range_taken = 1'b0;
        frame_id++;
        frame_from_reset = 1'b1;
    end

    always @(posedge clk) begin
        edge_index++;
        range_at[edge_index] = range_lo;
        if (!rst_n) begin
            reset_mark = edge_index;
            frame_start = edge_index;
        end else if (range_synced(edge_index - 2) != range_taken) begin
            frame_start = edge_index;
            frame_id++;
            frame_from_reset = 1'b0;
        end else if (edge_index - frame_start == FRAME) begin
            frame_start = edge_index;
            frame_id++;
            frame_from_reset = 1'b0;
        end
        frame_count = edge_index - frame_start;
        if (edge_index >= CYCLE_LIMIT) begin
            report("cycle limit", "finish", "running");
            summary();
        end
    end

    always @(negedge clk) begin
        last_fall = $realtime;
        if (rst_n && frame_count == 0)
            range_taken = range_synced(edge_index - 1);
    end

    // reporting
    task automatic report(input string signal, input string expected, input string got);
        failures++;
        if (reported < REPORT_LIMIT)
            $display("MISMATCH t=%0.3f ns count=%0d %s expected %s got %s",
                     $realtime, frame_count, signal, expected, got);
        else if (reported == REPORT_LIMIT)
            $display("further mismatches not shown");
        reported++;
    endtask

    function automatic bit is_unknown(input logic value);
        return value === 1'bx || value === 1'bz;
    endfunction

    // An unknown value is counted at the clk edges, not again here.
    task automatic compare(input string signal, input logic got, input logic expected);
        if (!is_unknown(got) && got !== expected)
            report(signal, $sformatf("%b", expected), $sformatf("%b", got));
    endtask

    task automatic check_outputs();
        logic in_reset;
        in_reset = !rst_n;
        samples++;
        compare("amp_rst", amp_rst, in_reset || frame_count == 0);
        compare("blank", blank, in_reset || frame_count <= BLANK_LAST);
        compare("valid", valid, !in_reset && frame_count >= VALID_FIRST);
        compare("range_q", range_q, in_reset ? 1'b0 : range_taken);
    endtask

    // output check points
    always @(posedge clk) begin
        #(SAMPLE_DELAY);
        check_outputs();
        check_vout();
    end

    always @(negedge clk) begin
        #(SAMPLE_DELAY);
        check_outputs();
    end

    // reset values must follow rst_n without a clock
    always @(negedge rst_n) begin
        #(MOVE_WINDOW);
        check_outputs();
    end

    // unknown outputs at every clk edge
    always @(clk) begin
        if (clk === 1'b1 && rst_n === 1'b0)
            armed = 1'b1;
        if (armed) begin
            if (is_unknown(amp_rst)) unknown("amp_rst");
            if (is_unknown(blank)) unknown("blank");
            if (is_unknown(range_q)) unknown("range_q");
            if (is_unknown(valid)) unknown("valid");
        end
    end

    task automatic unknown(input string signal);
        unknown_outputs++;
        if (reported < REPORT_LIMIT)
            $display("UNKNOWN t=%0.3f ns count=%0d %s", $realtime, frame_count, signal);
        reported++;
    endtask

    // range_q may move only just after a falling edge inside count 0, or into reset
    always @(range_q) begin
        if (armed && rst_n === 1'b1) begin
            range_moves++;
            if ($realtime - last_fall > MOVE_WINDOW)
                report("range_q move", "on a falling edge", $sformatf("%0.3f ns after it", $realtime - last_fall));
            else if (amp_rst !== 1'b1 || frame_count != 0)
                report("range_q move", "inside count 0", $sformatf("amp_rst %b", amp_rst));
        end
    end

    // The model must hold vout through every blank, and must be within 1% of its value
    // 100 cycles later where valid rises.
    real hold_value;
    bit  holding = 1'b0;
    real valid_value;
    int  valid_frame = -1;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check_vout();
        if (vout != vout) begin
            report("vout", "a number", "NaN");
            return;
        end
        if (blank === 1'b1) begin
            if (!holding) begin
                hold_value = vout;
                holding = 1'b1;
            end else begin
                hold_checks++;
                if (magnitude(vout - hold_value) > HOLD_TOLERANCE_V)
                    report("vout hold", $sformatf("%g V", hold_value), $sformatf("%g V", vout));
            end
        end else begin
            holding = 1'b0;
        end

        if (rst_n && frame_count == VALID_FIRST) begin
            valid_value = vout;
            valid_frame = frame_id;
        end
        if (rst_n && frame_count == VALID_FIRST + SETTLE_CYCLES && valid_frame == frame_id) begin
            settle_checks++;
            if (frame_from_reset)
                settle_after_reset++;
            if (magnitude(vout) < 0.1)
                report("vout settled", "at least 0.1 V", $sformatf("%g V", vout));
            else if (magnitude(valid_value - vout) > SETTLE_TOLERANCE * magnitude(vout))
                report("vout at valid", $sformatf("within 1%% of %g V", vout), $sformatf("%g V", valid_value));
        end
    endtask

    // stimulus
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic wait_count(input int target);
        int waited;
        waited = 0;
        @(negedge clk);
        while (!(rst_n && frame_count == target) && waited < WAIT_LIMIT) begin
            @(negedge clk);
            waited++;
        end
        if (waited >= WAIT_LIMIT)
            report("stimulus", $sformatf("count %0d", target), "never reached");
    endtask

    // rst_n falls and rises on falling clk edges unless the caller moves it
    task automatic reset_cycles(input int count);
        rst_n = 1'b0;
        cycles(count);
        rst_n = 1'b1;
        resets_done++;
    endtask

    task automatic reset_at(input int target, input int count);
        wait_count(target);
        reset_cycles(count);
    endtask

    initial begin
        // Power-up reset. rst_n starts unknown and falls before the first clk edge, as at the pin.
        #100 rst_n = 1'b0;
        cycles(40);
        rst_n = 1'b1;
        resets_done++;
        cycles(1100);

        // range changes: mid-frame, inside the blank, during reset and a one-cycle pulse
        wait_count(200);
        range_lo = 1'b1;
        cycles(600);
        wait_count(5);
        range_lo = 1'b0;
        cycles(300);
        rst_n = 1'b0;
        cycles(10);
        range_lo = 1'b1;
        cycles(30);
        rst_n = 1'b1;
        resets_done++;
        cycles(200);
        wait_count(100);
        range_lo = 1'b0;
        cycles(1);
        range_lo = 1'b1;
        cycles(200);
        wait_count(60);
        range_lo = 1'b0;
        cycles(200);

        // reset at chosen counts, then a frame that runs to its end
        reset_at(300, 32);
        reset_at(511, 33);
        wait_count(511);
        cycles(1);
        reset_cycles(34);
        reset_at(1, 32);
        reset_at(16, 40);
        reset_at(17, 32);
        reset_at(47, 36);
        reset_at(48, 32);

        // reset in the middle of the high phase, released in the low phase
        wait_count(100);
        @(posedge clk);
        #137.3 rst_n = 1'b0;
        cycles(35);
        @(posedge clk);
        #711.7 rst_n = 1'b1;
        resets_done++;
        cycles(600);

        summary();
    end

    // The bench reports as a failure any part of the stimulus that did not happen.
    task automatic coverage(input string what, input int seen, input int least);
        if (seen < least)
            report("coverage", $sformatf("%s at least %0d", what, least), $sformatf("%0d", seen));
    endtask

    task automatic summary();
        coverage("resets", resets_done, 11);
        coverage("range_q moves", range_moves, 4);
        coverage("settle checks", settle_checks, 5);
        coverage("settle checks after reset", settle_after_reset, 4);
        coverage("vout hold samples", hold_checks, 200);
        $display("checked %0d samples over %0d cycles, %0d range moves, %0d settle checks (%0d after reset)",
                 samples, edge_index, range_moves, settle_checks, settle_after_reset);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

endmodule
