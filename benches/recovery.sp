karcv recovery: CA output carrier 16 cycles after each reset, three frames in each range

* supplies and bias
Vavdd avdd 0 {vdd}
Iibias avdd ibias 10u
Xbias avdd 0 ibias vicm vocm ib_ca ib_cmo ib_demod ib_lpf karcv_bias
Rld_demod ib_demod 0 100k
Rld_lpf ib_lpf 0 100k

* sensor, dC +1 pF in the high range, +0.25 pF in the low range
.include include/sensor.inc
Vdc dcp 0 PWL(0 1 120.4u 1 120.5u 0.25)

* reset: one cycle at each 40-cycle frame start, and from t = 0
* Frames 1 to 3 run in the high range and 4 to 6 in the low range. The range
* moves in the middle of the fourth reset.
Vrst rst_s 0 PULSE({vdd} 0 1u 5n 5n 38.99u 40u)
Rrst rst_s rst 50
Vrstb rstb_s 0 PULSE(0 {vdd} 1u 5n 5n 38.99u 40u)
Rrstb rstb_s rstb 50
Vrng rng_s 0 PWL(0 0 120.5u 0 120.505u {vdd})
Rrng rng_s rng 50
Vrngb rngb_s 0 PWL(0 {vdd} 120.5u {vdd} 120.505u 0)
Rrngb rngb_s rngb 50

* non-overlapping CMFB phases, 1 MHz
Vph1 ph1_s 0 PULSE(0 {vdd} 20n 5n 5n 440n 1u)
Rph1 ph1_s ph1 50
Vph1b ph1b_s 0 PULSE({vdd} 0 20n 5n 5n 440n 1u)
Rph1b ph1b_s ph1b 50
Vph2 ph2_s 0 PULSE(0 {vdd} 520n 5n 5n 440n 1u)
Rph2 ph2_s ph2 50
Vph2b ph2b_s 0 PULSE({vdd} 0 520n 5n 5n 440n 1u)
Rph2b ph2b_s ph2b 50

* amplifiers and demodulator load
Xcmo avdd 0 ib_cmo inp inn cmo vicm vocm rst rstb karcv_cmo
Xca avdd 0 ib_ca inp inn outp outn vicm vocm rst rstb rng rngb ph1 ph1b ph2 ph2b karcv_ca
Cldp outp 0 0.3p
Cldn outn 0 0.3p

.control
save v(outp) v(outn) v(cmo) v(inp) v(inn) v(vicm) v(vocm)
tran 2n 240u 0 2n
linearize v(outp) v(outn) v(cmo) v(vocm)
let vd = v(outp) - v(outn)
let wt = 2*pi*1e6*time
let vs = vd*sin(wt)
let vc = vd*cos(wt)

* fundamental of one carrier cycle, peak, from the cycle starting at t (us)
let error_worst = -1
let ok = 1
let frame = 0
foreach release 1 41 81 121 161 201
  let frame = frame + 1
  let irel = floor($release*500 + 0.5)
  let vcmo = v(cmo)[irel]
  echo "cmo_release$&frame""_v = $&vcmo"

  let i0 = irel + 15*500
  let i1 = i0 + 499
  let a16 = 2*sqrt(mean(vs[i0,i1])^2 + mean(vc[i0,i1])^2)
  let afin = 0
  let n = 29
  while n < 38
    let j0 = irel + n*500
    let j1 = j0 + 499
    let afin = afin + 2*sqrt(mean(vs[j0,j1])^2 + mean(vc[j0,j1])^2)/9
    let n = n + 1
  end
  let err = 100*abs(a16 - afin)/afin
  echo "frame $&frame: carrier amplitude cycle 16 $&a16 V, final $&afin V, error $&err %"
  if afin < 0.1
    let ok = 0
    echo "frame $&frame: final carrier amplitude too small to judge"
  end
  if err > error_worst
    let error_worst = err
  end
end

if ok = 1
  echo "error_pct = $&error_worst"
else
  echo "no figure printed, the carrier amplitude was not measured"
end
.endc
.end
