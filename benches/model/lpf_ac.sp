karcv block run: filter AC behind the demodulator

* supplies and bias
Vavdd avdd 0 {vdd}
Ibias avdd ibias 10u
Xbias avdd 0 ibias vicm vocm ib_ca ib_cmo ib_demod ib_lpf karcv_bias
Rld_ca ib_ca 0 100k
Rld_cmo ib_cmo 0 100k

* demodulator as the filter's source, lo held high
Vsp sp vocm dc 0 ac 0.5
Vsn sn vocm dc 0 ac 0.5 180
Rsp sp dinp 100
Rsn sn dinn 100
Cw_dinp dinp 0 15f
Cw_dinn dinn 0 15f
Vlo lo 0 {vdd}
Vlob lob 0 0
Vblk blk 0 0
Vblkb blkb 0 {vdd}
Xdemod avdd 0 ib_demod dinp dinn dop don lo lob karcv_demod
Cw_dop dop 0 20f
Cw_don don 0 20f
Xlpf avdd 0 ib_lpf dop don outp outn vocm blk blkb karcv_lpf
Cloadp outp 0 5p
Cloadn outn 0 5p

.control
save dop don outp outn
op
ac dec 20 1k 1meg
let h = (v(outp) - v(outn)) / (v(dop) - v(don))
let freq_hz = real(frequency)
let h_re = real(h)
let h_im = imag(h)
set wr_singlescale
set wr_vecnames
wrdata lpf_response.txt freq_hz h_re h_im
.endc

.end
