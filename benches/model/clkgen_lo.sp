karcv block run: lag of lo and lob behind clk

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* clk as in the whole-circuit benches, mid-rail at the carrier's rising zero crossing
Vclk clks 0 PULSE(0 {dvdd} -2.5n 5n 5n 495n 1u)
Rclk clks clk 50
Vlow low 0 0
Xclk avdd 0 dvdd clk low low low lo lob rst rstb rng rngb blk blkb ph1 ph1b ph2 ph2b karcv_clkgen

* the demodulator's quad gate drivers and their wiring, about 25 fF on each
Clo lo 0 25f
Clob lob 0 25f

.control
save clk lo lob avdd dvdd
tran 0.1n 4u
let half = mean(v(dvdd))/2
let mid = mean(v(avdd))/2
* edges of the fourth cycle, each searched from just before it: the level shifters' start-up
* state decides how many edges come first, so the edges are not counted from time zero
meas tran clk_r when v(clk)=half rise=1 td=2.95u
meas tran clk_f when v(clk)=half fall=1 td=3.45u
meas tran lo_r when v(lo)=mid rise=1 td=2.95u
meas tran lo_f when v(lo)=mid fall=1 td=3.45u
meas tran lob_f when v(lob)=mid fall=1 td=2.95u
meas tran lob_r when v(lob)=mid rise=1 td=3.45u
* the fundamental of a square wave sits at the mean of its four edges
let lag_s = ((lo_r - clk_r) + (lo_f - clk_f) + (lob_f - clk_r) + (lob_r - clk_f))/4
let lo_lag_deg = lag_s * 360 * 1e6
let lo_duty_error_ns = ((lo_f - clk_f) - (lo_r - clk_r)) * 1e9
echo "lo_lag_deg $&lo_lag_deg" > results.txt
echo "lo_duty_error_ns $&lo_duty_error_ns" >> results.txt
.endc

.end
