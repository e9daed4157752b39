karcv_ca output CMFB loop, gain at DC and phase margin, worse range

* supplies and bias
Vavdd avdd 0 {vdd}
Ibias avdd ibias 10u
Xbias avdd 0 ibias vicm vocm ib_ca ib_cmo ib_demod ib_lpf karcv_bias
Rld_lpf ib_lpf 0 100k

* controls through 50 ohm, reset open, SC CMFB frozen in ph1
Vrst rst_src 0 0
Rrst rst_src rst 50
Vrstb rstb_src 0 {vdd}
Rrstb rstb_src rstb 50
Vph1 ph1_src 0 {vdd}
Rph1 ph1_src ph1 50
Vph1b ph1b_src 0 0
Rph1b ph1b_src ph1b 50
Vph2 ph2_src 0 0
Rph2 ph2_src ph2 50
Vph2b ph2b_src 0 {vdd}
Rph2b ph2b_src ph2b 50
Vrng rng_src 0 0
Rrng rng_src rng 50
Vrngb rngb_src 0 {vdd}
Rrngb rngb_src rngb 50

* sensor at rest, proof mass held at vicm, and pads
Epm pm 0 vicm 0 1
Rpm pm pmr 1k
Csp pmr inp 4p
Csn pmr inn 4p
Cpadp inp 0 3p
Cpadn inn 0 3p

* input common-mode amplifier with its Cfb
Xcmo avdd 0 ib_cmo inp inn cmo vicm vocm rst rstb karcv_cmo

* demodulator load, lo held high, its outputs on the filter's 20 kOhm inputs, which end
* at an ideal vdd/2 here in place of the filter's virtual grounds
Vld vld 0 {vdd/2}
Vlo lo_src 0 {vdd}
Rlo lo_src lo 50
Vlob lob_src 0 0
Rlob lob_src lob 50
Xdemod avdd 0 ib_demod outp outn dmp dmn lo lob karcv_demod
Rdmp dmp vld 20k
Rdmn dmn vld 20k

Xdut avdd 0 ib_ca inp inn outp outn vicm vocm rst rstb rng rngb ph1 ph1b ph2 ph2b karcv_ca

* DC closures, from the shared servo: Cfb, each Ci and the CMFB control node
.include include/dc_servo.inc
Xsv avdd inp inn outp outn cmo xdut.ctl xdut.vref vicm vocm karcv_dc_servo

* loop break
* Middlebrook's double injection across the load gate resistor (ctl to ctlg). The voltage
* run uses only node voltages, because the probe current there includes the resistor's.
Vprobe xdut.ctl xdut.ctlg dc 0 ac 1
Iprobe 0 xdut.ctl dc 0 ac 0

.control
set worst_gain = 1e9
set worst_pm = 1e9
set dc_ok = 1
set all_found = 1
op
let supply = v(avdd)
set supply = "$&supply"

foreach low_range 0 1
  set range = high
  if $low_range = 1
    set range = low
    alter vrng dc=$supply
    alter vrngb dc=0
  end

  op
  let idd = -i(vavdd)
  echo "op $range idd $&idd A (bias, CMO, CA and demodulator)"
  set dc_servos = ( xsv )
.include include/dc_servo_op.inc

  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 10 10g
  let vx1 = v(xdut.ctl)
  let vy1 = v(xdut.ctlg)
  set plot_v = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 10 10g
  let ix2 = vprobe#branch
  let vx1 = {$plot_v}.vx1
  let vy1 = {$plot_v}.vy1
  let loop_v = -vx1/vy1
  let loop_i = (1-ix2)/ix2
  let loop = (loop_v*loop_i-1)/(loop_v+loop_i+2)
  let loop_mag = mag(loop)
  let loop_ph = cph(loop)*180/pi
  let freq = real(frequency)

  let gain_db = db(loop_mag[0])
  let k = 1
  let idx = -1
  let n = length(loop_mag)
  while k < n
    if (loop_mag[k] < 1) & (idx < 0)
      let idx = k
    end
    let k = k + 1
  end
  if idx < 0
    echo "check $range no unity-gain crossing found"
    set all_found = 0
  else
    let frac = (0 - db(loop_mag[idx-1]))/(db(loop_mag[idx]) - db(loop_mag[idx-1]))
    let ph_x = loop_ph[idx-1] + frac*(loop_ph[idx] - loop_ph[idx-1])
    let f_x = exp(ln(freq[idx-1]) + frac*(ln(freq[idx]) - ln(freq[idx-1])))
    let pm = 180 + ph_x
    echo "loop $range gain at 10 Hz $&gain_db dB, crossover $&f_x Hz, margin $&pm deg"
    if gain_db < $worst_gain
      set worst_gain = "$&gain_db"
    end
    if pm < $worst_pm
      set worst_pm = "$&pm"
    end
  end
end

if $dc_ok = 1
  if $all_found = 1
    echo "gain_dc_db = $worst_gain"
    echo "pm_deg = $worst_pm"
  else
    echo "no figure: a loop crossing was not found"
  end
else
  echo "no figure: the operating point is off"
end
.endc

.end
