* karcv_afe: analog top of the readout

.subckt karcv_afe avdd avss dvdd ibias inp inn vicm clk amp_rst blank range_q outp outn

* bias and references
Xbias avdd avss ibias vicm vocm ib_ca ib_cmo ib_demod ib_lpf karcv_bias

* clocks and controls
Xclk avdd avss dvdd clk amp_rst blank range_q lo lob rst rstb rng rngb blk blkb ph1 ph1b ph2 ph2b karcv_clkgen

* input common-mode loop
Xcmo avdd avss ib_cmo inp inn cmo vicm vocm rst rstb karcv_cmo

* charge amplifier
Xca avdd avss ib_ca inp inn cap can vicm vocm rst rstb rng rngb ph1 ph1b ph2 ph2b karcv_ca

* demodulator
Xdemod avdd avss ib_demod cap can dmp dmn lo lob karcv_demod

* filter
Xlpf avdd avss ib_lpf dmp dmn outp outn vocm blk blkb karcv_lpf

* estimated wiring between blocks
Cw_cap cap avss 15f
Cw_can can avss 15f
Cw_dmp dmp avss 20f
Cw_dmn dmn avss 20f
Cw_cmo cmo avss 20f
Cw_vicm vicm avss 40f
Cw_vocm vocm avss 80f

.ends karcv_afe
