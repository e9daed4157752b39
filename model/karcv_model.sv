// Real-number model of the karcv readout at baseband, for Icarus (iverilog -g2012).
// The carrier is not simulated: the CA's carrier amplitude in phase with lo, the demodulator's
// DC output and the biquad's state are updated once per fixed step. The sequencer runs
// as it is, and its amp_rst zeroes the CA while blank freezes both filter integrators.
// Every circuit figure comes from plusargs written by the block runs, never from this file.

`timescale 1ns/1ps

module karcv_model (
    input  logic clk,
    input  logic rst_n,
    input  logic range_lo,
    input  real  dc_ff,
    output real  vout,
    output logic amp_rst,
    output logic blank,
    output logic range_q,
    output logic valid
);

    localparam real DEFAULT_STEP_NS = 50.0;
    localparam real PI = 3.14159265358979323846;
    localparam int SERIES_TERMS = 24;

    karcv_seq u_seq (
        .clk     (clk),
        .rst_n   (rst_n),
        .range_lo(range_lo),
        .amp_rst (amp_rst),
        .blank   (blank),
        .range_q (range_q),
        .valid   (valid)
    );

    // block-run parameters
    string corner;
    real carrier_peak_v;
    real ca_gain_high_v_per_ff, ca_phase_high_deg;
    real ca_gain_low_v_per_ff, ca_phase_low_deg;
    real lo_lag_deg;
    real demod_gain, demod_cubic_per_v2;
    real lpf_gain, lpf_f0_hz, lpf_q;
    real offset_ff_per_ff_cfb, cfb_imbalance_ff;
    real ca_noise_af_rthz, downstream_noise_v_rthz;

    // run options
    real step_ns;
    integer seed;
    integer noise_on;

    // derived per-step constants
    real in_phase_high, in_phase_low;
    real offset_ff;
    real sigma_dc_ff, sigma_filter_v;
    real phi00, phi01, phi10, phi11;
    real gamma0, gamma1;

    // state
    real x_out, x_rate;
    real dc_eff, v_ca, v_dm, v_in;
    integer random_state;
    real spare_normal;
    bit have_spare;

    function automatic real read_real(input string key);
        real value;
        if (!$value$plusargs({key, "=%f"}, value))
            $fatal(1, "karcv_model: plusarg +%s is missing", key);
        if (value != value)
            $fatal(1, "karcv_model: +%s is not a number", key);
        return value;
    endfunction

    // Icarus's $dist_normal returns integers, so normal samples come from a Box-Muller
    // transform of two seeded $random draws, the second kept for the next call.
    function automatic real uniform_open();
        logic [31:0] bits;
        bits = $random(random_state);
        return (real'(bits) + 0.5) / 4294967296.0;
    endfunction

    function automatic real normal();
        real radius, angle;
        if (have_spare) begin
            have_spare = 1'b0;
            return spare_normal;
        end
        radius = $sqrt(-2.0 * $ln(uniform_open()));
        angle = 2.0 * PI * uniform_open();
        spare_normal = radius * $sin(angle);
        have_spare = 1'b1;
        return radius * $cos(angle);
    endfunction

    // Zero-order-hold discretisation of the biquad, exact for an input held over the step:
    // phi = exp(A h) and gamma = (sum A^n h^(n+1) / (n+1)!) B, both from their power series.
    task automatic discretise(input real w0, input real q, input real gain, input real h);
        real a10, a11;
        real t00, t01, t10, t11;
        real n00, n01, n10, n11;
        real i01, i11;
        a10 = -w0 * w0;
        a11 = -w0 / q;
        t00 = 1.0; t01 = 0.0; t10 = 0.0; t11 = 1.0;
        phi00 = 1.0; phi01 = 0.0; phi10 = 0.0; phi11 = 1.0;
        i01 = 0.0; i11 = h;
        for (int n = 1; n <= SERIES_TERMS; n++) begin
            n00 = t01 * a10 * h / n;
            n01 = (t00 + t01 * a11) * h / n;
            n10 = t11 * a10 * h / n;
            n11 = (t10 + t11 * a11) * h / n;
            t00 = n00; t01 = n01; t10 = n10; t11 = n11;
            phi00 += t00; phi01 += t01; phi10 += t10; phi11 += t11;
            i01 += t01 * h / (n + 1);
            i11 += t11 * h / (n + 1);
        end
        gamma0 = i01 * gain * w0 * w0;
        gamma1 = i11 * gain * w0 * w0;
    endtask

    initial begin
        vout = 0.0;

        if (!$value$plusargs("corner=%s", corner))
            $fatal(1, "karcv_model: plusarg +corner is missing");
        carrier_peak_v = read_real("carrier_peak_v");
        ca_gain_high_v_per_ff = read_real("ca_gain_high_v_per_ff");
        ca_phase_high_deg = read_real("ca_phase_high_deg");
        ca_gain_low_v_per_ff = read_real("ca_gain_low_v_per_ff");
        ca_phase_low_deg = read_real("ca_phase_low_deg");
        lo_lag_deg = read_real("lo_lag_deg");
        demod_gain = read_real("demod_gain");
        demod_cubic_per_v2 = read_real("demod_cubic_per_v2");
        lpf_gain = read_real("lpf_gain");
        lpf_f0_hz = read_real("lpf_f0_hz");
        lpf_q = read_real("lpf_q");
        offset_ff_per_ff_cfb = read_real("offset_ff_per_ff_cfb");
        cfb_imbalance_ff = read_real("cfb_imbalance_ff");
        ca_noise_af_rthz = read_real("ca_noise_af_rthz");
        downstream_noise_v_rthz = read_real("downstream_noise_v_rthz");

        if (!$value$plusargs("step_ns=%f", step_ns))
            step_ns = DEFAULT_STEP_NS;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("noise=%d", noise_on))
            noise_on = 1;

        if (lpf_f0_hz <= 0.0 || lpf_q <= 0.0)
            $fatal(1, "karcv_model: the filter needs f0 > 0 and Q > 0, got %g Hz and %g", lpf_f0_hz, lpf_q);
        if (step_ns <= 0.0 || 2.0 * PI * lpf_f0_hz * step_ns * 1e-9 > 0.5)
            $fatal(1, "karcv_model: step of %g ns is too coarse for a %g Hz filter", step_ns, lpf_f0_hz);

        // lo lags clk, so the demodulator takes the CA output at its phase plus that lag
        in_phase_high = ca_gain_high_v_per_ff * $cos((ca_phase_high_deg + lo_lag_deg) * PI / 180.0);
        in_phase_low = ca_gain_low_v_per_ff * $cos((ca_phase_low_deg + lo_lag_deg) * PI / 180.0);
        offset_ff = offset_ff_per_ff_cfb * cfb_imbalance_ff;

        // White densities become one sample a step over the step's Nyquist band. The CA's
        // figure is raised by pi/2 because the square-wave demodulator folds down every odd
        // harmonic's noise as well.
        sigma_dc_ff = (PI / 2.0) * ca_noise_af_rthz * 1e-3 * $sqrt(0.5e9 / step_ns);
        sigma_filter_v = downstream_noise_v_rthz * $sqrt(0.5e9 / step_ns);
        if (noise_on == 0) begin
            sigma_dc_ff = 0.0;
            sigma_filter_v = 0.0;
        end
        random_state = seed;
        have_spare = 1'b0;

        discretise(2.0 * PI * lpf_f0_hz, lpf_q, lpf_gain, step_ns * 1e-9);
        x_out = 0.0;
        x_rate = 0.0;

        $display("karcv_model: corner %s, step %g ns, seed %0d, noise %0d", corner, step_ns, seed, noise_on);

        // Updates fall half a step off the grid. With a step that divides 1 us they then
        // never coincide with a clk edge, which would race the sequencer's outputs.
        #(step_ns / 2.0);
        forever begin
            update();
            #(step_ns);
        end
    end

    task automatic update();
        real next_out;

        // charge amplifier
        dc_eff = dc_ff + offset_ff;
        if (sigma_dc_ff > 0.0)
            dc_eff += sigma_dc_ff * normal();
        if (amp_rst !== 1'b0)
            v_ca = 0.0;
        else if (range_q === 1'b1)
            v_ca = in_phase_low * dc_eff;
        else
            v_ca = in_phase_high * dc_eff;

        // demodulator
        v_dm = demod_gain * (v_ca - demod_cubic_per_v2 * v_ca * v_ca * v_ca);
        v_in = v_dm;
        if (sigma_filter_v > 0.0)
            v_in += sigma_filter_v * normal();

        // biquad, held through the blank
        if (blank === 1'b0) begin
            next_out = phi00 * x_out + phi01 * x_rate + gamma0 * v_in;
            x_rate = phi10 * x_out + phi11 * x_rate + gamma1 * v_in;
            x_out = next_out;
        end
        vout = x_out;
    endtask

endmodule
