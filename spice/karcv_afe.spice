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

* wiring between blocks
* Estimated by layout/afe_wiring.py from the drawn blocks' port positions and its floor plan;
* the wiring inside each drawn block is in its extracted netlist.
* cap, 77 um
Cw_cap cap avss 7.7f
* can, 77 um
Cw_can can avss 7.7f
* inp_link, 82 um
Cw_inp_link inp avss 8.2f
* inn_link, 82 um
Cw_inn_link inn avss 8.2f
* vicm, 456 um
Cw_vicm vicm avss 45.6f
* vocm, 774 um
Cw_vocm vocm avss 77.4f
* ib_ca, 310 um
Cw_ib_ca ib_ca avss 31.0f
* ib_cmo, 196 um
Cw_ib_cmo ib_cmo avss 19.6f
* ib_demod, 335 um
Cw_ib_demod ib_demod avss 33.5f
* ib_lpf, 318 um
Cw_ib_lpf ib_lpf avss 31.8f
* dmp, 116 um
Cw_dmp dmp avss 11.6f
* dmn, 116 um
Cw_dmn dmn avss 11.6f

.ends karcv_afe
