karcv block run: demodulator into filter, three amplitudes at 1 MHz

* input amplitudes, differential peak
.param amp_zero=0 amp_small=0.1 amp_large=0.8

Vavdd avdd 0 {vdd}

* lo high in the input's positive half cycle, 5 ns edges
Vlo lo0 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
Vlob lob0 0 pulse({vdd} 0 0 5n 5n 495n 1u)
Vblk blk0 0 0
Vblkb blkb0 0 {vdd}

* one copy of demodulator and filter for each input amplitude
.subckt demod_copy avdd lo0 lob0 blk0 blkb0 amp=0
Ibias avdd ibias 10u
Xbias avdd 0 ibias vicm vocm ib_ca ib_cmo ib_demod ib_lpf karcv_bias
Rld_ca ib_ca 0 100k
Rld_cmo ib_cmo 0 100k
Bsp sp 0 V = v(vocm) + {amp/2} * sin(6.283185307e6 * time)
Bsn sn 0 V = v(vocm) - {amp/2} * sin(6.283185307e6 * time)
Rsp sp dinp 100
Rsn sn dinn 100
Cw_dinp dinp 0 15f
Cw_dinn dinn 0 15f
Rlo lo0 lo 50
Rlob lob0 lob 50
Rblk blk0 blk 50
Rblkb blkb0 blkb 50
Xdemod avdd 0 ib_demod dinp dinn dop don lo lob karcv_demod
Cw_dop dop 0 20f
Cw_don don 0 20f
Xlpf avdd 0 ib_lpf dop don outp outn vocm blk blkb karcv_lpf
Cloadp outp 0 5p
Cloadn outn 0 5p
.ends demod_copy

Xza avdd lo0 lob0 blk0 blkb0 demod_copy amp={amp_zero}
Xsm avdd lo0 lob0 blk0 blkb0 demod_copy amp={amp_small}
Xlg avdd lo0 lob0 blk0 blkb0 demod_copy amp={amp_large}

.control
save v(xza.dop) v(xza.don) v(xza.outp) v(xza.outn) v(xsm.dop) v(xsm.don) v(xsm.outp) v(xsm.outn) v(xlg.dop) v(xlg.don) v(xlg.outp) v(xlg.outn)
tran 10n 80u 0 10n
linearize
set wr_singlescale
set wr_vecnames
wrdata demod_wave.txt v(xza.dop) v(xza.don) v(xza.outp) v(xza.outn) v(xsm.dop) v(xsm.don) v(xsm.outp) v(xsm.outn) v(xlg.dop) v(xlg.don) v(xlg.outp) v(xlg.outn)
.endc

.end
