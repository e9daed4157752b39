// Testbench that drives karcv_model from a stimulus file and samples it to a text file.

`timescale 1ns/1ps

module karcv_model_tb;

    logic clk;
    logic rst_n;
    logic range_lo;
    real  dc_ff;
    real  vout;
    logic amp_rst, blank, range_q, valid;

    string stim_path, out_path;
    real t_stop_us, save_ns;
    integer stim_file, out_file;
    integer line_count;
    integer sample_count;

    karcv_model u_model (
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

    // clk rises at every whole microsecond
    initial begin
        clk = 1'b0;
        forever begin
            #500 clk = 1'b1;
            #500 clk = 1'b0;
        end
    end

    // run options
    initial begin
        if (!$value$plusargs("stim=%s", stim_path))
            $fatal(1, "karcv_model_tb: +stim is missing");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "karcv_model_tb: +out is missing");
        if (!$value$plusargs("t_stop_us=%f", t_stop_us))
            $fatal(1, "karcv_model_tb: +t_stop_us is missing");
        if (!$value$plusargs("save_ns=%f", save_ns))
            $fatal(1, "karcv_model_tb: +save_ns is missing");
        if (save_ns <= 0.0 || t_stop_us <= 0.0)
            $fatal(1, "karcv_model_tb: save step and stop time must be positive");
    end

    // Stimulus rows are "t_us dc_ff rst_n range_lo", each held until the next row.
    // The first row must be at time 0, so no input is ever unknown.
    initial begin
        real t_us, dc_value;
        integer rst_value, range_value, fields;

        #0;
        stim_file = $fopen(stim_path, "r");
        if (stim_file == 0)
            $fatal(1, "karcv_model_tb: cannot open %s", stim_path);
        line_count = 0;
        forever begin
            fields = $fscanf(stim_file, "%f %f %d %d\n", t_us, dc_value, rst_value, range_value);
            if (fields == -1)
                break;
            if (fields != 4)
                $fatal(1, "karcv_model_tb: stimulus row %0d has %0d fields, not 4", line_count + 1, fields);
            if (line_count == 0 && t_us != 0.0)
                $fatal(1, "karcv_model_tb: the first stimulus row is at %g us, not 0", t_us);
            if (t_us * 1000.0 < $realtime)
                $fatal(1, "karcv_model_tb: stimulus row %0d goes back in time", line_count + 1);
            #(t_us * 1000.0 - $realtime);
            dc_ff = dc_value;
            rst_n = rst_value[0];
            range_lo = range_value[0];
            line_count++;
        end
        $fclose(stim_file);
        if (line_count == 0)
            $fatal(1, "karcv_model_tb: %s holds no stimulus", stim_path);
    end

    // samples, then an end line so that a cut-off file is recognised
    initial begin
        #0;
        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "karcv_model_tb: cannot write %s", out_path);
        $fwrite(out_file, "# t_us vout_v valid blank amp_rst range_q\n");
        // Samples fall 1 ns after the save grid, so they never race a clk edge.
        sample_count = $rtoi(t_stop_us * 1000.0 / save_ns + 1e-6) + 1;
        #1;
        for (int sample = 0; sample < sample_count; sample++) begin
            #(sample * save_ns + 1.0 - $realtime);
            $fwrite(out_file, "%.4f %.10e %b %b %b %b\n", $realtime / 1000.0, vout, valid, blank, amp_rst, range_q);
        end
        $fwrite(out_file, "# end\n");
        $fclose(out_file);
        $finish;
    end

endmodule
