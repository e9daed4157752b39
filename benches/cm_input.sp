karcv cm_input: input common-mode loop gain at 1 MHz and phase margin, worse range

.include include/dc_servo.inc

* one readout front end with sensor, both ranges built from it
.subckt front avdd rng rngb acin
Xbias avdd 0 ibias vicm vocm ib_ca ib_cmo ib_demod ib_lpf karcv_bias
Iibias avdd ibias 10u
Rld_demod ib_demod 0 100k
Rld_lpf ib_lpf 0 100k

* controls: reset released, CMFB frozen in ph1
Vrst rst_s 0 0
Rrst rst_s rst 50
Vrstb rstb_s avdd 0
Rrstb rstb_s rstb 50
Vph1 ph1_s avdd 0
Rph1 ph1_s ph1 50
Vph1b ph1b_s 0 0
Rph1b ph1b_s ph1b 50
Vph2 ph2_s 0 0
Rph2 ph2_s ph2 50
Vph2b ph2b_s avdd 0
Rph2b ph2b_s ph2b 50

* sensor, proof mass held at vicm
Ecar pms 0 vicm 0 1
Rcar pms pm 1k
Csp pm inp 4p
Csn pm inn 4p
Cpadp inp 0 3p
Cpadn inn 0 3p

* amplifiers and demodulator load
Xcmo avdd 0 ib_cmo inp inn cmo vicm_cmo vocm rst rstb karcv_cmo
Xca avdd 0 ib_ca inp inn outp outn vicm vocm rst rstb rng rngb ph1 ph1b ph2 ph2b karcv_ca
Cldp outp 0 0.3p
Cldn outn 0 0.3p

* DC closures, from the shared servo: Cfb, each Ci and the CMFB control node
Xsv avdd inp inn outp outn cmo xca.ctl xca.vref vicm vocm karcv_dc_servo

* loop opening
* Cfb sits inside karcv_cmo, so no series break exists at cmo. The ac signal
* goes in at the CMO's reference input instead. The input common mode follows
* it by H = T/(1 + T), so the return ratio is T = H/(1 - H), with every load
* and output impedance in place.
Eref vicm_cmo vicm acin 0 1
.ends front

Vavdd avdd 0 {vdd}
Vinj acin 0 dc 0 ac 1

* high range
Vrng_h rng_h 0 0
Vrngb_h rngb_h 0 {vdd}
Rrng_h rng_h rng_hi 50
Rrngb_h rngb_h rngb_hi 50
Xh avdd rng_hi rngb_hi acin front

* low range
Vrng_l rng_l 0 {vdd}
Vrngb_l rngb_l 0 0
Rrng_l rng_l rng_lo 50
Rrngb_l rngb_l rngb_lo 50
Xl avdd rng_lo rngb_lo acin front

.control
op
set dc_servos = ( xh.xsv xl.xsv )
set dc_ok = 1
.include include/dc_servo_op.inc

ac dec 40 10k 1g
let h_h = (v(xh.inp) + v(xh.inn))/2/v(acin)
let h_l = (v(xl.inp) + v(xl.inn))/2/v(acin)
let t_h = h_h/(1 - h_h)
let t_l = h_l/(1 - h_l)

* gain at 1 MHz and phase at the 0 dB crossing, interpolated on the grid
let freq = real(frequency)
let npts = length(freq)
let gain_worst = 1e99
let pm_worst = 1e99
let found = 1
foreach r h l
  let tdb = db(t_$r)
  let tph = 180/pi*cph(t_$r)
  let gain = -1e99
  let pm = -1e99
  let fcross = 0
  let k = 1
  while k < npts
    let f0 = freq[k-1]
    let f1 = freq[k]
    if f0 <= 1e6
      if f1 > 1e6
        let gain = tdb[k-1] + (tdb[k] - tdb[k-1])*log10(1e6/f0)/log10(f1/f0)
      end
    end
    if fcross = 0
      if tdb[k-1] >= 0
        if tdb[k] < 0
          let w = tdb[k-1]/(tdb[k-1] - tdb[k])
          let fcross = f0*(f1/f0)^w
          let pm = 180 + tph[k-1] + w*(tph[k] - tph[k-1])
          while pm > 180
            let pm = pm - 360
          end
          while pm <= -180
            let pm = pm + 360
          end
        end
      end
    end
    let k = k + 1
  end
  echo "loop $r: gain at 1 MHz $&gain dB, crossover $&fcross Hz, margin $&pm deg"
  if gain < -1e98
    let found = 0
    echo "loop $r: gain at 1 MHz not found"
  end
  if pm < -1e98
    let found = 0
    echo "loop $r: no 0 dB crossing found"
  end
  if gain < gain_worst
    let gain_worst = gain
  end
  if pm < pm_worst
    let pm_worst = pm
  end
end

if $dc_ok = 1
  if found = 1
    echo "gain_1meg_db = $&gain_worst"
    echo "pm_deg = $&pm_worst"
  else
    echo "no figure printed, a loop measurement failed"
  end
else
  echo "no figure printed, operating point out of range"
end
.endc
.end
