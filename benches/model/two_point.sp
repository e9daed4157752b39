karcv block run: whole circuit, two points at -FS and +FS

* range pin (0 high, 1 low), dC step in pF, carrier source resistance
.param low_range=0 dc_pf=2 rcar=1k

* supplies, reset release, range pin
Vavdd avdd 0 PWL(0 0 1u {vdd})
Vdvdd dvdd 0 PWL(0 0 1u {dvdd})
Vrstn rstns 0 PWL(0 0 5.2u 0 5.205u {dvdd})
Vrng rngs 0 {low_range*dvdd}

* dC steps at a carrier zero crossing, 60 us after blank falls
Vdc dcp 0 PWL(0 {-dc_pf} 82u {-dc_pf} 82.002u {dc_pf})

.include ../../spice/karcv_afe.spice
Ibias avdd ibias 10u
Xafe avdd 0 dvdd ibias inp inn vicm clk amp_rst blank range_q outp outn karcv_afe
Cloadp outp 0 5p
Cloadn outn 0 5p

* sensor, carrier at vicm + 0.5 V sine through rcar
Vcar car 0 SIN(0 0.5 1meg)
Ecar pmx car vicm 0 1
Rcar pmx pm {rcar}
Csp pm inp 4p
Csn pm inn 4p
Bdcp dcxp 0 V=v(inp)+0.5*v(dcp)*v(pm,inp)
Vdcp dcxp dcyp 0
Cdcp dcyp inp 1p
Fdcp pm 0 Vdcp 1
Bdcn dcxn 0 V=v(inn)-0.5*v(dcp)*v(pm,inn)
Vdcn dcxn dcyn 0
Cdcn dcyn inn 1p
Fdcn pm 0 Vdcn 1
Cpadp inp 0 3p
Cpadn inn 0 3p

* sequencer in Icarus, outputs through kit buffers on dvdd
* The driver compiles the wrapper into the run's folder, or points sim_args at a shared image.
.model karcv_seq_model d_cosim simulation="ivlng" sim_args=["karcv_seq_cosim.vvp"]
.model karcv_adc adc_bridge(in_low=0.8 in_high=0.8)
.model karcv_dac dac_bridge(out_low=0 out_high={dvdd} t_rise=2n t_fall=2n)
Vclk clks 0 PULSE(0 {dvdd} -2.5n 5n 5n 495n 1u)
Rclk clks clk 50
Rrstn rstns rst_n 50
Rrngp rngs range_lo 50
Aadc [clk rst_n range_lo] [d_clk d_rstn d_rng] karcv_adc
Aseq [d_clk d_rstn d_rng] [d_rst d_blank d_range d_valid] karcv_seq_model
Adac [d_rst d_blank d_range d_valid] [s_rst s_blank s_range s_valid] karcv_dac
Xbuf_rst s_rst 0 0 dvdd dvdd amp_rst sky130_fd_sc_hd__buf_2
Xbuf_blank s_blank 0 0 dvdd dvdd blank sky130_fd_sc_hd__buf_2
Xbuf_range s_range 0 0 dvdd dvdd range_q sky130_fd_sc_hd__buf_2
Xbuf_valid s_valid 0 0 dvdd dvdd valid sky130_fd_sc_hd__buf_2
Cvalid valid 0 5f

.option klu

.control
* XSPICE parts make ngspice drop trtol to 1; 7 gives the same figures (design notes)
set xtrtol=7
save outp outn
tran 20n 137u
let vout_mv = (v(outp) - v(outn)) * 1000
set wr_singlescale
set wr_vecnames
wrdata two_point.txt vout_mv
.endc

.end
