* karcv_clkgen: level shifters, lo/lob and non-overlapping ph1/ph2

* 5 V inverter
.subckt karcv_clkgen_inv in out avdd avss wp=4 wn=2 l=0.5
Xp out in avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.6*wp} as={0.6*wp} pd={2*wp+1.2} ps={2*wp+1.2}
Xn out in avss avss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.6*wn} as={0.6*wn} pd={2*wn+1.2} ps={2*wn+1.2}
.ends karcv_clkgen_inv

* 5 V two-input NOR
.subckt karcv_clkgen_nor a b out avdd avss
Xpa mid a avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
Xpb out b mid avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2
Xna out a avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
Xnb out b avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
.ends karcv_clkgen_nor

* dvdd to avdd level shifter, out follows in
.subckt karcv_clkgen_ls in out outb avdd avss dvdd
* complement on the core supply
Xinv in avss avss dvdd dvdd inb sky130_fd_sc_hd__inv_1
* pull-downs
* Wide, because their gates see only 1.62 V at ss and -40 C.
Xn1 outb in avss avss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.8 as=9.6 pd=20.8 ps=41.6
Xn2 out inb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.8 as=9.6 pd=20.8 ps=41.6
* cross-coupled loads
* Long and narrow, so the pull-downs win with margin.
Xp1 outb out avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
Xp2 out outb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
.ends karcv_clkgen_ls

.subckt karcv_clkgen avdd avss dvdd clk amp_rst blank range_q lo lob rst rstb rng rngb blk blkb ph1 ph1b ph2 ph2b

* level shifters
Xls_clk clk ck ckb avdd avss dvdd karcv_clkgen_ls
Xls_rst amp_rst rs rsb avdd avss dvdd karcv_clkgen_ls
Xls_blk blank bk bkb avdd avss dvdd karcv_clkgen_ls
Xls_rng range_q rg rgb avdd avss dvdd karcv_clkgen_ls

* lo and lob
* Equal chains from the two shifter outputs keep lo and lob aligned. An RC of about 50 ns
* in each chain lags lo by about 11 degrees at tt, which lines it up with the CA output's
* fundamental (7 degrees of lag in the high range and 12 in the low at tt, up to 15 when
* hot), so the in-phase gain no longer follows the CA's phase over the corners. The
* rising and falling delays straddle the threshold, and their mean holds over process.
* A buffer drives each RC, because the level shifter's cross-coupled loads are weak. The
* small capacitor keeps its charging current near 1 uA, and the long first inverter
* after it limits the crowbar current while its input crosses the threshold slowly.
Xlo1 ck lo_a avdd avss karcv_clkgen_inv wp=4 wn=2
Xrdlo lo_a lo_d avss sky130_fd_pr__res_high_po w=0.69 l=274
Xcdlo lo_d avss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xlo2 lo_d lo_b avdd avss karcv_clkgen_inv wp=1.5 wn=0.42 l=4
Xlo3 lo_b lo_n avdd avss karcv_clkgen_inv wp=2 wn=1
Xlo4 lo_n lo avdd avss karcv_clkgen_inv wp=8 wn=4
Xlob1 ckb lob_a avdd avss karcv_clkgen_inv wp=4 wn=2
Xrdlob lob_a lob_d avss sky130_fd_pr__res_high_po w=0.69 l=274
Xcdlob lob_d avss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xlob2 lob_d lob_b avdd avss karcv_clkgen_inv wp=1.5 wn=0.42 l=4
Xlob3 lob_b lob_n avdd avss karcv_clkgen_inv wp=2 wn=1
Xlob4 lob_n lob avdd avss karcv_clkgen_inv wp=8 wn=4

* reset, blank and range drivers
Xrs1 rs rs_n avdd avss karcv_clkgen_inv wp=4 wn=2
Xrs2 rs_n rst avdd avss karcv_clkgen_inv wp=16 wn=8
Xrsb1 rsb rsb_n avdd avss karcv_clkgen_inv wp=4 wn=2
Xrsb2 rsb_n rstb avdd avss karcv_clkgen_inv wp=16 wn=8
Xbk1 bk bk_n avdd avss karcv_clkgen_inv wp=4 wn=2
Xbk2 bk_n blk avdd avss karcv_clkgen_inv wp=8 wn=4
Xbkb1 bkb bkb_n avdd avss karcv_clkgen_inv wp=4 wn=2
Xbkb2 bkb_n blkb avdd avss karcv_clkgen_inv wp=8 wn=4
Xrg1 rg rg_n avdd avss karcv_clkgen_inv wp=4 wn=2
Xrg2 rg_n rng avdd avss karcv_clkgen_inv wp=8 wn=4
Xrgb1 rgb rgb_n avdd avss karcv_clkgen_inv wp=4 wn=2
Xrgb2 rgb_n rngb avdd avss karcv_clkgen_inv wp=8 wn=4

* non-overlapping phases
* Each NOR waits for the other phase to fall through four slow inverters, a few ns of gap.
Xnor1 ckb ph2d ph1i avdd avss karcv_clkgen_nor
Xnor2 ck ph1d ph2i avdd avss karcv_clkgen_nor
Xd1a ph1i ph1x avdd avss karcv_clkgen_inv wp=2 wn=1 l=2
Xd1b ph1x ph1y avdd avss karcv_clkgen_inv wp=2 wn=1 l=2
Xd1c ph1y ph1z avdd avss karcv_clkgen_inv wp=2 wn=1 l=2
Xd1d ph1z ph1d avdd avss karcv_clkgen_inv wp=2 wn=1 l=2
Xd2a ph2i ph2x avdd avss karcv_clkgen_inv wp=2 wn=1 l=2
Xd2b ph2x ph2y avdd avss karcv_clkgen_inv wp=2 wn=1 l=2
Xd2c ph2y ph2z avdd avss karcv_clkgen_inv wp=2 wn=1 l=2
Xd2d ph2z ph2d avdd avss karcv_clkgen_inv wp=2 wn=1 l=2
Xph1a ph1i ph1b avdd avss karcv_clkgen_inv wp=8 wn=4
Xph1b ph1b ph1 avdd avss karcv_clkgen_inv wp=8 wn=4
Xph2a ph2i ph2b avdd avss karcv_clkgen_inv wp=8 wn=4
Xph2b ph2b ph2 avdd avss karcv_clkgen_inv wp=8 wn=4

* estimated wiring
Cw_lo lo avss 20f
Cw_lob lob avss 20f
Cw_rst rst avss 50f
Cw_rstb rstb avss 50f
Cw_ph1 ph1 avss 30f
Cw_ph2 ph2 avss 30f

.ends karcv_clkgen
