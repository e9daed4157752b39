karcv stability: charge amplifier differential loop and the filter amplifiers' loops

* supplies and references
* vocm here serves the filter loops and the demodulator loads' return; each charge
* amplifier copy has its own karcv_bias for its vicm, vocm and bias currents.
Vavdd avdd 0 {vdd}
Vvocm vocm 0 {vdd/2}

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

****************************************************************
* Charge amplifier loop
*
* One copy of karcv_ca per range, each with its own karcv_bias and karcv_cmo (whose Cfb
* loads the inputs), the sensor at rest (Cs 4 pF from a 1 kOhm carrier source at vicm),
* 3 pF pads, and a demodulator on each pair of outputs (lo held high, outputs on 20 kOhm
* to an ideal vdd/2 in place of the filter's virtual grounds).
* DC closures: the shared servo (Cfb, each Ci and the CMFB control node), one instance
* for each copy.
* Loop break: Middlebrook's double injection, differential, across the output-side Ci
* switches. The low range copy breaks only the fixed unit, since its other units are tied
* to vocm.

* high range copy
Vrng_hi rng_src_hi 0 0
Rrng_hi rng_src_hi rng_hi 50
Vrngb_hi rngb_src_hi 0 {vdd}
Rrngb_hi rngb_src_hi rngb_hi 50
Ibias_hi avdd ibias_hi 10u
Xbias_hi avdd 0 ibias_hi vicm_hi vocm_hi ib_hi ib_cmo_hi ib_dm_hi ib_lpf_hi karcv_bias
Rld_lpf_hi ib_lpf_hi 0 100k
Epm_hi pm_hi 0 vicm_hi 0 1
Rpm_hi pm_hi pmr_hi 1k
Csp_hi pmr_hi inp_hi 4p
Csn_hi pmr_hi inn_hi 4p
Cpadp_hi inp_hi 0 3p
Cpadn_hi inn_hi 0 3p
Xcmo_hi avdd 0 ib_cmo_hi inp_hi inn_hi cmo_hi vicm_hi vocm_hi rst rstb karcv_cmo
Xdemod_hi avdd 0 ib_dm_hi outp_hi outn_hi dmp_hi dmn_hi avdd 0 karcv_demod
Rdmp_hi dmp_hi vocm 20k
Rdmn_hi dmn_hi vocm 20k
Xhi avdd 0 ib_hi inp_hi inn_hi outp_hi outn_hi vicm_hi vocm_hi rst rstb rng_hi rngb_hi ph1 ph1b ph2 ph2b karcv_ca
Xsv_hi avdd inp_hi inn_hi outp_hi outn_hi cmo_hi xhi.ctl xhi.vref vicm_hi vocm_hi karcv_dc_servo
Vfa_hi outn_hi xhi.cifa dc 0 ac 1
Vfb_hi outp_hi xhi.cifb dc 0 ac 1 180
Vra_hi outn_hi xhi.cira dc 0 ac 1
Vrb_hi outp_hi xhi.cirb dc 0 ac 1 180
Ia_hi 0 outn_hi dc 0 ac 0
Ib_hi 0 outp_hi dc 0 ac 0 180

* low range copy
Vrng_lo rng_src_lo 0 {vdd}
Rrng_lo rng_src_lo rng_lo 50
Vrngb_lo rngb_src_lo 0 0
Rrngb_lo rngb_src_lo rngb_lo 50
Ibias_lo avdd ibias_lo 10u
Xbias_lo avdd 0 ibias_lo vicm_lo vocm_lo ib_lo ib_cmo_lo ib_dm_lo ib_lpf_lo karcv_bias
Rld_lpf_lo ib_lpf_lo 0 100k
Epm_lo pm_lo 0 vicm_lo 0 1
Rpm_lo pm_lo pmr_lo 1k
Csp_lo pmr_lo inp_lo 4p
Csn_lo pmr_lo inn_lo 4p
Cpadp_lo inp_lo 0 3p
Cpadn_lo inn_lo 0 3p
Xcmo_lo avdd 0 ib_cmo_lo inp_lo inn_lo cmo_lo vicm_lo vocm_lo rst rstb karcv_cmo
Xdemod_lo avdd 0 ib_dm_lo outp_lo outn_lo dmp_lo dmn_lo avdd 0 karcv_demod
Rdmp_lo dmp_lo vocm 20k
Rdmn_lo dmn_lo vocm 20k
Xlo avdd 0 ib_lo inp_lo inn_lo outp_lo outn_lo vicm_lo vocm_lo rst rstb rng_lo rngb_lo ph1 ph1b ph2 ph2b karcv_ca
Xsv_lo avdd inp_lo inn_lo outp_lo outn_lo cmo_lo xlo.ctl xlo.vref vicm_lo vocm_lo karcv_dc_servo
Vfa_lo outn_lo xlo.cifa dc 0 ac 1
Vfb_lo outp_lo xlo.cifb dc 0 ac 1 180
Ia_lo 0 outn_lo dc 0 ac 0
Ib_lo 0 outp_lo dc 0 ac 0 180

* The shared DC closures, and gmin of 1e-16 so that 1 Tohm holds.
.include include/dc_servo.inc

****************************************************************
* Filter loops
*
* Loop gain by Middlebrook's double injection (voltage and current) at a
* break that keeps the operating point. Each break point is a 100 ohm gate
* resistor inside karcv_lpf: the testbench opens it with alter and puts a
* 0 V source across it, so DC is unchanged. The differential loop of each
* amplifier breaks at both input gates in antiphase, the CM loop at the
* gate of its CMFB sense device. Every DC path is closed by resistors, so
* no 1 Tohm helpers are needed.

Ibd avdd ibd 10u
Ibf avdd ibf 10u

* demodulator as the filter's source, clock held high
Vsp sp 0 {vdd/2} ac 0.5
Vsn sn 0 {vdd/2} ac 0.5 180
Rsp sp dinp 100
Rsn sn dinn 100
Vlo lo 0 {vdd}
Vlb lob 0 0
Vbk blk 0 0
Vbb blkb 0 {vdd}
Xdemod avdd 0 ibd dinp dinn dop don lo lob karcv_demod
Xlpf avdd 0 ibf dop don outp outn vocm blk blkb karcv_lpf
Clp outp 0 5p
Cln outn 0 5p

* injection sources, idle until the control block turns one on
Vt1p xlpf.ga1p xlpf.a1p dc 0 ac 0
Vt1n xlpf.ga1n xlpf.a1n dc 0 ac 0
It1p 0 xlpf.ga1p dc 0 ac 0
It1n 0 xlpf.ga1n dc 0 ac 0
Vt2p xlpf.ga2p xlpf.a2p dc 0 ac 0
Vt2n xlpf.ga2n xlpf.a2n dc 0 ac 0
It2p 0 xlpf.ga2p dc 0 ac 0
It2n 0 xlpf.ga2n dc 0 ac 0
Vt1c xlpf.gc1 xlpf.cm1 dc 0 ac 0
It1c 0 xlpf.gc1 dc 0 ac 0
Vt2c xlpf.gc2 xlpf.cm2 dc 0 ac 0
It2c 0 xlpf.gc2 dc 0 ac 0

.control
set all_ok = 1

op
set dc_servos = ( xsv_hi xsv_lo )
set dc_ok = 1
.include include/dc_servo_op.inc
if $dc_ok = 0
  set all_ok = 0
end

* voltage injection
ac dec 40 1k 10g
let vx_hi = (v(outn_hi) - v(outp_hi))/2
let vy_hi = (v(xhi.cifa) - v(xhi.cifb))/2
let vx_lo = (v(outn_lo) - v(outp_lo))/2
let vy_lo = (v(xlo.cifa) - v(xlo.cifb))/2
set plot_v = $curplot

* current injection
alter vfa_hi acmag=0
alter vfb_hi acmag=0
alter vra_hi acmag=0
alter vrb_hi acmag=0
alter vfa_lo acmag=0
alter vfb_lo acmag=0
alter ia_hi acmag=1
alter ib_hi acmag=1
alter ia_lo acmag=1
alter ib_lo acmag=1
ac dec 40 1k 10g
let iy_hi = (vfa_hi#branch + vra_hi#branch - vfb_hi#branch - vrb_hi#branch)/2
let iy_lo = (vfa_lo#branch - vfb_lo#branch)/2
let freq = real(frequency)

set worst_pm = 1e9
set all_found = 1
foreach tag hi lo
  let vx = {$plot_v}.vx_$tag
  let vy = {$plot_v}.vy_$tag
  let iy = iy_$tag
  let loop_v = -vx/vy
  let loop_i = (1-iy)/iy
  let loop = (loop_v*loop_i-1)/(loop_v+loop_i+2)
  let loop_mag = mag(loop)
  let loop_ph = cph(loop)*180/pi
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
    echo "check $tag no unity-gain crossing found"
    set all_found = 0
  else
    let frac = (0 - db(loop_mag[idx-1]))/(db(loop_mag[idx]) - db(loop_mag[idx-1]))
    let ph_x = loop_ph[idx-1] + frac*(loop_ph[idx] - loop_ph[idx-1])
    let f_x = exp(ln(freq[idx-1]) + frac*(ln(freq[idx]) - ln(freq[idx-1])))
    let pm = 180 + ph_x
    let gain_db = db(loop_mag[0])
    let fc_mhz = f_x/1e6
    echo "loop $tag gain at 1 kHz $&gain_db dB, crossover $&fc_mhz MHz, margin $&pm deg"
    set fc_$tag = "$&fc_mhz"
    if pm < $worst_pm
      set worst_pm = "$&pm"
    end
  end
end

if $all_ok = 1
  if $all_found = 1
    echo "ca_pm_deg = $worst_pm"
    echo "ca_fc_high_mhz = $fc_hi"
    echo "ca_fc_low_mhz = $fc_lo"
  else
    echo "no figure: a loop crossing was not found"
  end
else
  echo "no figure: the operating point is off"
end

* filter loops
set units = degrees
alter @r.xlpf.xrg1p.rbody[resistance] = 1e12
alter @r.xlpf.xrg1n.rbody[resistance] = 1e12
alter @r.xlpf.xrg2p.rbody[resistance] = 1e12
alter @r.xlpf.xrg2n.rbody[resistance] = 1e12
alter @r.xlpf.xrg1c.rbody[resistance] = 1e12
alter @r.xlpf.xrg2c.rbody[resistance] = 1e12

* operating point
op
let half = v(vocm)
let o1cm = (v(xlpf.o1p) + v(xlpf.o1n)) / 2
let o2cm = (v(outp) + v(outn)) / 2
let o1dm = v(xlpf.o1p) - v(xlpf.o1n)
let o2dm = v(outp) - v(outn)
let vg1 = (v(xlpf.a1p) + v(xlpf.a1n)) / 2
let vg2 = (v(xlpf.a2p) + v(xlpf.a2n)) / 2
let ctl1 = v(xlpf.ctrl1)
let ctl2 = v(xlpf.ctrl2)
let tail1 = v(xlpf.t1)
let dcm = (v(dop) + v(don)) / 2
echo "op vocm $&half V"
echo "op filter input common mode $&dcm V"
echo "op amp1 virtual ground $&vg1 V, output cm $&o1cm V, output dm $&o1dm V, cmfb control $&ctl1 V, tail $&tail1 V"
echo "op amp2 virtual ground $&vg2 V, output cm $&o2cm V, output dm $&o2dm V, cmfb control $&ctl2 V"
let op_ok = 1
if abs(o1cm - half) > 0.05
  let op_ok = 0
  echo "no figures: amp1 output cm is more than 50 mV from vocm"
end
if abs(o2cm - half) > 0.05
  let op_ok = 0
  echo "no figures: amp2 output cm is more than 50 mV from vocm"
end
if abs(o1dm) > 0.05
  let op_ok = 0
  echo "no figures: amp1 differential output is more than 50 mV from zero"
end
if abs(o2dm) > 0.05
  let op_ok = 0
  echo "no figures: amp2 differential output is more than 50 mV from zero"
end
if v(avdd) - tail1 < 0.2
  let op_ok = 0
  echo "no figures: amp1 tail source is out of saturation"
end

if op_ok = 1

* filter response, input taken at the filter's own pins
  ac dec 100 1k 10meg
  let hf = mag((v(outp) - v(outn)) / (v(dop) - v(don)))
  let fr = real(frequency)
  set presp = $curplot
  ac lin 1 2750 2750
  let g = mag((v(outp) - v(outn)) / (v(dop) - v(don)))
  let g0 = g
  set gdc = "$&g0"
  ac lin 1 2meg 2meg
  let g = mag((v(outp) - v(outn)) / (v(dop) - v(don)))
  let g0 = g
  set g2m = "$&g0"

  let lpf_gain_dc = $gdc
  print lpf_gain_dc
  let target = $gdc / sqrt(2)
  let hf = {$presp}.hf
  let fr = {$presp}.fr
  let below = hf lt target
  let fbelow = vecmin(below * fr + (1 - below) * 1e20)
  if fbelow < 1e19
    let above = (hf ge target) * (fr lt fbelow)
    let fabove = vecmax(above * fr)
    let habove = mean((fr eq fabove) * hf) * length(hf)
    let hbelow = mean((fr eq fbelow) * hf) * length(hf)
    let slope = (ln(hbelow) - ln(habove)) / (ln(fbelow) - ln(fabove))
    let lpf_f3db_khz = exp(ln(fabove) + (ln(target) - ln(habove)) / slope) / 1000
    print lpf_f3db_khz
  else
    echo "no lpf_f3db_khz: response never fell 3 dB"
  end
  let lpf_atten_2meg_db = 20 * log10($gdc / $g2m)
  print lpf_atten_2meg_db

* loop gains, two runs per loop
  alter vsp acmag = 0
  alter vsn acmag = 0
  set pmd = 1000
  set pmc = 1000
  set ok_all = 1
  foreach loop 1 2
    alter vt{$loop}p acmag = 1
    alter vt{$loop}n acmag = 1
    alter vt{$loop}n acphase = 180
    ac dec 100 10k 200meg
    let vx = v(xlpf.ga{$loop}p) - v(xlpf.ga{$loop}n)
    let vy = v(xlpf.a{$loop}p) - v(xlpf.a{$loop}n)
    let tvolt = -vy / vx
    set pvolt = $curplot
    alter vt{$loop}p acmag = 0
    alter vt{$loop}n acmag = 0
    alter it{$loop}p acmag = 1
    alter it{$loop}n acmag = 1
    alter it{$loop}n acphase = 180
    ac dec 100 10k 200meg
    alter it{$loop}p acmag = 0
    alter it{$loop}n acmag = 0
    let iy = i(vt{$loop}n) - i(vt{$loop}p)
    let ix = iy + 2
    let tcur = -iy / ix
    let tvolt = {$pvolt}.tvolt
    let tloop = (tvolt * tcur - 1) / (tvolt + tcur + 2)
    let tmag = mag(tloop)
    let tph = cph(tloop)
    let ff = real(frequency)
    let under = tmag lt 1
    let fc = vecmin(under * ff + (1 - under) * 1e20)
    if fc < 1e19
      let pm = 180 + mean((ff eq fc) * tph) * length(tph)
      let fcm = fc / 1e6
      echo "loop amp$loop differential crossover $&fcm MHz, margin $&pm deg"
      if pm < $pmd
        set pmd = "$&pm"
      end
    else
      set ok_all = 0
      echo "loop amp$loop differential gain never crossed 1"
    end
  end

  foreach loop 1 2
    alter vt{$loop}c acmag = 1
    ac dec 100 10k 200meg
    let tvolt = -v(xlpf.cm{$loop}) / v(xlpf.gc{$loop})
    set pvolt = $curplot
    alter vt{$loop}c acmag = 0
    alter it{$loop}c acmag = 1
    ac dec 100 10k 200meg
    alter it{$loop}c acmag = 0
    let iy = -i(vt{$loop}c)
    let ix = iy + 1
    let tcur = -iy / ix
    let tvolt = {$pvolt}.tvolt
    let tloop = (tvolt * tcur - 1) / (tvolt + tcur + 2)
    let tmag = mag(tloop)
    let tph = cph(tloop)
    let ff = real(frequency)
    let under = tmag lt 1
    let fc = vecmin(under * ff + (1 - under) * 1e20)
    let t0 = 20 * log10(tmag[0])
    if fc < 1e19
      let pm = 180 + mean((ff eq fc) * tph) * length(tph)
      let fcm = fc / 1e6
      echo "loop amp$loop common-mode gain at 10 kHz $&t0 dB, crossover $&fcm MHz, margin $&pm deg"
      if pm < $pmc
        set pmc = "$&pm"
      end
    else
      set ok_all = 0
      echo "loop amp$loop common-mode gain never crossed 1"
    end
  end

  if $ok_all = 1
    let lpf_pm_deg = $pmd
    let lpf_cm_pm_deg = $pmc
    print lpf_pm_deg
    print lpf_cm_pm_deg
  end
end
.endc

.end
