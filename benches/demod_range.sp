* demod_range: demodulator into filter, conversion gain at small signal and full scale, with and without the CA's worst offset
Vavdd avdd 0 {vdd}
Vlo lo0 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
Vlob lob0 0 pulse({vdd} 0 0 5n 5n 495n 1u)
Vhi hi 0 {vdd}
Vlow lw 0 0
Vblk blk0 0 0
Vblkb blkb0 0 {vdd}

* one copy for each case: carrier amplitude and DC offset, differential peak volts
.subckt range_copy avdd lo0 lob0 blk0 blkb0 amp=0 off=0
Ibias avdd ibias 10u
Xbias avdd 0 ibias vicm vocm ib_ca ib_cmo ib_demod ib_lpf karcv_bias
Rld_ca ib_ca 0 100k
Rld_cmo ib_cmo 0 100k
Bsp sp 0 V = v(vocm) + {off/2} + {amp/2} * sin(6.283185307e6 * time)
Bsn sn 0 V = v(vocm) - {off/2} - {amp/2} * sin(6.283185307e6 * time)
Rsp sp dinp 100
Rsn sn dinn 100
Rlo lo0 lo 50
Rlob lob0 lob 50
Rblk blk0 blk 50
Rblkb blkb0 blkb 50
Xdemod avdd 0 ib_demod dinp dinn dop don lo lob karcv_demod
Xlpf avdd 0 ib_lpf dop don outp outn vocm blk blkb karcv_lpf
Cloadp outp 0 5p
Cloadn outn 0 5p
.ends range_copy

* switching copies
Xzero avdd lo0 lob0 blk0 blkb0 range_copy amp=0 off=0
Xsmall avdd lo0 lob0 blk0 blkb0 range_copy amp=0.1 off=0
Xfull avdd lo0 lob0 blk0 blkb0 range_copy amp=1.0 off=0
Xoff avdd lo0 lob0 blk0 blkb0 range_copy amp=0 off=0.33
Xfulloff avdd lo0 lob0 blk0 blkb0 range_copy amp=1.0 off=0.33

* static copies, lo held high, for the DC transconductance gain
Xdc0 avdd hi lw blk0 blkb0 range_copy amp=0 off=0
Xdc1 avdd hi lw blk0 blkb0 range_copy amp=0 off=0.1

.control
save v(xzero.dop) v(xzero.don) v(xsmall.dop) v(xsmall.don) v(xfull.dop) v(xfull.don)
+ v(xoff.dop) v(xoff.don) v(xfulloff.dop) v(xfulloff.don) v(xfulloff.dinp) v(xfulloff.dinn)
+ v(xfulloff.xdemod.drp) v(xfulloff.xdemod.drn) v(xfulloff.xdemod.tail)
+ v(xdc0.dop) v(xdc0.don) v(xdc1.dop) v(xdc1.don) v(xzero.xdemod.tail) v(xzero.vocm)
op
let dc_gain = (v(xdc1.dop) - v(xdc1.don) - v(xdc0.dop) + v(xdc0.don)) / 0.1
let out_cm_v = (v(xzero.dop) + v(xzero.don)) / 2
let in_cm_v = v(xzero.vocm)
let tail_v = v(xzero.xdemod.tail)
print dc_gain out_cm_v in_cm_v tail_v

tran 10n 60u 0 10n
linearize

* averages over the last 20 carrier cycles
let npts = length(time)
if npts = 6001
  let zero = mean((v(xzero.dop) - v(xzero.don))[4000,5999])
  let small = mean((v(xsmall.dop) - v(xsmall.don))[4000,5999])
  let full = mean((v(xfull.dop) - v(xfull.don))[4000,5999])
  let offset = mean((v(xoff.dop) - v(xoff.don))[4000,5999])
  let fulloff = mean((v(xfulloff.dop) - v(xfulloff.don))[4000,5999])
  let gain_small = (small - zero) / 0.1
  let gain_full = (full - zero) / 1.0
  let gain_full_offset = (fulloff - offset) / 1.0
  let compression_pct = 100 * (1 - gain_full / gain_small)
  let compression_offset_pct = 100 * (1 - gain_full_offset / gain_small)
  let switching_ratio = gain_small / op1.dc_gain
  print gain_small gain_full gain_full_offset compression_pct compression_offset_pct switching_ratio

* headroom at full scale with the offset: the pair leaves saturation once its gate
* rises above its drain by a threshold
  let gate_drain_p = v(xfulloff.dinp) - v(xfulloff.xdemod.drp)
  let gate_drain_n = v(xfulloff.dinn) - v(xfulloff.xdemod.drn)
  let gdp = vecmax(gate_drain_p[4000,5999])
  let gdn = vecmax(gate_drain_n[4000,5999])
  let gate_drain_max_v = (gdp + gdn + abs(gdp - gdn)) / 2
  let tail_min_v = vecmin(v(xfulloff.xdemod.tail)[4000,5999])
  print gate_drain_max_v tail_min_v
else
  echo "no figures: linearized transient has $&npts points, 6001 expected"
end
.endc
.end
