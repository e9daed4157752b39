* sequencer: karcv_seq in Icarus through d_cosim, outputs through kit buffers on dvdd
* The deck drives rst_n and range_lo through 50 ohm (nodes rstns and rngs).
.model karcv_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/karcv_seq_cosim.vvp"]
.model karcv_adc adc_bridge(in_low=0.8 in_high=0.8)
.model karcv_dac dac_bridge(out_low=0 out_high={dvdd} t_rise=2n t_fall=2n)

* clk, rising at the carrier's rising zero crossing
Vclk clks 0 PULSE(0 {dvdd} -2.5n 5n 5n 495n 1u)
Rclk clks clk 50
Rrstn rstns rst_n 50
Rrng rngs range_lo 50

Aadc [clk rst_n range_lo] [d_clk d_rstn d_rng] karcv_adc
Aseq [d_clk d_rstn d_rng] [d_rst d_blank d_range d_valid] karcv_seq_model
Adac [d_rst d_blank d_range d_valid] [s_rst s_blank s_range s_valid] karcv_dac

Xbuf_rst s_rst 0 0 dvdd dvdd amp_rst sky130_fd_sc_hd__buf_2
Xbuf_blank s_blank 0 0 dvdd dvdd blank sky130_fd_sc_hd__buf_2
Xbuf_range s_range 0 0 dvdd dvdd range_q sky130_fd_sc_hd__buf_2
Xbuf_valid s_valid 0 0 dvdd dvdd valid sky130_fd_sc_hd__buf_2
Cvalid valid 0 5f
