karcv recovery: CA output carrier 16 cycles after each reset, three frames in each range

* front end with sensor at a static dC
* Plain capacitors carry the static dC. A ddt() charge element drifts by a
* fraction of a pC at random time steps in this run, which is as large as the
* 0.5 pC carrier charge being measured.
.subckt front avdd rng rngb rst rstb ph1 ph1b ph2 ph2b cmo outp outn car dcs=1p
Xbias avdd 0 ibias vicm vocm ib_ca ib_cmo ib_demod ib_lpf karcv_bias
Iibias avdd ibias 10u
Rld_demod ib_demod 0 100k
Rld_lpf ib_lpf 0 100k

Ecar pmx car vicm 0 1
Rcar pmx pm 1k
Csp pm inp {4p + dcs/2}
Csn pm inn {4p - dcs/2}
Cpadp inp 0 3p
Cpadn inn 0 3p

Xcmo avdd 0 ib_cmo inp inn cmo vicm vocm rst rstb karcv_cmo
Xca avdd 0 ib_ca inp inn outp outn vicm vocm rst rstb rng rngb ph1 ph1b ph2 ph2b karcv_ca
Cldp outp 0 0.3p
Cldn outn 0 0.3p
.ends front

Vavdd avdd 0 {vdd}
Vcar car 0 SIN(0 0.5 1meg)

* reset: from t = 0, then one cycle at each 40-cycle frame start
Vrst rst_s 0 PULSE({vdd} 0 1u 5n 5n 38.99u 40u)
Rrst rst_s rst 50
Vrstb rstb_s 0 PULSE(0 {vdd} 1u 5n 5n 38.99u 40u)
Rrstb rstb_s rstb 50

* non-overlapping CMFB phases, 1 MHz
Vph1 ph1_s 0 PULSE(0 {vdd} 20n 5n 5n 440n 1u)
Rph1 ph1_s ph1 50
Vph1b ph1b_s 0 PULSE({vdd} 0 20n 5n 5n 440n 1u)
Rph1b ph1b_s ph1b 50
Vph2 ph2_s 0 PULSE(0 {vdd} 520n 5n 5n 440n 1u)
Rph2 ph2_s ph2 50
Vph2b ph2b_s 0 PULSE({vdd} 0 520n 5n 5n 440n 1u)
Rph2b ph2b_s ph2b 50

* high range, dC +1 pF
Vrng_h rng_hs 0 0
Rrng_h rng_hs rng_h 50
Vrngb_h rngb_hs 0 {vdd}
Rrngb_h rngb_hs rngb_h 50
Xh avdd rng_h rngb_h rst rstb ph1 ph1b ph2 ph2b cmo_h outp_h outn_h car front dcs=1p

* low range, dC +0.25 pF
Vrng_l rng_ls 0 {vdd}
Rrng_l rng_ls rng_l 50
Vrngb_l rngb_ls 0 0
Rrngb_l rngb_ls rngb_l 50
Xl avdd rng_l rngb_l rst rstb ph1 ph1b ph2 ph2b cmo_l outp_l outn_l car front dcs=0.25p

.option klu

.control
save v(outp_h) v(outn_h) v(cmo_h) v(outp_l) v(outn_l) v(cmo_l) v(xh.vocm) v(xl.vocm)
tran 2n 120u 0 2n
linearize v(outp_h) v(outn_h) v(cmo_h) v(outp_l) v(outn_l) v(cmo_l) v(xh.vocm) v(xl.vocm)
let wt = 2*pi*1e6*time

* fundamental of one carrier cycle, peak, 500 points a cycle after linearize
* Releases 1 to 3 are the high range and 4 to 6 the low range. The CMO output
* is sampled 10 ns after each release, once the gates are open.
let error_worst = -1
let release_worst = -1
let ok = 1
foreach frame 1 2 3 4 5 6
  if $frame < 4
    let vd = v(outp_h) - v(outn_h)
    let vcmo = v(cmo_h)
    let vref = v(xh.vocm)
    let irel = 500*(1 + 40*($frame - 1))
  else
    let vd = v(outp_l) - v(outn_l)
    let vcmo = v(cmo_l)
    let vref = v(xl.vocm)
    let irel = 500*(1 + 40*($frame - 4))
  end
  let vs = vd*sin(wt)
  let vc = vd*cos(wt)
  let vrel = vcmo[irel + 5]
  echo "cmo_release{$frame}_v = $&vrel"
  let drel = abs(vrel - mean(vref))
  if drel > release_worst
    let release_worst = drel
  end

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
  echo "frame $frame: carrier amplitude cycle 16 $&a16 V, final $&afin V, error $&err %"
  if afin < 0.1
    let ok = 0
    echo "frame $frame: final carrier amplitude too small to judge"
  end
  if err > error_worst
    let error_worst = err
  end
end

echo "cmo_release_error_v = $&release_worst"
if ok = 1
  echo "error_pct = $&error_worst"
else
  echo "no figure printed, the carrier amplitude was not measured"
end
.endc
.end
