* demod_lpf: demodulator into filter, gain and settling at 1 MHz

* supplies and references
Vavdd avdd 0 {vdd}
Vocm vocm 0 {vdd/2}
Ibd avdd ibd 10u
Ibf avdd ibf 10u

* carrier
* Differential peak 0.5 V until 80 us, then 0.25 V. The step lands on a
* rising zero crossing, as a change of dC would.
Bsp sp 0 V = v(vocm) + 0.25 * (time < 80u ? 1 : 0.5) * sin(6.283185307e6 * time)
Bsn sn 0 V = v(vocm) - 0.25 * (time < 80u ? 1 : 0.5) * sin(6.283185307e6 * time)
Rsp sp dinp 100
Rsn sn dinn 100

* clock and blanking
Vlo lo0 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
Vlb lb0 0 pulse({vdd} 0 0 5n 5n 495n 1u)
Rlo lo0 lo 50
Rlb lb0 lob 50
Vbk bk0 0 0
Vbb bb0 0 {vdd}
Rbk bk0 blk 50
Rbb bb0 blkb 50

* device under test
Xdemod avdd 0 ibd dinp dinn dop don lo lob karcv_demod
Xlpf avdd 0 ibf dop don outp outn vocm blk blkb karcv_lpf
Clp outp 0 5p
Cln outn 0 5p

.control
save v(dop) v(don) v(outp) v(outn) i(Vavdd)
op
let op_dop = v(dop)
let op_outp = v(outp)
let op_outn = v(outn)
let op_idd = -i(Vavdd) * 1e6
echo "op demod outp $&op_dop V"
echo "op filter outp $&op_outp V, outn $&op_outn V"
echo "op avdd current with both bench ib sources $&op_idd uA"

tran 5n 160u 0 5n
linearize v(dop) v(don) v(outp) v(outn)

* Averages run over 20 whole carrier periods (4000 points at 5 ns), and the
* settled value after the step over the last 20.
let vdemod = v(dop) - v(don)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vdcm = (v(dop) + v(don)) / 2
let npts = length(vout)
if npts = 32001
  let dm_avg = mean(vdemod[12000,15999])
  let out_avg = mean(vout[12000,15999])
  let out_fin = mean(vout[28000,31999])
  let cm_avg = mean(vcm[12000,15999])
  let dcm_avg = mean(vdcm[12000,15999])
  echo "op demod output common mode $&dcm_avg V"

  let demod_gain = dm_avg / 0.5
  let chain_gain = out_avg / 0.5
  let out_cm_v = cm_avg
  print demod_gain
  print chain_gain
  print out_cm_v

* settling to 1% of the step, last time outside the band
  let band = 0.01 * abs(out_avg - out_fin)
  let after = vout[16000,31999]
  let tafter = time[16000,31999]
  let outside = abs(after - out_fin) gt band
  let t_last = vecmax(outside * tafter)
  let n_out = mean(outside)
  if n_out > 0
    let settle_us = (t_last - 80u) * 1e6
    print settle_us
  else
    echo "no settle_us: the output never left the 1% band"
  end
else
  echo "no figures: linearized transient has $&npts points, 32001 expected"
end
.endc
.end
