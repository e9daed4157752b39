karcv stability: charge amplifier differential loop, filter loops to follow

* supplies and references
Vavdd avdd 0 {vdd}
Vvicm vicm 0 {0.3*vdd}
Vvocm vocm 0 {vdd/2}
Vcmo cmo 0 {vdd/2}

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
* One copy of karcv_ca per range, each with the sensor at rest (Cs 4 pF from a 1 kOhm
* carrier source at vicm), 3 pF pads, the 4 pF Cfb to a node at the CMO output level,
* and 0.3 pF a side standing in for the demodulator input pair.
* DC closures: 1 Tohm across each Ci in series with its reset voltage, and 1 Tohm on the
* CMFB control node from a DC-only servo (vref plus 1000 times the output common-mode
* error, sensed through 1 Tohm and 1 F), because the off switches there leak when hot.
* Loop break: Middlebrook's double injection, differential, across the output-side Ci
* switches. The low range copy breaks only the fixed unit, since its other units are tied
* to vocm.

* high range copy
Vrng_hi rng_src_hi 0 0
Rrng_hi rng_src_hi rng_hi 50
Vrngb_hi rngb_src_hi 0 {vdd}
Rrngb_hi rngb_src_hi rngb_hi 50
Vpm_hi pm_hi 0 {0.3*vdd}
Rpm_hi pm_hi pmr_hi 1k
Csp_hi pmr_hi inp_hi 4p
Csn_hi pmr_hi inn_hi 4p
Cpadp_hi inp_hi 0 3p
Cpadn_hi inn_hi 0 3p
Cfbp_hi cmo inp_hi 4p
Cfbn_hi cmo inn_hi 4p
Cdemp_hi outp_hi 0 0.3p
Cdemn_hi outn_hi 0 0.3p
Xhi avdd 0 ib_hi inp_hi inn_hi outp_hi outn_hi vicm vocm rst rstb rng_hi rngb_hi ph1 ph1b ph2 ph2b karcv_ca
Iib_hi avdd ib_hi 10u
Bcip_hi cip_hi 0 V=v(outn_hi)-v(vocm)+v(vicm)
Rcip_hi cip_hi inp_hi 1T
Bcin_hi cin_hi 0 V=v(outp_hi)-v(vocm)+v(vicm)
Rcin_hi cin_hi inn_hi 1T
Rocmp_hi outp_hi ocm_hi 1T
Rocmn_hi outn_hi ocm_hi 1T
Cocm_hi ocm_hi 0 1
Bctl_hi ctl_hi 0 V=v(xhi.vref)+1e3*(v(ocm_hi)-v(vocm))
Rctl_hi ctl_hi xhi.ctl 1T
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
Vpm_lo pm_lo 0 {0.3*vdd}
Rpm_lo pm_lo pmr_lo 1k
Csp_lo pmr_lo inp_lo 4p
Csn_lo pmr_lo inn_lo 4p
Cpadp_lo inp_lo 0 3p
Cpadn_lo inn_lo 0 3p
Cfbp_lo cmo inp_lo 4p
Cfbn_lo cmo inn_lo 4p
Cdemp_lo outp_lo 0 0.3p
Cdemn_lo outn_lo 0 0.3p
Xlo avdd 0 ib_lo inp_lo inn_lo outp_lo outn_lo vicm vocm rst rstb rng_lo rngb_lo ph1 ph1b ph2 ph2b karcv_ca
Iib_lo avdd ib_lo 10u
Bcip_lo cip_lo 0 V=v(outn_lo)-v(vocm)+v(vicm)
Rcip_lo cip_lo inp_lo 1T
Bcin_lo cin_lo 0 V=v(outp_lo)-v(vocm)+v(vicm)
Rcin_lo cin_lo inn_lo 1T
Rocmp_lo outp_lo ocm_lo 1T
Rocmn_lo outn_lo ocm_lo 1T
Cocm_lo ocm_lo 0 1
Bctl_lo ctl_lo 0 V=v(xlo.vref)+1e3*(v(ocm_lo)-v(vocm))
Rctl_lo ctl_lo xlo.ctl 1T
Vfa_lo outn_lo xlo.cifa dc 0 ac 1
Vfb_lo outp_lo xlo.cifb dc 0 ac 1 180
Ia_lo 0 outn_lo dc 0 ac 0
Ib_lo 0 outp_lo dc 0 ac 0 180

* Junction gmin (1e-12 S a junction) would outweigh the 1 Tohm closures.
.option gmin=1e-16

.control
set all_ok = 1

op
foreach tag hi lo
  let vinp = v(inp_$tag)
  let vinn = v(inn_$tag)
  let voutp = v(outp_$tag)
  let voutn = v(outn_$tag)
  let vctl = v(x{$tag}.ctl)
  let vcmo = v(cmo)
  let err_in = max(abs(vinp - v(vicm)), abs(vinn - v(vicm)))
  let err_out = max(abs(voutp - v(vocm)), abs(voutn - v(vocm)))
  echo "op $tag inp $&vinp V, inn $&vinn V, outp $&voutp V, outn $&voutn V, ctl $&vctl V, cmo $&vcmo V"
  if err_in > 0.02
    echo "check $tag inputs off vicm by more than 20 mV"
    set all_ok = 0
  end
  if err_out > 0.05
    echo "check $tag outputs off vocm by more than 50 mV"
    set all_ok = 0
  end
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
.endc

.end
